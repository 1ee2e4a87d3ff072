from __future__ import annotations

import argparse
import itertools
import math
import os
import re
import shutil
import sys
from collections.abc import Callable
from dataclasses import dataclass, field
from pathlib import Path

from cusp.check import chk, function
from cusp.errors import CuspError
from cusp.liberty.errors import LibertyError
from cusp.liberty.model import Cell, Library, Table
from cusp.liberty.parse import parse_file
from cusp.liberty.units import CAP, TIME, VOLT, library_units

PASS_RULE = ("setup, hold, recovery and min_pulse_width of CLK pass on a correct capture whose clock-to-Q (CLK at "
             "50% to Q at 50%) is within 10% of its relaxed value, with Q past 50% from then on and within 10% of "
             "its rail at the end; where the side state makes the value captured at the judged clock edge the one "
             "stored before it (edfxtp_1 DE with D opposite the stored value), setup and hold pass when Q keeps "
             "that value (on its side of 50% from the clock edge on, within 10% of its rail at the end); removal "
             "passes when the clock edge leaves Q cleared (below 50% throughout, within 10% of VGND at the end), "
             "and min_pulse_width of RESET_B when the low pulse clears Q (below 50% from the pulse's end on, "
             "within 10% of VGND at the end)."
             " dlxtn_1 (latch, enable !GATE_N): setup_rising of D to GATE_N passes when Q takes D's new value "
             "with its D-to-Q delay (D at 50% to Q at 50%) within 10% of the transparent D-to-Q delay (D moving "
             "long before the closing edge), Q past 50% from then on and within 10% of its rail at the end; "
             "hold_rising of D passes when Q keeps the captured value within 10% of vdd of its rail from the "
             "start of GATE_N's closing edge to the end; min_pulse_width of GATE_N low passes when the "
             "transparent pulse makes Q take D's value, opposite the stored one, with GATE_N-to-Q (GATE_N at 50% "
             "to Q at 50%) within 10% of its relaxed value, Q past 50% from then on and within 10% of its rail at "
             "the end; min_pulse_width of GATE_N high passes when Q keeps the stored value on its side of 50% "
             "through the opaque pulse, D moving to the other level at the pulse's middle, and then takes D's new "
             "value with GATE_N-to-Q from the reopening edge within 10% of its relaxed value, past 50% from then "
             "on and within 10% of its rail at the end. dlclkp_2 (clock gate latch_posedge, the latch transparent "
             "while CLK is low, GCLK = CLK and the latch): setup_rising and hold_rising of GATE to CLK, and "
             "min_pulse_width of CLK low, pass by the value that the judged rising edge of CLK captures: enabling "
             "(1), GCLK rises with CLK-to-GCLK (CLK at 50% to GCLK at 50%) within 10% of its relaxed value, stays "
             "above 50% until CLK's falling edge starts and ends within 10% of VGND; disabling (0), GCLK's peak "
             "stays below 10% of vdd from the start of the rising edge to the end, so a runt pulse fails; "
             "min_pulse_width of CLK high passes when the pulse, GATE latched high, gives GCLK a rise with "
             "CLK-to-GCLK within 10% of its relaxed value and GCLK ends within 10% of VGND.")
DEGRADE = 1.10         # a capture's clock-to-Q may be this many times its relaxed value
HALF = 0.5             # share of VPWR: Q past 50%
RAIL = 0.1             # share of VPWR: within 10% of the rail at the end

TSTEP = 2e-12          # s: the maximum time step of every probe (the template states it)
TSTEP_TEXT = "2p"
TQ = 2.0 ** -50        # s: breakpoints are whole multiples of it
HOLD_END = 1.0         # s: the closing point of every piecewise-linear wave
TFAST = 20e-12         # s: full-swing time of an edge that only sets a state up
T0 = 0.1e-9            # s: 50% time of the first set-up edge
PRE_WIDTH = 0.3e-9     # s: a pre-store clock pulse, 50% to 50%
T_DATA = 1.0e-9        # s: 50% time of a set-up edge of the data pin
GAP = 1.0e-9           # s: from the end of the last set-up edge to the start of the first judged edge
SETTLE = 1.5e-9        # s: from the end of the last judged edge to the stop time
RELAXED_MIN = 1.0e-9   # s: a relaxed probe's x is at least this
RELAXED_OFF = 0.5e-9   # s: and at least the value plus this
RES_ABS = 1e-12        # s: res = max(1 ps, 1% of |value|)
RES_REL = 0.01
CG_HIGH = 1.0e-9       # s: an enabling clock-gate probe holds CLK high this long past its rising ramp
STORE_LEAD = 0.4e-9    # s: a latch's or clock gate's storing edge (50%) to its data pin's move (50%)
TIMEOUT_S = 3600       # one ngspice session

MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
_EXTRACTED = re.compile(r"^cusp char: netlist extracted, lib/netlists/CELL\.spice of each cell")
_PLAIN = re.compile(r"^cusp char: netlist plain, the kit's (\S+?\.spice)\.")
NOT_APPLIED = "cannot be applied: the pulse is narrower than its ramps"


class ConstraintCheckError(CuspError):
    """A library, netlist or kit the check cannot use, a missing tool, or ngspice output it cannot read."""


# library

@dataclass
class Header:
    vdd: float             # V
    temp: float            # C
    corner: str
    section: str           # of the combined models
    swing: float           # share of a full swing that a slew index times
    time: float            # s per library time unit
    cap: float             # F per library capacitance unit


@dataclass
class Pins:
    clock: str
    data_pins: list[str]   # the pins next_state names, in the cell's pin order
    clear: str | None      # active low
    out: str
    inputs: list[str]
    supplies: dict[str, int]   # pg pin -> 1 (power, nwell) or 0 (ground, pwell)
    state: str             # the ff's state variable (IQ)
    next_state: str
    tree: tuple            # next_state parsed (cusp.check.function)
    kind: str = "ff"       # ff | latch (clock: the enable, data_in for next_state) | clock_gate (clock: CLK,
                           # the enable pin as data, the statetable's internal node as state, out: GCLK)

    @property
    def data(self) -> str:
        """The one data pin of a next_state that is one bare pin (the playback's benches know only these)."""
        if self.tree != ("pin", self.next_state.strip()):
            raise ConstraintCheckError(f"next_state {self.next_state!r} is not one pin; the check has no bench "
                                       "for it")
        return self.data_pins[0]


@dataclass
class Spot:
    """One table at its chosen grid point."""
    pin: str
    related_pin: str
    timing_type: str
    table: str             # rise_constraint | fall_constraint
    index: tuple[int, ...]
    point: tuple[float, ...]   # index values (s)
    value: float           # s
    tf_related: float      # s: full-swing time of the related pin's ramp
    tf_constrained: float  # s: of the constrained pin's ramp (= tf_related for min_pulse_width)

    @property
    def res(self) -> float:
        return max(RES_ABS, RES_REL * abs(self.value))


def _num(lib: Library, name: str, where) -> float:
    v = lib.get(name)
    if v is None:
        raise ConstraintCheckError(f"{where}: the library header has no {name}")
    try:
        return v.as_float()
    except LibertyError as e:
        raise ConstraintCheckError(f"{where}: {name}: {e}") from None


def read_header(lib: Library, where) -> Header:
    units = library_units(lib.group)
    if units[CAP] is None:
        raise ConstraintCheckError(f"{where}: the library has no capacitive_load_unit")
    corner_v = lib.get("default_operating_conditions")
    if corner_v is None:
        raise ConstraintCheckError(f"{where}: the library has no default_operating_conditions")
    corner = corner_v.as_str()
    m = re.fullmatch(r"([a-z]{2})_\S+", corner)
    if m is None:
        raise ConstraintCheckError(f"{where}: default_operating_conditions {corner!r} does not start with a "
                                   "process corner such as tt_")
    pct = {}
    for edge in ("rise", "fall"):
        for end in ("lower", "upper"):
            pct[end, edge] = _num(lib, f"slew_{end}_threshold_pct_{edge}", where)
    if (pct["lower", "rise"], pct["upper", "rise"]) != (pct["lower", "fall"], pct["upper", "fall"]):
        raise ConstraintCheckError(f"{where}: rising and falling slew thresholds differ; the check takes one swing")
    derate = lib.get("slew_derate_from_library")
    derate = 1.0 if derate is None else _num(lib, "slew_derate_from_library", where)
    swing = (pct["upper", "rise"] - pct["lower", "rise"]) / 100.0 / derate
    if not swing > 0:
        raise ConstraintCheckError(f"{where}: slew thresholds give a swing share of {swing}")
    return Header(vdd=_num(lib, "nom_voltage", where) * float(units[VOLT].scale),
                  temp=_num(lib, "nom_temperature", where), corner=corner, section=m.group(1),
                  swing=swing, time=float(units[TIME].scale), cap=float(units[CAP].scale))


def _bare_pin(expr: str, what: str, cell: str) -> str:
    if not re.fullmatch(r"\w+", expr):
        raise ConstraintCheckError(f"cell {cell}: {what} {expr!r} is not one pin; the check has no bench for it")
    return expr


def read_pins(cell: Cell) -> Pins:
    ff = cell.group.groups("ff")
    if len(ff) != 1:
        raise ConstraintCheckError(f"cell {cell.name}: the check needs one ff group, found {len(ff)}")
    ff = ff[0]
    for name in ("clocked_on", "next_state"):
        if ff.get(name) is None:
            raise ConstraintCheckError(f"cell {cell.name}: ff has no {name}")
    if ff.get("preset") is not None:
        raise ConstraintCheckError(f"cell {cell.name}: ff has a preset; the check has no bench for it")
    if not ff.args:
        raise ConstraintCheckError(f"cell {cell.name}: ff names no state variable")
    state = ff.args[0].as_str()
    clock = _bare_pin(ff.get("clocked_on").as_str(), "clocked_on", cell.name)
    text = ff.get("next_state").as_str()
    try:
        tree = function.parse(text, ConstraintCheckError)
    except ConstraintCheckError as e:
        raise ConstraintCheckError(f"cell {cell.name}: next_state {e}") from None
    clear = None
    if ff.get("clear") is not None:
        raw = ff.get("clear").as_str().replace(" ", "")
        if not raw.startswith("!"):
            raise ConstraintCheckError(f"cell {cell.name}: clear {raw!r} is not active low (!PIN); "
                                       "the check has no bench for it")
        clear = _bare_pin(raw[1:], "clear", cell.name)
    outs = [p for p in cell.pins() if p.group.get("direction") is not None and p.direction == "output"
            and p.group.get("function") is not None and p.group.get("function").as_str() == state]
    if len(outs) != 1:
        raise ConstraintCheckError(f"cell {cell.name}: the check needs one output pin of function {state!r}, "
                                   f"found {len(outs)}")
    inputs = [p.name for p in cell.pins() if p.group.get("direction") is not None and p.direction == "input"]
    if state in inputs:
        raise ConstraintCheckError(f"cell {cell.name}: the state variable {state} is also an input pin")
    named = function.names(tree) - {state}
    strange = sorted(named - set(inputs))
    if strange:
        raise ConstraintCheckError(f"cell {cell.name}: next_state {text!r} names {', '.join(strange)}, neither an "
                                   f"input pin nor the state variable {state}")
    if clock in named or (clear and clear in named):
        raise ConstraintCheckError(f"cell {cell.name}: next_state {text!r} names the clock or the clear")
    data = [p for p in inputs if p in named]
    if not data:
        raise ConstraintCheckError(f"cell {cell.name}: next_state {text!r} names no data pin")
    known = {clock} | set(data) | ({clear} if clear else set())
    if set(inputs) != known:
        raise ConstraintCheckError(f"cell {cell.name}: input pins {', '.join(inputs)}; the check knows only "
                                   f"{', '.join(sorted(known))}")
    return Pins(clock, data, clear, outs[0].name, [clock] + data + ([clear] if clear else []), _supplies(cell),
                state, text, tree)


def _direction(pin) -> str | None:
    v = pin.group.get("direction")
    return v.as_str() if v is not None else None


def _true(pin, name: str) -> bool:
    v = pin.group.get(name)
    return v is not None and v.as_str().lower() == "true"


def _supplies(cell: Cell) -> dict[str, int]:
    supplies = {}
    for g in cell.group.groups("pg_pin"):
        kind = g.get("pg_type").as_str() if g.get("pg_type") is not None else None
        if kind in ("primary_power", "nwell"):
            supplies[g.name] = 1
        elif kind in ("primary_ground", "pwell"):
            supplies[g.name] = 0
        else:
            raise ConstraintCheckError(f"cell {cell.name}: pg_pin {g.name} has pg_type {kind!r}")
    if not supplies:
        raise ConstraintCheckError(f"cell {cell.name}: no pg_pin groups; the check cannot tell the supplies")
    return supplies


def _known_inputs(cell: Cell, known: list[str], state: str) -> None:
    inputs = [p.name for p in cell.pins() if _direction(p) == "input"]
    if state in inputs:
        raise ConstraintCheckError(f"cell {cell.name}: the state variable {state} is also an input pin")
    if sorted(inputs) != sorted(known):
        raise ConstraintCheckError(f"cell {cell.name}: input pins {', '.join(inputs) or 'none'}; the check knows "
                                   f"only {', '.join(sorted(known))}")


def read_latch_pins(cell: Cell) -> Pins:
    """A latch of one data pin (data_in) and an active-low enable, which takes the clock's place."""
    found = cell.group.groups("latch")
    if len(found) != 1:
        raise ConstraintCheckError(f"cell {cell.name}: the check needs one latch group, found {len(found)}")
    g = found[0]
    for name in ("data_in", "enable"):
        if g.get(name) is None:
            raise ConstraintCheckError(f"cell {cell.name}: latch has no {name}")
    for name in ("preset", "clear"):
        if g.get(name) is not None:
            raise ConstraintCheckError(f"cell {cell.name}: latch has a {name}; the check has no bench for it")
    if not g.args:
        raise ConstraintCheckError(f"cell {cell.name}: latch names no state variable")
    state = g.args[0].as_str()
    raw = g.get("enable").as_str().replace(" ", "")
    if not raw.startswith("!"):
        raise ConstraintCheckError(f"cell {cell.name}: enable {raw!r} is not active low (!PIN); the check has no "
                                   "bench for it")
    enable = _bare_pin(raw[1:], "enable", cell.name)
    text = g.get("data_in").as_str()
    try:
        tree = function.parse(text, ConstraintCheckError)
    except ConstraintCheckError as e:
        raise ConstraintCheckError(f"cell {cell.name}: data_in {e}") from None
    if tree[0] != "pin" or tree[1] in (state, enable):
        raise ConstraintCheckError(f"cell {cell.name}: data_in {text!r} is not one data pin; the check has no "
                                   "bench for it")
    d = tree[1]
    outs = [p for p in cell.pins() if _direction(p) == "output" and p.group.get("function") is not None
            and p.group.get("function").as_str() == state]
    if len(outs) != 1:
        raise ConstraintCheckError(f"cell {cell.name}: the check needs one output pin of function {state!r}, "
                                   f"found {len(outs)}")
    _known_inputs(cell, [enable, d], state)
    return Pins(enable, [d], None, outs[0].name, [enable, d], _supplies(cell), state, text, tree, kind="latch")


_LEVEL = {"L": 0, "H": 1}


def statetable_next(text: str, inputs: list[str], state: str, where: str) -> Callable[[dict[str, int]], int]:
    """The next state of a one-state statetable as a function of levels (inputs and state); rows of L, H and -
    (N: no change as the next state); any other symbol, a row of the wrong width, a level that no row or
    two disagreeing rows cover is ConstraintCheckError."""
    rows = []
    for raw in text.split(","):
        parts = [p.split() for p in raw.split(":")]
        if len(parts) != 3 or len(parts[0]) != len(inputs) or len(parts[1]) != 1 or len(parts[2]) != 1:
            raise ConstraintCheckError(f"{where}: statetable row {raw.strip()!r} is not {len(inputs)} inputs : "
                                       "1 current state : 1 next state")
        ins, now, nxt = parts[0], parts[1][0], parts[2][0]
        if any(v not in ("L", "H", "-") for v in ins + [now]) or nxt not in ("L", "H", "N"):
            raise ConstraintCheckError(f"{where}: statetable row {raw.strip()!r} holds a symbol the check does "
                                       "not read (it reads L, H, - and a next state N)")
        rows.append((ins, now, nxt))
    table = {}
    for bits in itertools.product((0, 1), repeat=len(inputs) + 1):
        levels = dict(zip(inputs + [state], bits))
        got = set()
        for ins, now, nxt in rows:
            if all(v == "-" or _LEVEL[v] == levels[p] for v, p in zip(ins + [now], inputs + [state])):
                got.add(levels[state] if nxt == "N" else _LEVEL[nxt])
        if len(got) != 1:
            raise ConstraintCheckError(f"{where}: statetable {text!r} gives {state_name(levels)} "
                                       f"{'no next state' if not got else 'two next states'}")
        table[bits] = got.pop()
    return lambda levels: table[tuple(levels[p] for p in inputs + [state])]


def read_gate_pins(cell: Cell) -> Pins:
    """An integrated clock gate latch_posedge: a statetable latch, transparent while the clock_gate_clock_pin is
    low, taking the clock_gate_enable_pin; the clock_gate_out_pin's state_function the clock and the latch."""
    where = f"cell {cell.name}"
    kind = cell.group.get("clock_gating_integrated_cell")
    if kind is None:
        raise ConstraintCheckError(f"{where}: a statetable without clock_gating_integrated_cell; the check has no "
                                   "bench for it")
    if kind.as_str() != "latch_posedge":
        raise ConstraintCheckError(f"{where}: clock_gating_integrated_cell {kind.as_str()!r}; the check has a "
                                   "bench only for latch_posedge")
    flagged = {}
    for role in ("clock", "enable", "out", "test", "obs"):
        flagged[role] = [p for p in cell.pins() if _true(p, f"clock_gate_{role}_pin")]
    for role in ("test", "obs"):
        if flagged[role]:
            raise ConstraintCheckError(f"{where}: a clock_gate_{role}_pin ({flagged[role][0].name}); the check has "
                                       "no bench for it")
    for role, direction in (("clock", "input"), ("enable", "input"), ("out", "output")):
        if len(flagged[role]) != 1 or _direction(flagged[role][0]) != direction:
            raise ConstraintCheckError(f"{where}: the check needs one {direction} pin with clock_gate_{role}_pin "
                                       f": true, found {', '.join(p.name for p in flagged[role]) or 'none'}")
    clk, en, out = (flagged[r][0] for r in ("clock", "enable", "out"))
    found = cell.group.groups("statetable")
    if len(found) != 1:
        raise ConstraintCheckError(f"{where}: the check needs one statetable group, found {len(found)}")
    st = found[0]
    names = [a.as_str().split() for a in st.args]
    if len(names) != 2 or sorted(names[0]) != sorted([clk.name, en.name]) or len(names[1]) != 1:
        raise ConstraintCheckError(f"{where}: statetable {[a.as_str() for a in st.args]} is not "
                                   f"({clk.name!r} and {en.name!r} in some order, one internal node)")
    state = names[1][0]
    if st.get("table") is None:
        raise ConstraintCheckError(f"{where}: statetable has no table")
    text = st.get("table").as_str()
    nxt = statetable_next(text, names[0], state, where)
    for c, e, m in itertools.product((0, 1), repeat=3):
        if nxt({clk.name: c, en.name: e, state: m}) != (m if c else e):
            raise ConstraintCheckError(f"{where}: statetable {text!r} is not a latch transparent while {clk.name} "
                                       f"is low taking {en.name} (latch_posedge); the check has no bench for it")
    if not [p for p in cell.pins() if _direction(p) == "internal" and p.group.get("internal_node") is not None
            and p.group.get("internal_node").as_str() == state]:
        raise ConstraintCheckError(f"{where}: no internal pin of internal_node {state!r}")
    sf = out.group.get("state_function")
    if sf is None:
        raise ConstraintCheckError(f"{where}: {out.name} has no state_function")
    try:
        tree = function.parse(sf.as_str(), ConstraintCheckError)
    except ConstraintCheckError as e:
        raise ConstraintCheckError(f"{where}: state_function {e}") from None
    strange = sorted(function.names(tree) - {clk.name, state})
    if strange or any(function.value(tree, {clk.name: c, state: m}) != c & m
                      for c, m in itertools.product((0, 1), repeat=2)):
        raise ConstraintCheckError(f"{where}: state_function {sf.as_str()!r} of {out.name} is not {clk.name} and "
                                   f"{state}; the check has no bench for it")
    _known_inputs(cell, [clk.name, en.name], state)
    return Pins(clk.name, [en.name], None, out.name, [clk.name, en.name], _supplies(cell), state, en.name,
                ("pin", en.name), kind="clock_gate")


def storage_pins(cell: Cell) -> Pins:
    """read_pins, read_latch_pins or read_gate_pins, by the cell's storage group."""
    found = [k for k in ("ff", "latch", "statetable", "ff_bank", "latch_bank") if cell.group.groups(k)]
    if found == ["latch"]:
        return read_latch_pins(cell)
    if found == ["statetable"]:
        return read_gate_pins(cell)
    if found != ["ff"]:
        raise ConstraintCheckError(f"cell {cell.name}: storage {', '.join(found) or 'none'}; the check has "
                                   "benches for one ff, one latch or one clock gate's statetable")
    return read_pins(cell)


def required_tables(pins: Pins) -> list[tuple[str, str, str, str]]:
    """(pin, related_pin, timing_type, table) that a latch's or clock gate's library must hold; none for a
    flip-flop, whose tables the check takes as written."""
    if pins.kind == "ff":
        return []
    d, c = pins.data_pins[0], pins.clock
    return [(d, c, tt, t) for tt in ("setup_rising", "hold_rising") for t in ("rise_constraint", "fall_constraint")] \
        + [(c, c, "min_pulse_width", t) for t in ("rise_constraint", "fall_constraint")]


def _variables(lib: Library, t: Table, where) -> list[str]:
    try:
        template = lib.table_template(t.group)
    except LibertyError as e:
        raise ConstraintCheckError(f"{where}: {e}") from None
    return [template.get(f"variable_{n}").as_str() for n in (1, 2, 3) if template.get(f"variable_{n}") is not None]


# the timing_type of the clock's arc to the output whose cell_rise gives the load: the latch's opening edge
# (GATE_N falling), the clock gate's CLK->GCLK
LOAD_ARC = {"ff": "rising_edge", "latch": "falling_edge", "clock_gate": "combinational"}


def load_cap(lib: Library, cell: Cell, pins: Pins, head: Header) -> float:
    """The first total_output_net_capacitance of the clock->output cell_rise table of LOAD_ARC's timing_type (F)."""
    arc = LOAD_ARC[pins.kind]
    for t in cell.pin(pins.out).timings():
        if t.group.get("related_pin") is None or t.related_pin != pins.clock or t.timing_type != arc:
            continue
        g = t.group.groups("cell_rise")
        if len(g) != 1:
            break
        table = Table(g[0], lib)
        names = _variables(lib, table, f"cell {cell.name}")
        if "total_output_net_capacitance" not in names:
            break
        index = table.index(names.index("total_output_net_capacitance") + 1)
        return index[0] * head.cap
    raise ConstraintCheckError(f"cell {cell.name}: no {pins.clock}->{pins.out} {arc} cell_rise table "
                               "indexed by total_output_net_capacitance, which gives the load")


def spots(lib: Library, cell: Cell, head: Header) -> list[Spot]:
    """Every rise_constraint/fall_constraint of the cell at its chosen point: (n1//2, n2//2) of a 2-D table,
    index 0 of a 1-D one."""
    out = []
    for pin in cell.pins():
        for t in pin.timings():
            for kind in ("rise_constraint", "fall_constraint"):
                for g in t.group.groups(kind):
                    where = f"cell {cell.name}, pin {pin.name}, {t.timing_type} {kind}"
                    table = Table(g, lib)
                    try:
                        values = table.values
                        i1, i2 = table.index_1, table.index_2
                    except LibertyError as e:
                        raise ConstraintCheckError(f"{where}: {e}") from None
                    if i1 is None:
                        raise ConstraintCheckError(f"{where}: a table without index_1")
                    names = _variables(lib, table, where)
                    if i2 is None:
                        if names[:1] != ["related_pin_transition"]:
                            raise ConstraintCheckError(f"{where}: a 1-D table of {names}, expected "
                                                       "related_pin_transition")
                        index, point = (0,), (i1[0] * head.time,)
                        value = values[0][0]
                        tf_r = tf_c = point[0] / head.swing
                    else:
                        if sorted(names[:2]) != ["constrained_pin_transition", "related_pin_transition"]:
                            raise ConstraintCheckError(f"{where}: a 2-D table of {names}, expected "
                                                       "related_pin_transition and constrained_pin_transition")
                        index = (len(i1) // 2, len(i2) // 2)
                        point = (i1[index[0]] * head.time, i2[index[1]] * head.time)
                        value = values[index[0]][index[1]]
                        first = point[0] / head.swing
                        second = point[1] / head.swing
                        tf_r, tf_c = (first, second) if names[0] == "related_pin_transition" else (second, first)
                    out.append(Spot(pin.name, t.related_pin, t.timing_type, kind, index, point,
                                    value * head.time, tf_r, tf_c))
    return out


# netlist and kit

def _pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ConstraintCheckError("PDK_ROOT is not set: the device models (and a plain netlist) cannot be found")
    return Path(root)


def netlist_of(lib: Library, lib_path, root) -> tuple[str, Callable[[str], Path]]:
    """('extracted' | 'plain', cell -> netlist path) from the library's comment."""
    c = lib.get("comment")
    text = c.as_str() if c is not None else ""
    if _EXTRACTED.match(text):
        return "extracted", (lambda cell: Path(root) / "lib" / "netlists" / f"{cell}.spice")
    if (m := _PLAIN.match(text)):
        raw = m.group(1)
        if not raw.startswith("$PDK_ROOT/") or "$" in raw[1:]:
            raise ConstraintCheckError(f"{lib_path}: the comment's netlist {raw} is not under $PDK_ROOT")
        path = _pdk_root() / raw[len("$PDK_ROOT/"):]
        return "plain", (lambda cell: path)
    raise ConstraintCheckError(f"{lib_path}: the library comment names no netlist (expected 'cusp char: netlist "
                               f"extracted, ...' or 'cusp char: netlist plain, ...'); it reads {text[:80]!r}")


def models_of(head: Header) -> Path:
    """The kit's device models, which must hold the corner's section."""
    models = _pdk_root() / MODELS
    if not models.is_file():
        raise ConstraintCheckError(f"device models {models} are not there")
    if not re.search(rf"^\.lib\s+{head.section}\s*$", models.read_text(), re.M | re.I):
        raise ConstraintCheckError(f"device models {models} have no section {head.section} (from {head.corner})")
    return models


def comment_netlist(lib: Library, lib_path, root) -> tuple[str, Callable[[str], Path]]:
    """netlist_of the library; also checks that the comment states the pass rule this check implements."""
    kind, path_of = netlist_of(lib, lib_path, root)
    c = lib.get("comment")
    text = c.as_str() if c is not None else ""
    _, sep, rule = text.partition(" Constraints: ")
    if not sep or " ".join(rule.split()) != " ".join(PASS_RULE.split()):
        raise ConstraintCheckError(f"{lib_path}: the library comment does not state the pass rule this check "
                                   "implements (after 'Constraints: ')")
    return kind, path_of


def read_subckt(path: Path, cell: str) -> tuple[list[str], str]:
    """Ports of `.subckt CELL` (continuation lines '+' joined) and the text from that line to its `.ends`."""
    if not path.is_file():
        raise ConstraintCheckError(f"netlist {path} of cell {cell} is not there")
    lines = path.read_text().splitlines()
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1] != cell:
            continue
        head = words[2:]
        j = i + 1
        while j < len(lines) and lines[j].startswith("+"):
            head += lines[j][1:].split()
            j += 1
        for k in range(j, len(lines)):
            first = lines[k].split()[:1]
            if first and first[0].lower() == ".subckt":
                break
            if first and first[0].lower() == ".ends":
                ports = [w for w in head if "=" not in w]
                if not ports:
                    raise ConstraintCheckError(f"{path}: .subckt {cell} has no ports")
                return ports, "\n".join(lines[i:k + 1])
        raise ConstraintCheckError(f"{path}: .subckt {cell} at line {i + 1} has no .ends")
    raise ConstraintCheckError(f"{path} holds no .subckt {cell}")


# stimuli

@dataclass
class Stim:
    """A probe's waves: per pin, its starting level (0/1), set-up edges at absolute times and judged edges at
    offsets from tc, each (t50, level, full-swing time); what is measured: a capture of `captured`, else Q
    keeping `kept` from tc + kept_from on; clock_tf: the full-swing time of the clock edge at tc.

    rule (RULES) names the figures and the verdict where the two above do not: held (a latch's hold: Q within
    10% of vdd of kept's rail from tc + kept_from on), reopen (a latch's high pulse: Q keeps `kept` until the
    reopening edge at ref, then captures), enable and disable (a clock gate's captured 1 and 0), pulse (a
    clock gate's high pulse). ref: the offset of the 50% point a capture's delay is measured from, ref_tf the
    full-swing time of that edge (None: clock_tf); high_until: the offset up to which an enabled GCLK stays
    above 50% (the start of CLK's falling ramp)."""
    start: dict[str, int]
    setup: dict[str, list]
    judged: dict[str, list]
    captured: int | None
    clock_tf: float = 0.0
    kept_from: float = 0.0
    applied: bool = True
    kept: int = 0
    rule: str = ""
    ref: float = 0.0
    ref_tf: float | None = None
    high_until: float = 0.0

    @property
    def judged_by(self) -> str:
        return self.rule or ("capture" if self.captured is not None else "kept")

    @property
    def relaxed(self) -> bool:
        """The rule compares a delay with a relaxed probe's."""
        return self.judged_by in ("capture", "reopen", "enable", "pulse")


# rule -> the figures a probe echoes
RULES = {"capture": ["qa", "qx", "qe"], "kept": ["qx", "qe"], "held": ["qx"], "reopen": ["qk", "qa", "qx", "qe"],
         "enable": ["qa", "qx", "qe"], "disable": ["qp"], "pulse": ["qr", "qe"]}


@dataclass
class Capture:
    """A setup or hold probe's values: Q before the judged clock edge, next_state with the pin at its level at
    that edge, and the data pins' levels during the pre-store clock pulse."""
    stored: int
    captured: int
    vector: dict[str, int]


def next_value(pins: Pins, levels: dict[str, int]) -> int:
    return function.value(pins.tree, levels)


def _assignments(names: list[str]) -> list[dict[str, int]]:
    return [dict(zip(names, bits)) for bits in itertools.product((0, 1), repeat=len(names))]


def pin_states(pins: Pins, pin: str) -> list[dict[str, int]]:
    """Every assignment of the other data pins, and of the state variable where next_state then depends on it,
    in which `pin` changes the captured value; data pins in their order, 0 before 1."""
    q = pins.state
    out = []
    for a in _assignments([p for p in pins.data_pins if p != pin]):
        on_state = any(next_value(pins, a | {pin: v, q: 0}) != next_value(pins, a | {pin: v, q: 1})
                       for v in (0, 1))
        for s in ([a | {q: 0}, a | {q: 1}] if on_state else [a]):
            iq = {q: s.get(q, 0)}
            if next_value(pins, s | iq | {pin: 0}) != next_value(pins, s | iq | {pin: 1}):
                out.append(s)
    return out


def unate(pins: Pins, pin: str) -> bool:
    """next_state only rises, or only falls, when `pin` rises, whatever the other data pins and the state."""
    steps = {next_value(pins, a | {pin: 1}) - next_value(pins, a | {pin: 0})
             for a in _assignments([p for p in pins.data_pins if p != pin] + [pins.state])}
    return not {1, -1} <= steps


def store_vector(pins: Pins, value: int) -> dict[str, int]:
    """The first assignment of the data pins (0 before 1) whose next_state is `value` whatever the state."""
    for a in _assignments(pins.data_pins):
        if next_value(pins, a | {pins.state: 0}) == next_value(pins, a | {pins.state: 1}) == value:
            return a
    raise ConstraintCheckError(f"no levels of {', '.join(pins.data_pins)} store {value} whatever {pins.state} is "
                               f"(next_state {pins.next_state!r})")


def capture(pins: Pins, state: dict[str, int], pin: str, at_edge: int) -> Capture:
    """Stored and captured values of a setup or hold probe of `pin`, which is at level `at_edge` at the clock
    edge and at the other level before (setup) or after (hold) it; the stored value is the state variable
    where the side state names it, else next_state with the pin at that other level."""
    levels = {p: state[p] for p in pins.data_pins if p != pin}
    captured = next_value(pins, levels | {pin: at_edge, pins.state: state.get(pins.state, 0)})
    if pins.state in state:
        stored = state[pins.state]
        return Capture(stored, captured, store_vector(pins, stored))
    vector = levels | {pin: 1 - at_edge}
    return Capture(next_value(pins, vector | {pins.state: 0}), captured, vector)


def side_states(spot: Spot, pins: Pins) -> list[dict[str, int]]:
    """The side states of a table; a table without one is ConstraintCheckError."""
    if pins.kind != "ff":
        return storage_side_states(spot, pins)
    tt = spot.timing_type
    on = {pins.clear: 1} if pins.clear else {}
    if tt in ("recovery_rising", "removal_rising"):
        return [store_vector(pins, 1)]
    if tt == "min_pulse_width" and spot.pin == pins.clear:
        v = store_vector(pins, 1)
        return [{pins.clock: 0} | v, {pins.clock: 1} | v]
    if tt == "min_pulse_width":
        states = [on | s | {pins.state: k} for p in pins.data_pins if unate(pins, p)
                  for s in pin_states(pins, p) if pins.state not in s for k in (0, 1)]
        what = "one data pin alone carries the capture"
    elif spot.pin in pins.data_pins:
        states = [on | s for s in pin_states(pins, spot.pin)]
        what = f"{spot.pin} changes the captured value"
    else:
        return [on]
    if not states:
        raise ConstraintCheckError(f"next_state {pins.next_state!r} has no side state in which {what}")
    return states


def state_name(state: dict[str, int]) -> str:
    return ",".join(f"{k}={v}" for k, v in sorted(state.items())) or "none"


def bench(spot: Spot, pins: Pins, state: dict[str, int], x: float) -> Stim:
    """The stimulus of one probe at offset or width x (s); a bench the check lacks is ConstraintCheckError."""
    if pins.kind == "latch":
        return latch_bench(spot, pins, state, x)
    if pins.kind == "clock_gate":
        return gate_bench(spot, pins, state, x)
    tt, kind, tfr, tfc = spot.timing_type, spot.table, spot.tf_related, spot.tf_constrained
    clk, rb = pins.clock, pins.clear
    pre = [(T0, 1, TFAST), (T0 + PRE_WIDTH, 0, TFAST)]
    v = 1 if kind == "rise_constraint" else 0
    clocked = spot.related_pin == clk
    if tt in ("setup_rising", "hold_rising") and spot.pin in pins.data_pins and clocked:
        p, early = spot.pin, tt == "setup_rising"
        c = capture(pins, state, p, v if early else 1 - v)
        ready = {q: 1 - v if q == p else state[q] for q in pins.data_pins}
        moves = {q: [(T_DATA, lv, TFAST)] for q, lv in ready.items() if c.vector[q] != lv}
        judged = {clk: [(0.0, 1, tfr)], p: [(-x if early else x, v, tfc)]}
        if c.captured != c.stored:
            return Stim({clk: 0} | c.vector, {clk: pre} | moves, judged, c.captured, tfr)
        return Stim({clk: 0} | c.vector, {clk: pre} | moves, judged, None, tfr, kept_from=-tfr / 2,
                    kept=c.stored)
    elif tt == "recovery_rising" and rb and spot.pin == rb and clocked and v == 1:
        return Stim({clk: 0, rb: 0}, {}, {clk: [(0.0, 1, tfr)], rb: [(-x, 1, tfc)]},
                    next_value(pins, state | {pins.state: 0}), tfr)
    elif tt == "removal_rising" and rb and spot.pin == rb and clocked and v == 1:
        return Stim({clk: 0, rb: 0}, {}, {clk: [(0.0, 1, tfr)], rb: [(x, 1, tfc)]}, None, tfr,
                    kept_from=-tfr / 2)
    elif tt == "min_pulse_width" and spot.pin == clk and spot.related_pin == clk:
        free = [q for q in pins.data_pins if q not in state]
        if len(free) != 1:
            raise ConstraintCheckError(f"side state {state_name(state)} leaves {len(free)} data pins free")
        d = free[0]
        base = {q: lv for q, lv in state.items() if q != pins.state}
        low, high = (next_value(pins, base | {d: lv, pins.state: 0}) for lv in (0, 1))
        if low == high:
            raise ConstraintCheckError(f"{d} does not change the captured value in {state_name(state)}")
        # the pulse captures the value opposite the one stored first (the state's IQ, default 0)
        stored = state.get(pins.state, 0)
        d0 = 0 if low == stored else 1
        applied = x > tfr
        if v == 1:
            return Stim({clk: 0, d: d0}, {clk: pre, d: [(T0 + PRE_WIDTH + 0.3e-9, 1 - d0, TFAST)]},
                        {clk: [(0.0, 1, tfr), (x, 0, tfr)]}, 1 - stored, tfr, applied=applied)
        return Stim({clk: 0, d: d0}, {clk: [(T0, 1, TFAST)], d: [(T0 + 0.4e-9, 1 - d0, TFAST)]},
                    {clk: [(-x, 0, tfr), (0.0, 1, tfr)]}, 1 - stored, tfr, applied=applied)
    elif tt == "min_pulse_width" and rb and spot.pin == rb and spot.related_pin == rb and v == 0:
        edges = pre + ([(T0 + 2 * PRE_WIDTH, 1, TFAST)] if state[clk] == 1 else [])
        return Stim({clk: 0, rb: 1}, {clk: edges}, {rb: [(0.0, 0, tfr), (x, 1, tfr)]}, None, tfr,
                    kept_from=x + tfr / 2, applied=x > tfr)
    raise ConstraintCheckError(f"no bench for {tt} {kind} of pin {spot.pin} related to {spot.related_pin}")


def storage_side_states(spot: Spot, pins: Pins) -> list[dict[str, int]]:
    """The side states of a latch's or clock gate's table: none for setup and hold of the data pin, both stored
    values for a pulse of the clock, but the clock gate's high pulse, which holds the enable pin high."""
    tt, c, d = spot.timing_type, pins.clock, pins.data
    if tt in ("setup_rising", "hold_rising") and spot.pin == d and spot.related_pin == c:
        return [{}]
    if tt == "min_pulse_width" and spot.pin == c and spot.related_pin == c:
        if pins.kind == "clock_gate" and spot.table == "rise_constraint":
            return [{d: 1}]
        return [{pins.state: 0}, {pins.state: 1}]
    raise ConstraintCheckError(f"no bench for {tt} {spot.table} of pin {spot.pin} related to {spot.related_pin} "
                               f"of a {pins.kind.replace('_', ' ')}")


def latch_bench(spot: Spot, pins: Pins, state: dict[str, int], x: float) -> Stim:
    """dlxtn_1's probes at offset or width x (s); the latch transparent while the enable (pins.clock) is low.

    setup: transparent, D at the old level; D reaches its new level's 50% x before the closing edge at tc, and
    the D-to-Q delay is judged from D's 50%. hold: D leaves the old level x after the closing edge; Q holds it.
    low pulse: opaque storing IQ, D opposite; the enable falls at tc and rises x later. high pulse:
    transparent with D at IQ; the enable rises at tc and falls x later, D moving at the pulse's middle."""
    tt, kind, tfr, tfc = spot.timing_type, spot.table, spot.tf_related, spot.tf_constrained
    g, d = pins.clock, pins.data
    storage_side_states(spot, pins)
    v = 1 if kind == "rise_constraint" else 0
    if tt == "setup_rising":
        return Stim({g: 0, d: 1 - v}, {}, {g: [(0.0, 1, tfr)], d: [(-x, v, tfc)]}, v, tfr, ref=-x, ref_tf=tfc)
    if tt == "hold_rising":
        return Stim({g: 0, d: 1 - v}, {}, {g: [(0.0, 1, tfr)], d: [(x, v, tfc)]}, None, tfr, kept_from=-tfr / 2,
                    kept=1 - v, rule="held")
    s = state[pins.state]
    if v == 0:
        return Stim({g: 0, d: s}, {g: [(T0, 1, TFAST)], d: [(T0 + STORE_LEAD, 1 - s, TFAST)]},
                    {g: [(0.0, 0, tfr), (x, 1, tfr)]}, 1 - s, tfr, applied=x > tfr)
    return Stim({g: 0, d: s}, {}, {g: [(0.0, 1, tfr), (x, 0, tfr)], d: [(x / 2, 1 - s, TFAST)]}, 1 - s, tfr,
                kept_from=-tfr / 2, applied=x > tfr, kept=s, rule="reopen", ref=x)


def gate_bench(spot: Spot, pins: Pins, state: dict[str, int], x: float) -> Stim:
    """dlclkp_2's probes at offset or width x (s); the latch transparent while CLK is low, GCLK = CLK and it.

    setup and hold: CLK low, GATE at its old level; GATE reaches its new level x before (setup) or leaves the
    old level x after (hold) CLK's rising edge at tc. low pulse: CLK high storing M0, GATE moved opposite, CLK
    falls x before tc and rises at tc. What the edge at tc captures picks the rule: 1 enables (CLK falls again
    CG_HIGH after its rising ramp), 0 disables (CLK stays high). high pulse: GATE high, CLK rises at tc and
    falls x later."""
    tt, kind, tfr, tfc = spot.timing_type, spot.table, spot.tf_related, spot.tf_constrained
    c, e = pins.clock, pins.data
    storage_side_states(spot, pins)
    v = 1 if kind == "rise_constraint" else 0
    high = CG_HIGH + tfr

    def edge(captured: int) -> dict:
        if captured:
            return dict(rule="enable", high_until=high - tfr / 2)
        return dict(rule="disable")

    def clock(captured: int) -> list:
        return [(0.0, 1, tfr)] + ([(high, 0, tfr)] if captured else [])

    if tt == "setup_rising":
        return Stim({c: 0, e: 1 - v}, {}, {c: clock(v), e: [(-x, v, tfc)]}, v, tfr, **edge(v))
    if tt == "hold_rising":
        return Stim({c: 0, e: 1 - v}, {}, {c: clock(1 - v), e: [(x, v, tfc)]}, 1 - v, tfr, **edge(1 - v))
    if v == 0:
        s = state[pins.state]
        return Stim({c: 0, e: s}, {c: [(T0, 1, TFAST)], e: [(T0 + STORE_LEAD, 1 - s, TFAST)]},
                    {c: [(-x, 0, tfr)] + clock(1 - s)}, 1 - s, tfr, applied=x > tfr, **edge(1 - s))
    return Stim({c: 0, e: 1}, {}, {c: [(0.0, 1, tfr), (x, 0, tfr)]}, 1, tfr, applied=x > tfr, rule="pulse")


@dataclass
class Placed:
    waves: dict[str, list[tuple[float, float]]]   # pin -> PWL points (s, V)
    tc: float
    tstop: float
    tz: float


def _snap(t: float) -> float:
    return math.floor(t / TQ + 0.5) * TQ


def place(stim: Stim, state: dict[str, int], pins: Pins, vdd: float) -> Placed:
    """tc late enough that every judged edge starts GAP after the last set-up edge ends; breakpoints on TQ;
    the stop time SETTLE after the last judged edge, half a step off the step grid."""
    ends = [t + tf / 2 for edges in stim.setup.values() for t, _, tf in edges]
    ready = max(ends, default=0.0)
    judged = [e for edges in stim.judged.values() for e in edges]
    tc = max(ready + GAP - (off - tf / 2) for off, _, tf in judged)
    last = max(tc + off + tf / 2 for off, _, tf in judged)
    tstop = TSTEP * (math.floor((last + SETTLE) / TSTEP) + 1.5)
    waves = {}
    for pin in pins.inputs:
        if pin in stim.start:
            level = stim.start[pin]
        elif pin in state:
            level = state[pin]
        else:
            raise ConstraintCheckError(f"the bench gives {pin} no level and the side state names none")
        edges = stim.setup.get(pin, []) + [(tc + off, lv, tf) for off, lv, tf in stim.judged.get(pin, [])]
        points = [(0.0, level * vdd)]
        for t50, lv, tf in sorted(edges):
            a, b = _snap(t50 - tf / 2), _snap(t50 - tf / 2 + tf)
            if a <= points[-1][0] or b >= tstop - TSTEP / 2:
                raise ConstraintCheckError(f"edges of {pin} out of order at {t50:.4g} s")
            points += [(a, level * vdd), (b, lv * vdd)]
            level = lv
        points.append((HOLD_END, level * vdd))
        waves[pin] = points
    return Placed(waves, tc, tstop, tstop - TSTEP)


# deck

@dataclass
class Probe:
    name: str
    spot: int              # index into the cell's spots
    half: str              # relaxed | plus | minus
    state: dict
    x: float
    stim: Stim
    placed: Placed | None
    relaxed: str | None = None     # the ngspice vector of the relaxed clock-to-Q a capture is held to
    names: list[str] = field(default_factory=list)


def net(pin: str) -> str:
    return pin.lower()


def _g(x: float) -> str:
    return repr(float(x))


def judged_text(stim: Stim) -> str:
    rule = stim.judged_by
    if rule == "kept":
        return f"Q keeps {stim.kept}"
    if rule == "held":
        return f"Q holds {stim.kept} within {RAIL:.0%} of vdd"
    if rule == "reopen":
        return f"Q keeps {stim.kept} through the pulse, then captures {stim.captured}"
    if rule == "enable":
        return "captures 1 (enabling)"
    if rule == "disable":
        return "captures 0 (disabling)"
    if rule == "pulse":
        return "the pulse reaches the output"
    return f"captures {stim.captured}"


def probe_lines(p: Probe, out: str, vdd: float, about: str) -> list[str]:
    pl, s = p.placed, p.stim
    lines = [f"* {p.name}: {about}, x = {p.x:.6g} s, side state {state_name(p.state)}, {judged_text(s)}, "
             f"tc = {pl.tc:.6g} s"]
    for pin, points in pl.waves.items():
        lines.append(f"alter @v_{net(pin)}[pwl] = [ " + " ".join(f"{_g(t)} {_g(v)}" for t, v in points) + " ]")
    lines.append(f"tran {TSTEP_TEXT} {_g(pl.tstop)} 0 {TSTEP_TEXT}")
    half = HALF * vdd
    q = f"v({out})"
    tref, tz = pl.tc + s.ref, _g(pl.tz)
    start = _g(pl.tc - s.clock_tf / 2)          # the judged clock edge's ramp starts
    tq = f"let tq = {_g(tref)} + {DEGRADE!r} * {p.relaxed}"
    rule = s.judged_by
    if p.half == "relaxed":
        edge = "rise" if s.captured else "fall"
        tf = s.clock_tf if s.ref_tf is None else s.ref_tf
        lines += [f"meas tran tqr when {q}={_g(half)} {edge}=1 td={_g(tref - tf / 2)}",
                  f"let {p.relaxed} = tqr - {_g(tref)}",
                  f"meas tran qe find {q} at={tz}"]
        p.names = ["drel", "qe"]
    elif rule in ("capture", "reopen"):
        worst = "min" if s.captured else "max"
        if rule == "reopen":
            lines.append(f"meas tran qk {'min' if s.kept else 'max'} {q} from={_g(pl.tc + s.kept_from)} "
                         f"to={_g(tref)}")
        lines += [tq,
                  f"meas tran qa find {q} at=$&tq",
                  f"meas tran qx {worst} {q} from=$&tq to={tz}",
                  f"meas tran qe find {q} at={tz}"]
    elif rule in ("kept", "held"):
        worst = "min" if s.kept else "max"
        lines.append(f"meas tran qx {worst} {q} from={_g(pl.tc + s.kept_from)} to={tz}")
        if rule == "kept":
            lines.append(f"meas tran qe find {q} at={tz}")
    elif rule == "enable":
        lines += [tq,
                  f"meas tran qa find {q} at=$&tq",
                  f"meas tran qx min {q} from=$&tq to={_g(pl.tc + s.high_until)}",
                  f"meas tran qe find {q} at={tz}"]
    elif rule == "disable":
        lines.append(f"meas tran qp max {q} from={start} to={tz}")
    elif rule == "pulse":
        lines += [tq,
                  f"meas tran qr max {q} from={start} to=$&tq",
                  f"meas tran qe find {q} at={tz}"]
    else:
        raise ConstraintCheckError(f"{p.name}: no figures for the rule {rule!r}")
    if p.half != "relaxed":
        p.names = list(RULES[rule])
    echo = {n: f"$&{p.relaxed}" if n == "drel" else f"$&{n}" for n in p.names}
    lines += [f'echo "CHK {p.name} {n} = {e}"' for n, e in echo.items()]
    return lines + ["destroy all"]


# ngspice output

def read_session(text: str, rc: int | None, probes: list[Probe]) -> dict[str, dict[str, float]]:
    """The figures of every probe; a time-out, any trouble line, a non-zero exit, or a missing CHK line is an
    error."""
    return chk.read_session(text, rc, {p.name: p.names for p in probes}, ConstraintCheckError)


# verdicts

def captured_ok(fig: dict[str, float], value: int, vdd: float) -> bool:
    """Q past 50% toward `value` at CLK + DEGRADE x relaxed clock-to-Q and from then on, within 10% of its
    rail at the end."""
    half = HALF * vdd
    if value:
        return fig["qa"] > half and fig["qx"] > half and fig["qe"] > (1 - RAIL) * vdd
    return fig["qa"] < half and fig["qx"] < half and fig["qe"] < RAIL * vdd


def kept_ok(fig: dict[str, float], value: int, vdd: float) -> bool:
    """Q on the `value` side of 50% from the reference time on (qx its worst there) and within 10% of that
    rail at the end."""
    half = HALF * vdd
    if value:
        return fig["qx"] > half and fig["qe"] > (1 - RAIL) * vdd
    return fig["qx"] < half and fig["qe"] < RAIL * vdd


def held_ok(fig: dict[str, float], value: int, vdd: float) -> bool:
    """Q within 10% of vdd of the `value` rail from the reference time to the end (qx its worst there)."""
    return fig["qx"] > (1 - RAIL) * vdd if value else fig["qx"] < RAIL * vdd


def reopened_ok(fig: dict[str, float], stored: int, vdd: float) -> bool:
    """Q on the `stored` side of 50% until the reopening edge (qk its worst there), then captured_ok of the
    other value from that edge."""
    kept = fig["qk"] > HALF * vdd if stored else fig["qk"] < HALF * vdd
    return kept and captured_ok(fig, 1 - stored, vdd)


def enabled_ok(fig: dict[str, float], vdd: float) -> bool:
    """GCLK past 50% at CLK + DEGRADE x relaxed CLK-to-GCLK and from then until CLK's falling ramp starts,
    within 10% of VGND at the end."""
    half = HALF * vdd
    return fig["qa"] > half and fig["qx"] > half and fig["qe"] < RAIL * vdd


def disabled_ok(fig: dict[str, float], vdd: float) -> bool:
    """GCLK's peak from the start of CLK's rising ramp to the end below 10% of vdd: a runt pulse fails."""
    return fig["qp"] < RAIL * vdd


def pulsed_ok(fig: dict[str, float], vdd: float) -> bool:
    """GCLK past 50% by CLK + DEGRADE x relaxed CLK-to-GCLK (qr its peak until then), within 10% of VGND at
    the end."""
    return fig["qr"] > HALF * vdd and fig["qe"] < RAIL * vdd


def relaxed_ok(fig: dict[str, float], value: int, vdd: float) -> bool:
    rail = fig["qe"] > (1 - RAIL) * vdd if value else fig["qe"] < RAIL * vdd
    return rail and fig["drel"] > 0


def relaxed_passes(p: Probe, fig: dict[str, float], vdd: float) -> bool:
    """A relaxed probe is a capture (a clock gate's: a GCLK pulse that ends low) with a positive delay."""
    if p.stim.judged_by in ("enable", "pulse"):
        return relaxed_ok(fig, 0, vdd)
    return relaxed_ok(fig, p.stim.captured, vdd)


def probe_passes(p: Probe, fig: dict[str, float], vdd: float) -> bool:
    rule, s = p.stim.judged_by, p.stim
    if rule == "capture":
        return captured_ok(fig, s.captured, vdd)
    if rule == "kept":
        return kept_ok(fig, s.kept, vdd)
    if rule == "held":
        return held_ok(fig, s.kept, vdd)
    if rule == "reopen":
        return reopened_ok(fig, s.kept, vdd)
    if rule == "enable":
        return enabled_ok(fig, vdd)
    if rule == "disable":
        return disabled_ok(fig, vdd)
    if rule == "pulse":
        return pulsed_ok(fig, vdd)
    raise ConstraintCheckError(f"{p.name}: no verdict for the rule {rule!r}")


def failure(p: Probe, fig: dict[str, float]) -> str:
    rule, s = p.stim.judged_by, p.stim
    if rule == "kept":
        return f"Q did not keep {s.kept}"
    if rule == "held":
        return f"Q left {s.kept}'s rail by more than {RAIL:.0%} of vdd: {fig['qx']:.3g} V at worst"
    if rule == "reopen":
        return (f"Q did not keep {s.kept} through the pulse ({fig['qk']:.3g} V at worst) and then capture "
                f"{s.captured}")
    if rule == "enable":
        return (f"no clean GCLK pulse: {fig['qa']:.3g} V at 1.1 x relaxed, {fig['qx']:.3g} V at worst until CLK "
                f"falls, {fig['qe']:.3g} V at the end")
    if rule == "disable":
        return f"GCLK not held low: peak {fig['qp']:.3g} V"
    if rule == "pulse":
        return f"the pulse did not reach GCLK: peak {fig['qr']:.3g} V by 1.1 x relaxed, {fig['qe']:.3g} V at the end"
    return f"no capture of {s.captured}"


def verdict(spot: Spot, probes: list[Probe], got: dict, vdd: float) -> dict:
    """The row of one table from its probes' figures."""
    row = _row(spot)
    for p in probes:
        if p.half == "relaxed" and not relaxed_passes(p, got[p.name], vdd):
            fig = got[p.name]
            return row | dict(verdict="fail", plus="not judged", minus="not judged",
                              reason=f"the relaxed probe (x = {p.x * 1e12:.1f} ps) is no capture in "
                                     f"{state_name(p.state)}: the output ends at {fig['qe']:.3g} V, delay "
                                     f"{fig['drel'] * 1e12:.1f} ps")
    halves, why = {}, {}
    for half in ("plus", "minus"):
        ps = [p for p in probes if p.half == half]
        if not all(p.stim.applied for p in ps):
            halves[half] = (None, NOT_APPLIED)
            continue
        bad = [p for p in ps if not probe_passes(p, got[p.name], vdd)]
        names = [state_name(p.state) for p in bad]
        fails = "fails" + ("" if names == ["none"] else " in " + " ".join(names))
        if names == ["none"]:
            why[half] = f"fails ({failure(bad[0], got[bad[0].name])})"
        elif bad:
            why[half] = "fails in " + ", ".join(f"{n} ({failure(p, got[p.name])})" for n, p in zip(names, bad))
        if half == "plus":
            halves[half] = (not bad, fails if bad else "passes")
        else:
            halves[half] = (bool(bad), fails if bad else "passes in every side state")
    (plus, plus_text), (minus, minus_text) = halves["plus"], halves["minus"]
    if plus and minus:
        v, reason = "pass", f"value + 2 res passes in every side state, value - 2 res {why['minus']}"
    elif plus is False or minus is False:
        parts = []
        if plus is False:
            parts.append(f"value + 2 res {why['plus']}: the value is too small")
        if minus is False:
            parts.append("value - 2 res passes in every side state: the value is larger than needed")
        v, reason = "fail", "; ".join(parts)
    elif plus is None and minus is None:
        v, reason = "fail", f"neither half {NOT_APPLIED}"
    else:
        done = "value + 2 res passes" if plus else f"value - 2 res {why['minus']}"
        gone = "value - 2 res" if plus else "value + 2 res"
        v, reason = "partly checked", f"{gone} {NOT_APPLIED}; {done} (not a CI failure: the other half passed)"
    return row | dict(plus_pass=plus, minus_fail=minus, verdict=v, plus=plus_text,
                      minus=minus_text, reason=reason)


def _row(spot: Spot) -> dict:
    return dict(cell=None, pin=spot.pin, timing_type=spot.timing_type, table=spot.table, point=spot.point,
                value=spot.value, res=spot.res, plus_pass=None, minus_fail=None, verdict="fail",
                plus="not run", minus="not run", reason="")


# one cell, one library

@dataclass
class CellRun:
    cell: str
    spots: list[Spot]
    probes: list[Probe]
    folder: Path
    vdd: float
    log: Path | None = None
    unbenched: dict[int, str] = field(default_factory=dict)   # spot -> why it has no bench
    missing: list[tuple[str, str, str, str]] = field(default_factory=list)   # required_tables not in the library


def matched_subckt(netlist: Path, cell: str, pins: Pins) -> tuple[list[str], str]:
    """read_subckt of the cell, whose ports must be exactly the Liberty cell's signal pins and pg_pins."""
    ports, subckt = read_subckt(netlist, cell)
    signal = set(pins.inputs) | {pins.out}
    for port in ports:
        if port not in signal and port not in pins.supplies:
            raise ConstraintCheckError(f"{netlist}: port {port} of {cell} is neither a signal pin nor a "
                                       "pg_pin of the Liberty cell")
    missing = [p for p in list(signal) + list(pins.supplies) if p not in ports]
    if missing:
        raise ConstraintCheckError(f"{netlist}: .subckt {cell} lacks the Liberty pins {', '.join(missing)}")
    return ports, subckt


def plan_cell(lib: Library, cell: Cell, head: Header, netlist: Path, netlist_kind: str, models: Path,
              folder: Path, lib_name: str) -> CellRun:
    pins = storage_pins(cell)
    ports, subckt = matched_subckt(netlist, cell.name, pins)
    cload = load_cap(lib, cell, pins, head)
    found = spots(lib, cell, head)
    have = {(s.pin, s.related_pin, s.timing_type, s.table) for s in found}
    missing = [t for t in required_tables(pins) if t not in have]
    probes: list[Probe] = []
    relaxed_lines = []
    unbenched = {}
    for k, spot in enumerate(found):
        tag = f"{spot.pin}.{spot.timing_type}.{spot.table}"
        try:
            states = side_states(spot, pins)
            for state in states:
                bench(spot, pins, state, spot.value)
        except ConstraintCheckError as e:
            unbenched[k] = str(e)           # judge_cell reports it: no bench
            continue
        x_plus, x_minus = spot.value + 2 * spot.res, spot.value - 2 * spot.res
        x_rel = max(RELAXED_MIN, spot.value + RELAXED_OFF)
        for state in states:
            suffix = "" if len(states) == 1 else "." + state_name(state)
            rel = None
            stims = {"plus": bench(spot, pins, state, x_plus), "minus": bench(spot, pins, state, x_minus)}
            if stims["plus"].relaxed and (stims["plus"].applied or stims["minus"].applied):
                rel = f"drel_{len(relaxed_lines)}"
                relaxed_lines.append(f"let {rel} = 0")
                stim = bench(spot, pins, state, x_rel)
                probes.append(Probe(f"{tag}.relaxed{suffix}", k, "relaxed", state, x_rel, stim,
                                    place(stim, state, pins, head.vdd), rel))
            for half in ("plus", "minus"):
                stim = stims[half]
                placed = place(stim, state, pins, head.vdd) if stim.applied else None
                probes.append(Probe(f"{tag}.{half}{suffix}", k, half, state,
                                    x_plus if half == "plus" else x_minus, stim, placed, rel))
    out = net(pins.out)
    body = []
    for p in probes:
        if p.placed is None:
            continue
        s = found[p.spot]
        about = (f"{s.pin} {s.timing_type} {s.table} at index {s.index}, "
                 f"{'relaxed' if p.half == 'relaxed' else 'value ' + ('+' if p.half == 'plus' else '-') + ' 2 res'}")
        body += probe_lines(p, out, head.vdd, about)
    level = {1: head.vdd, 0: 0.0}
    fields = dict(
        cell=cell.name, corner=head.corner, library=lib_name,
        netlist=f"{netlist_kind}, {netlist}", models=models, section=head.section, temp=repr(head.temp),
        subckt=subckt,
        supplies_note=", ".join(f"{p} at {level[v]:g} V" for p, v in pins.supplies.items()),
        supplies="\n".join(f"v_pg_{net(p)} {net(p)} 0 {level[v]!r}" for p, v in pins.supplies.items()),
        sources="\n".join(f"v_{net(p)} {net(p)} 0 pwl(0 0 {HOLD_END!r} 0)" for p in pins.inputs),
        out_pin=pins.out, out=out, cload=repr(cload),
        ports=" ".join(net(p) for p in ports), relaxed="\n".join(relaxed_lines) or "* none",
        probes="\n".join(body) or "* none")
    if pins.kind == "ff":
        template = "constraint"
        fields |= dict(next_state=pins.next_state, state=pins.state, clock=pins.clock, degrade=repr(DEGRADE))
    else:
        template = "constraint_latch"
        fields |= storage_fields(pins)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(chk.render(template, fields))
    return CellRun(cell.name, found, probes, folder, head.vdd, unbenched=unbenched, missing=missing)


def storage_fields(pins: Pins) -> dict[str, str]:
    """The header lines of a latch's or clock gate's deck (templates/constraint_latch.sp)."""
    c, d, q = pins.clock, pins.data, pins.out
    if pins.kind == "latch":
        return dict(
            storage=f"latch ({pins.state}) data_in {d}, enable !{c}: transparent while {c} is low",
            sides=f"none for setup and hold; the stored {pins.state} of a pulse of {c}",
            load_arc=f"{c}->{q} {LOAD_ARC['latch']}",
            rules="\n".join([
                f"* setup_rising: the D-to-Q delay ({d} at 50% to {q} at 50%) of a relaxed probe ({d} moving long",
                f"* before {c} rises) is the one a capture is held to (x {DEGRADE!r}); hold_rising: {q} within",
                f"* {RAIL:.0%} of vdd of its rail from the start of {c}'s rising ramp; min_pulse_width: {c}-to-{q}",
                f"* ({c} falling 50% to {q} 50%) held to a wide pulse's; the high pulse keeps {q} on its side of",
                f"* 50% until {c} falls again, {d} moving at the pulse's middle, then {q} takes {d} with {c}-to-{q}",
                "* from that edge held to a wide pulse's",
                "* figures: drel (s) and qe (V) of a relaxed probe; qa at the reference edge + 1.1 drel, qx the",
                "* worst from then to the end, qe at the end (V) of a capture; qk the worst before the reopening",
                "* edge of a high pulse; qx the worst from the closing ramp's start of a hold"]))
    return dict(
        storage=f"statetable latch {pins.state} of {d}, transparent while {c} is low; {q} = {c} and {pins.state}",
        sides=f"none for setup and hold; the stored {pins.state} of a low pulse of {c}; {d} high for a high pulse",
        load_arc=f"{c}->{q} {LOAD_ARC['clock_gate']}",
        rules="\n".join([
            f"* by the value {c}'s judged rising edge captures: 1 enables ({q} rises within {DEGRADE!r} x the",
            f"* relaxed {c}-to-{q}, stays above 50% until {c}'s falling ramp starts, {CG_HIGH * 1e9:g} ns after its",
            f"* rising ramp ends, and ends within {RAIL:.0%} of VGND); 0 disables ({c} stays high, {q}'s peak",
            f"* below {RAIL:.0%} of vdd from the start of {c}'s rising ramp); the high pulse, {d} high, must take",
            f"* {q} past 50% by {DEGRADE!r} x the relaxed {c}-to-{q} and leave it within {RAIL:.0%} of VGND",
            "* figures: drel (s) and qe (V) of a relaxed probe; qa at the edge + 1.1 drel, qx the lowest from",
            f"* then until {c} falls, qe at the end (V) of an enabling probe; qp the peak of a disabling one; qr",
            "* the peak until the edge + 1.1 drel of a high pulse"]))


def judge_cell(run: CellRun, rc: int | None, text: str) -> list[dict]:
    runnable = [p for p in run.probes if p.placed is not None]
    try:
        got = read_session(text, rc, runnable)
        failure = None
    except ConstraintCheckError as e:
        got, failure = None, f"ngspice session failed: {e} (see {run.log or run.folder})"
    rows = []
    for k, spot in enumerate(run.spots):
        probes = [p for p in run.probes if p.spot == k]
        if not probes:
            why = run.unbenched.get(k)
            row = _row(spot) | dict(reason=f"no bench for {spot.timing_type} {spot.table} of pin {spot.pin}"
                                           + (f": {why}" if why else ""))
        elif failure:
            row = _row(spot) | dict(reason=failure)
        else:
            row = verdict(spot, probes, got, run.vdd)
        rows.append(row | dict(cell=run.cell))
    return rows + absent_rows(run.cell, run.missing)


def absent_rows(cell: str, missing) -> list[dict]:
    return [dict(cell=cell, pin=pin, timing_type=tt, table=kind, point=(), value=math.nan, res=math.nan,
                 plus_pass=None, minus_fail=None, verdict="absent", plus="not run", minus="not run",
                 reason=f"missing: the library has no {tt} {kind} of pin {pin} related to {related} (not judged; "
                        "a sample library holds some tables only)")
            for pin, related, tt, kind in missing]


def check_library(lib_path, out_dir, root=".") -> list[dict]:
    """One row a constraint table of every cell of the library at `lib_path`; decks and logs go to
    out_dir/CELL/. Bad input, a missing netlist, kit or ngspice is ConstraintCheckError."""
    lib_path = Path(lib_path)
    if not lib_path.is_file():
        raise ConstraintCheckError(f"library {lib_path} is not there")
    try:
        lib = Library(parse_file(lib_path))
        head = read_header(lib, lib_path)
        cells = lib.cells()
        found = {c.name: spots(lib, c, head) for c in cells}
    except LibertyError as e:
        raise ConstraintCheckError(f"{lib_path}: {e}") from None
    # a latch or clock gate with no table at all is listed absent table by table, with no session to run
    bare = [c for c in cells if not found[c.name] and (c.group.groups("latch") or c.group.groups("statetable"))]
    cells = [c for c in cells if found[c.name]]
    if not cells and not bare:
        raise ConstraintCheckError(f"{lib_path} holds no rise_constraint or fall_constraint table: nothing to check")
    absent = []
    for c in bare:
        absent += absent_rows(c.name, required_tables(storage_pins(c)))
    kind, path_of = comment_netlist(lib, lib_path, root)
    if not cells:
        return absent
    models = models_of(head)
    if shutil.which("ngspice") is None:
        raise ConstraintCheckError("ngspice is not on PATH: the check cannot run")
    try:
        runs = [plan_cell(lib, c, head, path_of(c.name), kind, models, Path(out_dir) / c.name, lib_path.name)
                for c in cells]
    except LibertyError as e:
        raise ConstraintCheckError(f"{lib_path}: {e}") from None
    results = chk.run_decks([run.folder for run in runs], TIMEOUT_S)
    rows = []
    for run, (rc, text) in zip(runs, results):
        run.log = run.folder / "ngspice.log"
        rows += judge_cell(run, rc, text)
    return rows + absent


# report

def _ps(x: float) -> str:
    return f"{x * 1e12:.2f}" if math.isfinite(x) else "none"


def markdown(lib_path, out_dir, rows: list[dict]) -> str:
    lines = [f"## Constraint check of {lib_path} (run {out_dir})", "",
             "| cell | pin | timing_type | table | point (ps) | value (ps) | res (ps) | value + 2 res | "
             "value - 2 res | verdict | reason |",
             "| --- | --- | --- | --- | --- | ---: | ---: | --- | --- | --- | --- |"]
    for r in rows:
        point = ", ".join(_ps(p) for p in r["point"])
        lines.append(f"| {r['cell']} | {r['pin']} | {r['timing_type']} | {r['table']} | ({point}) | "
                     f"{_ps(r['value'])} | {_ps(r['res'])} | {r['plus']} | {r['minus']} | {r['verdict']} | "
                     f"{r['reason']} |")
    count = {v: sum(r["verdict"] == v for r in rows) for v in ("pass", "partly checked", "fail", "absent")}
    lines += ["", f"{len(rows)} tables: {count['pass']} pass, {count['partly checked']} partly checked "
                  "(one half could not be applied and the other passed: not a CI failure), "
                  f"{count['fail']} fail, {count['absent']} absent from the library (not judged)."]
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m cusp.check.constraint",
                                 description="check the constraint tables of libraries written by cusp char")
    ap.add_argument("libs", nargs="+", help="Liberty files")
    ap.add_argument("-o", "--output", required=True, help="output folder (decks and ngspice logs)")
    ap.add_argument("--root", default=".", help="project root that lib/netlists is under (default: .)")
    args = ap.parse_args(argv)
    bad = False
    used = set()
    for k, lib in enumerate(args.libs):
        path = Path(lib)
        sub = f"{path.parent.name}_{path.stem}".lstrip("_")
        if sub in used:
            sub = f"{sub}_{k}"
        used.add(sub)
        out = Path(args.output) / sub
        try:
            rows = check_library(path, out, args.root)
        except ConstraintCheckError as e:
            print(f"## Constraint check of {path}\n\nerror: {e}\n")
            bad = True
            continue
        print(markdown(path, out, rows) + "\n")
        bad |= any(r["verdict"] == "fail" for r in rows)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
