"""compare: numbers as exact decimals, every difference counted and placed, in file order."""
from pathlib import Path

from cusp.liberty.compare import compare
from cusp.liberty.parse import parse_file, parse_text
from cusp.liberty.write import write_text

SMALL = Path(__file__).parent / "cases" / "liberty" / "small.lib"


def _lib(body: str):
    return parse_text('library ("t") {\n' + body + "\n}\n")


def test_round_trip_of_the_small_case_is_equal_and_counts_everything():
    a = parse_file(SMALL)
    c = compare(a, parse_text(write_text(a)))
    assert c.equal and c.total == 0 and c.differences == []
    assert c.groups > 5 and c.attributes > 20 and c.numbers > 20


def test_same_decimal_in_other_spellings_is_equal():
    a = _lib('x : 0.10;\nvalues("1e-3, 2.50");\ny : "+1.0";')
    b = _lib('x : 0.1;\nvalues("0.001, 2.5");\ny : "1";')
    c = compare(a, b)
    assert c.equal, c.differences
    assert c.numbers == 4


def test_a_digit_past_ten_figures_is_a_difference():
    c = compare(_lib("x : 0.1000000001;"), _lib("x : 0.1;"))
    assert c.total == 1
    assert c.differences == ["library(t) / x: value, number 1: 0.1000000001 against 0.1"]


def test_one_table_value_is_found_and_placed():
    a = parse_file(SMALL)
    text = write_text(a)
    cell = text.index("cell_rise")
    row = text.index("values(", cell)
    first = text.index('"', row) + 1
    end = text.index(",", first)
    b = parse_text(text[:first] + "9" + text[first:end] + text[end:])
    c = compare(a, b)
    assert c.total == 1
    assert "cell_rise(" in c.differences[0] and "values" in c.differences[0] and "number 1" in c.differences[0]


def test_quoted_and_bare_differ_and_text_differs():
    c = compare(_lib('x : "1.5";\nf : "A&B";'), _lib('x : 1.5;\nf : "A|B";'))
    assert c.total == 2
    assert "quoted and bare" in c.differences[0]
    assert '"A&B" against "A|B"' in c.differences[1]


def test_number_list_against_text_differs_both_orders():
    for x, y in (('"1, 2"', '"1, two"'), ('"1, two"', '"1, 2"')):
        c = compare(_lib(f"i({x});"), _lib(f"i({y});"))
        assert c.total == 1, (x, y)


def test_dropped_attribute_and_reordered_groups_are_differences():
    a = _lib('g ("p") { a : 1; b : 2; }\ng ("q") { a : 1; }')
    dropped = _lib('g ("p") { a : 1; }\ng ("q") { a : 1; }')
    c = compare(a, dropped)
    assert c.total == 1 and "1 more items in the first tree, from attribute b" in c.differences[0]
    c = compare(dropped, a)
    assert c.total == 1 and "second tree" in c.differences[0]
    swapped = _lib('g ("q") { a : 1; }\ng ("p") { a : 1; b : 2; }')
    c = compare(a, swapped)
    assert not c.equal
    assert c.differences[0].startswith("library(t) / g(p)")


def test_repeated_items_are_numbered_in_the_path():
    a = _lib("timing () { v : 1; }\ntiming () { v : 2; }")
    b = _lib("timing () { v : 1; }\ntiming () { v : 3; }")
    c = compare(a, b)
    assert c.differences == ["library(t) / timing()[2] / v: value, number 1: 2 against 3"]


def test_limit_keeps_the_count():
    a = _lib("\n".join(f"x{i} : {i};" for i in range(30)))
    b = _lib("\n".join(f"x{i} : {i + 1};" for i in range(30)))
    c = compare(a, b, limit=5)
    assert c.total == 30 and len(c.differences) == 5 and not c.equal


def test_command_exit_status(tmp_path, capsys):
    from cusp.liberty.compare import main
    a = tmp_path / "a.lib"
    b = tmp_path / "b.lib"
    a.write_text('library ("t") {\nx : 1.50;\n}\n')
    b.write_text('library ("t") {\nx : 1.5;\n}\n')
    assert main([str(a), str(b)]) == 0
    assert capsys.readouterr().out.strip().endswith("equal; 1 groups, 1 attributes, 1 numbers compared")
    b.write_text('library ("t") {\nx : 1.6;\n}\n')
    assert main([str(b), str(a)]) == 1
    assert "1.6 against 1.50" in capsys.readouterr().out
    assert main([str(a), str(tmp_path / "absent.lib")]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "absent.lib" in err[0]
    b.write_text('library ("t") {\nx : 1.6\n}\n')
    assert main([str(a), str(b)]) == 2
    assert "b.lib:2:" in capsys.readouterr().err
