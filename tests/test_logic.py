import itertools

import pytest

from cusp.char import cellspec, logic
from cusp.char.logic import FunctionError

CELLS = ("dfxtp_4", "dfrtp_1", "sdfxtp_2", "edfxtp_1")


def table(text, pins):
    """The truth table of a function text: one value per level vector, pins in the given order."""
    node = logic.parse(text)
    return [logic.value(node, dict(zip(pins, bits))) for bits in itertools.product((0, 1), repeat=len(pins))]


def truth(fn, n):
    return [fn(*bits) for bits in itertools.product((0, 1), repeat=n)]


# parse and value

@pytest.mark.parametrize("text, fn", [
    ("A", lambda a, b: a),
    ("!A", lambda a, b: 1 - a),
    ("A'", lambda a, b: 1 - a),
    ("A''", lambda a, b: a),
    ("!!A", lambda a, b: a),
    ("A & B", lambda a, b: a & b),
    ("A * B", lambda a, b: a & b),
    ("A B", lambda a, b: a & b),
    ("A|B", lambda a, b: a | b),
    ("A + B", lambda a, b: a | b),
    ("A ^ B", lambda a, b: a ^ b),
    ("(A + B)'", lambda a, b: 1 - (a | b)),
    ("!(A & B)", lambda a, b: 1 - (a & b)),
    ("A' B", lambda a, b: (1 - a) & b),
    ("A !B", lambda a, b: a & (1 - b)),
    ("A (B)", lambda a, b: a & b),
    ("  A   &   B  ", lambda a, b: a & b),
])
def test_two_pin_functions(text, fn):
    assert table(text, ["A", "B"]) == truth(fn, 2)


@pytest.mark.parametrize("text, fn", [
    # and binds tighter than or, with every spelling of each
    ("A & B | C", lambda a, b, c: (a & b) | c),
    ("A | B & C", lambda a, b, c: a | (b & c)),
    ("A B + C", lambda a, b, c: (a & b) | c),
    ("A + B C", lambda a, b, c: a | (b & c)),
    ("A * B + C", lambda a, b, c: (a & b) | c),
    ("A + B * C", lambda a, b, c: a | (b & c)),
    ("(A + B) C", lambda a, b, c: (a | b) & c),
    ("A | B ^ C", lambda a, b, c: a | (b ^ c)),
    ("A ^ B | C", lambda a, b, c: (a ^ b) | c),
    ("!A & B | C'", lambda a, b, c: ((1 - a) & b) | (1 - c)),
])
def test_three_pin_functions(text, fn):
    assert table(text, ["A", "B", "C"]) == truth(fn, 3)


@pytest.mark.parametrize("text, fn", [
    ("A & B ^ C", lambda a, b, c: a & (b ^ c)),
    ("A ^ B & C", lambda a, b, c: (a ^ b) & c),
])
def test_xor_before_and(text, fn):
    assert table(text, ["A", "B", "C"]) == truth(fn, 3)


def test_next_state_of_the_cell_files():
    sdf = logic.parse(cellspec.load("sdfxtp_2").ff["next_state"])
    for d, scd, sce in itertools.product((0, 1), repeat=3):
        assert logic.value(sdf, {"D": d, "SCD": scd, "SCE": sce}) == (scd if sce else d)
    edf = logic.parse(cellspec.load("edfxtp_1").ff["next_state"])
    for d, de, iq in itertools.product((0, 1), repeat=3):
        assert logic.value(edf, {"D": d, "DE": de, "IQ": iq}) == (d if de else iq)
    assert logic.names(sdf) == {"D", "SCD", "SCE"}
    assert logic.names(edf) == {"D", "DE", "IQ"}


def test_tree_shape():
    assert logic.parse("A B") == ("and", ("var", "A"), ("var", "B"))
    assert logic.parse("!A'") == ("not", ("not", ("var", "A")))
    assert logic.parse("A | B | C") == ("or", ("or", ("var", "A"), ("var", "B")), ("var", "C"))


@pytest.mark.parametrize("text", [
    "", "   ", "D &", "D |", "D ^", "(D", "D)", "D $ E", "& D", "!", "()", "'D", "D + + E", "(D & E))",
    "D & (E | )", "D-E", "1D",
])
def test_garbled_function(text):
    with pytest.raises(FunctionError):
        logic.parse(text)


def test_value_without_a_level():
    with pytest.raises(FunctionError, match="no level for E"):
        logic.value(logic.parse("D & E"), {"D": 1})


# determined

def test_determined():
    edf = logic.parse("(D&DE) | (IQ&!DE)")
    assert logic.determined(edf, {"D": 1, "DE": 1}, "IQ") == 1
    assert logic.determined(edf, {"D": 0, "DE": 1}, "IQ") == 0
    assert logic.determined(edf, {"D": 0, "DE": 0}, "IQ") is None
    assert logic.determined(edf, {"D": 0, "DE": 0, "IQ": 1}, "IQ") == 1
    assert logic.determined(edf, {"D": 1, "DE": 0, "IQ": 0}, "IQ") == 0
    assert logic.determined(logic.parse("D"), {"D": 1}, "IQ") == 1


def test_determined_without_a_level():
    with pytest.raises(FunctionError):
        logic.determined(logic.parse("(D&DE) | (IQ&!DE)"), {"DE": 1}, "IQ")


# carrier

@pytest.mark.parametrize("cell, state, pin", [
    ("dfxtp_4", {}, "D"),
    ("dfrtp_1", {"RESET_B": 1}, "D"),
    ("edfxtp_1", {"DE": 1}, "D"),
    ("sdfxtp_2", {"SCE": 0, "SCD": 0}, "D"),
    ("sdfxtp_2", {"SCE": 0, "SCD": 1}, "D"),
    ("sdfxtp_2", {"SCE": 1, "D": 0}, "SCD"),
    ("sdfxtp_2", {"SCE": 1, "D": 1}, "SCD"),
])
def test_carrier(cell, state, pin):
    assert logic.carrier(cellspec.load(cell), state) == pin


@pytest.mark.parametrize("cell", ["dfxtp_4", "dfrtp_1", "sdfxtp_2", "edfxtp_1"])
def test_carrier_of_every_clk2q_side_state(cell):
    spec = cellspec.load(cell)
    want = {"sdfxtp_2": lambda st: "SCD" if st["SCE"] else "D"}.get(cell, lambda st: "D")
    for state in spec.side_states("clk2q"):
        assert logic.carrier(spec, state) == want(state)


@pytest.mark.parametrize("cell, state, words", [
    ("edfxtp_1", {}, "leaves 2 data pins free"),
    ("edfxtp_1", {"DE": 1, "D": 0}, "leaves 0 data pins free"),
    ("sdfxtp_2", {"SCE": 0}, "leaves 2 data pins free"),
    ("sdfxtp_2", {}, "leaves 3 data pins free"),
    ("dfxtp_4", {"D": 1}, "leaves 0 data pins free"),
    ("edfxtp_1", {"DE": 0}, "does not follow D"),
    ("sdfxtp_2", {"D": 1, "SCD": 0}, "does not follow SCE"),
    ("sdfxtp_2", {"D": 1, "SCD": 1}, "does not follow SCE"),
])
def test_carrier_refuses(cell, state, words):
    with pytest.raises(FunctionError, match=words):
        logic.carrier(cellspec.load(cell), state)


def test_carrier_follows_sce_where_d_and_scd_make_it():
    assert logic.carrier(cellspec.load("sdfxtp_2"), {"D": 0, "SCD": 1}) == "SCE"


# capture: (cell, pin, state) -> {(check, new): (stored, captured, preset)}, worked out from next_state

CAPTURES = {
    ("dfxtp_4", "D", ()): {
        ("setup", 1): (0, 1, {"D": 0}), ("setup", 0): (1, 0, {"D": 1}),
        ("hold", 1): (1, 0, {"D": 1}), ("hold", 0): (0, 1, {"D": 0})},
    ("dfrtp_1", "D", (("RESET_B", 1),)): {
        ("setup", 1): (0, 1, {"D": 0}), ("setup", 0): (1, 0, {"D": 1}),
        ("hold", 1): (1, 0, {"D": 1}), ("hold", 0): (0, 1, {"D": 0})},
    ("edfxtp_1", "D", (("DE", 1),)): {
        ("setup", 1): (0, 1, {"D": 0, "DE": 1}), ("setup", 0): (1, 0, {"D": 1, "DE": 1}),
        ("hold", 1): (1, 0, {"D": 1, "DE": 1}), ("hold", 0): (0, 1, {"D": 0, "DE": 1})},
    ("edfxtp_1", "DE", (("D", 0), ("IQ", 1))): {
        ("setup", 1): (1, 0, {"D": 1, "DE": 1}), ("setup", 0): (1, 1, {"D": 1, "DE": 1}),
        ("hold", 1): (1, 1, {"D": 1, "DE": 1}), ("hold", 0): (1, 0, {"D": 1, "DE": 1})},
    ("edfxtp_1", "DE", (("D", 1), ("IQ", 0))): {
        ("setup", 1): (0, 1, {"D": 0, "DE": 1}), ("setup", 0): (0, 0, {"D": 0, "DE": 1}),
        ("hold", 1): (0, 0, {"D": 0, "DE": 1}), ("hold", 0): (0, 1, {"D": 0, "DE": 1})},
    ("sdfxtp_2", "D", (("SCE", 0), ("SCD", 0))): {
        ("setup", 1): (0, 1, {"D": 0, "SCD": 0, "SCE": 0}), ("setup", 0): (1, 0, {"D": 1, "SCD": 0, "SCE": 0}),
        ("hold", 1): (1, 0, {"D": 1, "SCD": 0, "SCE": 0}), ("hold", 0): (0, 1, {"D": 0, "SCD": 0, "SCE": 0})},
    ("sdfxtp_2", "D", (("SCE", 0), ("SCD", 1))): {
        ("setup", 1): (0, 1, {"D": 0, "SCD": 1, "SCE": 0}), ("setup", 0): (1, 0, {"D": 1, "SCD": 1, "SCE": 0}),
        ("hold", 1): (1, 0, {"D": 1, "SCD": 1, "SCE": 0}), ("hold", 0): (0, 1, {"D": 0, "SCD": 1, "SCE": 0})},
    ("sdfxtp_2", "SCD", (("SCE", 1), ("D", 0))): {
        ("setup", 1): (0, 1, {"D": 0, "SCD": 0, "SCE": 1}), ("setup", 0): (1, 0, {"D": 0, "SCD": 1, "SCE": 1}),
        ("hold", 1): (1, 0, {"D": 0, "SCD": 1, "SCE": 1}), ("hold", 0): (0, 1, {"D": 0, "SCD": 0, "SCE": 1})},
    ("sdfxtp_2", "SCD", (("SCE", 1), ("D", 1))): {
        ("setup", 1): (0, 1, {"D": 1, "SCD": 0, "SCE": 1}), ("setup", 0): (1, 0, {"D": 1, "SCD": 1, "SCE": 1}),
        ("hold", 1): (1, 0, {"D": 1, "SCD": 1, "SCE": 1}), ("hold", 0): (0, 1, {"D": 1, "SCD": 0, "SCE": 1})},
    # SCE rising selects SCD=1 over D=0: Q follows SCE
    ("sdfxtp_2", "SCE", (("D", 0), ("SCD", 1))): {
        ("setup", 1): (0, 1, {"D": 0, "SCD": 1, "SCE": 0}), ("setup", 0): (1, 0, {"D": 0, "SCD": 1, "SCE": 1}),
        ("hold", 1): (1, 0, {"D": 0, "SCD": 1, "SCE": 1}), ("hold", 0): (0, 1, {"D": 0, "SCD": 1, "SCE": 0})},
    # SCE rising selects SCD=0 over D=1: Q goes against SCE
    ("sdfxtp_2", "SCE", (("D", 1), ("SCD", 0))): {
        ("setup", 1): (1, 0, {"D": 1, "SCD": 0, "SCE": 0}), ("setup", 0): (0, 1, {"D": 1, "SCD": 0, "SCE": 1}),
        ("hold", 1): (0, 1, {"D": 1, "SCD": 0, "SCE": 1}), ("hold", 0): (1, 0, {"D": 1, "SCD": 0, "SCE": 0})},
}

CASES = [(cell, pin, dict(state), check, new, want)
         for (cell, pin, state), rows in CAPTURES.items() for (check, new), want in rows.items()]
IDS = [f"{c}-{p}-{'-'.join(f'{k}{v}' for k, v in s.items()) or 'none'}-{ck}-{'rise' if n else 'fall'}"
       for c, p, s, ck, n, _ in CASES]


@pytest.mark.parametrize("cell, pin, state, check, new, want", CASES, ids=IDS)
def test_capture(cell, pin, state, check, new, want):
    got = logic.capture(cellspec.load(cell), state, pin, check, new)
    assert (got["stored"], got["captured"], got["preset"]) == want


def test_capture_table_covers_every_setup_hold_side_state():
    listed = {(cell, pin, tuple(sorted(state))) for cell, pin, state in CAPTURES}
    for cell in CELLS:
        spec = cellspec.load(cell)
        for arc in spec.arcs:
            if arc.startswith("setup_hold_"):
                pin = arc[len("setup_hold_"):]
                for state in spec.side_states(arc):
                    assert (cell, pin, tuple(sorted(state.items()))) in listed, (cell, arc, state)


@pytest.mark.parametrize("cell, pin, state, check, new, want", CASES, ids=IDS)
def test_preset_stores_its_value_whatever_iq_holds(cell, pin, state, check, new, want):
    spec = cellspec.load(cell)
    got = logic.capture(spec, state, pin, check, new)
    node = logic.parse(spec.ff["next_state"])
    for q in (0, 1):
        assert logic.value(node, dict(got["preset"], IQ=q)) == got["stored"]


@pytest.mark.parametrize("cell, pin, state", [
    ("sdfxtp_2", "SCE", {"D": 1, "SCD": 1}),
    ("sdfxtp_2", "SCE", {"D": 0, "SCD": 0}),
    ("sdfxtp_2", "D", {"SCE": 1, "SCD": 0}),
    ("sdfxtp_2", "SCD", {"SCE": 0, "D": 1}),
    ("edfxtp_1", "D", {"DE": 0}),
    ("edfxtp_1", "DE", {"D": 0, "IQ": 0}),
    ("edfxtp_1", "DE", {"D": 1, "IQ": 1}),
    ("edfxtp_1", "DE", {"D": 0}),
    ("edfxtp_1", "DE", {"D": 1}),
    ("sdfxtp_2", "SCE", {"D": 0}),
])
@pytest.mark.parametrize("check, new", [("setup", 1), ("setup", 0), ("hold", 1), ("hold", 0)])
def test_capture_refuses_a_pin_that_changes_nothing(cell, pin, state, check, new):
    with pytest.raises(FunctionError):
        logic.capture(cellspec.load(cell), state, pin, check, new)


# holding_levels

@pytest.mark.parametrize("cell, want", [
    ("edfxtp_1", [("DE", 0)]),
    ("sdfxtp_2", []),
    ("dfxtp_4", []),
    ("dfrtp_1", []),
])
def test_holding_levels(cell, want):
    assert logic.holding_levels(cellspec.load(cell)) == want
