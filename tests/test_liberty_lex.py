"""The one-step lexer: tokens at each edge, the lines the tree records, error positions, and
the same tokens as lark's contextual lexer."""

from pathlib import Path

import pytest
from lark import Lark, Token
from lark.exceptions import LexError

from cusp.liberty import parse
from cusp.liberty.errors import LibertySyntaxError
from cusp.liberty.lex import OneStepLexer
from cusp.liberty.parse import parse_file, parse_text

CASES = Path(__file__).parent / "cases" / "liberty"
GRAMMAR = (Path(parse.__file__).with_name("liberty.lark")).read_text()


def test_edge_tokens_give_the_values_and_lines():
    lib = parse_file(CASES / "lex_edges.lib")
    assert (lib.kind, lib.name, lib.line) == ("library", "edges", 3)
    got = [(i.line, i.name, i.value.source() if hasattr(i, "value") else [a.source() for a in i.args])
           for i in lib.attrs() + [lib.complex("define"), lib.complex("values")]]
    assert got == [
        (4, "comment", '"a \\"quoted\\" word, a backslash \\\\ and a break \\\ninside"'),
        (6, "empty", '""'),
        (7, "spaced", "a * b + -1"),
        (8, "tight", "a*b+-1"),
        (9, "signed", "-0.5"),
        (10, "plus", "+1e-3"),
        (11, "dashed", "a-b"),
        (12, "define", ["x", "y", "z"]),
        (13, "values", ['"1, 2"', '"3, 4"']),
    ]
    assert lib.get("comment").as_str() == 'a "quoted" word, a backslash \\ and a break inside'
    assert (lib.get("signed").as_float(), lib.get("plus").as_float()) == (-0.5, 1e-3)
    cells = lib.groups("cell")
    assert [(c.line, c.name, [(a.line, a.name) for a in c.attrs()]) for c in cells] == [
        (15, "c", [(15, "area")]), (16, None, [])]


@pytest.mark.parametrize("tail", ["/* end */", "// end", "// end\n", "/* end\n*/\n", "\\\n"])
def test_comment_or_continuation_at_end_of_file(tail):
    lib = parse_text("library (x) {\n  area : 1 ;\n}\n" + tail, "x.lib")
    assert [(a.line, a.name, a.value.text) for a in lib.attrs()] == [(2, "area", "1")]


def test_token_at_start_and_end_of_text():
    lib = parse_text('library(x){a:"b";}', "x.lib")
    assert (lib.line, lib.get("a").source()) == (1, '"b"')


def test_crlf_lines():
    lib = parse_text("library (x) {\r\n  a : 1 ;\r\n\r\n  b : 2 ;\r\n}\r\n", "x.lib")
    assert [(a.line, a.name) for a in lib.attrs()] == [(2, "a"), (4, "b")]


def test_sign_after_an_operator_and_at_a_value_start():
    lib = parse_text("library (x) {\n  f : a +5 ;\n  g : +5 ;\n  h : a ++5 ;\n  i : a - -b ;\n}\n")
    assert [a.value.text for a in lib.attrs()] == ["a +5", "+5", "a ++5", "a - -b"]


# the messages the reader committed at 4cfce12 (the lark contextual lexer) gives for each text
ERRORS = [
    ('library (x) {\n  comment : "a \\\nb ;\n}\n',
     "x.lib:2:13: unterminated string (a closing '\"' is expected before the end of the line)"),
    ('library (x) {\n  comment : "a \\"b\\" \\\nc" ;\n  area 1 ;\n}\n',
     "x.lib:4:8: unexpected '1', expected one of '(', ':'"),
    ("library (x) {\n  /* one\n  two */ area : 1 2 ;\n}\n",
     "x.lib:3:19: unexpected '2', expected one of ';', an operator"),
    ("library (x) {\n  area : \\\n    1 2 ;\n}\n",
     "x.lib:3:7: unexpected '2', expected one of ';', an operator"),
    ("library (x) {\n  area : \x0b1 ;\n}\n",
     "x.lib:2:10: unexpected character '\\x0b', expected one of a name or number, a quoted string"),
    ("library (x) {\n  cell (a) { : }\n}\n",
     "x.lib:2:14: unexpected ':', expected one of '}', a name or number"),
    ("library (x) {\n  cell (a) {\n  }\n/* end */",
     "x.lib:1:1: group library (x) opened here is not closed: expected '}' before end of file"),
    ("library (x) {\n  area : 1 ;\n}\n/* unclosed",
     "x.lib:4:1: unexpected '/', expected one of '}', a name or number"),
    ("library (x) {\r\n  area : 1 ;\r\n  area : 2 3 ;\r\n}\r\n",
     "x.lib:3:12: unexpected '3', expected one of ';', an operator"),
    ("library (x) {\n  f : a // c\n}\n", "x.lib:2:8: expected ';' at the end of the line"),
    ("library (x) {\n  f : a /* c */\n}\n", "x.lib:2:8: expected ';' at the end of the line"),
    ("library (x) {\n  f : a + ;\n}\n", "x.lib:2:11: unexpected ';', expected a name or number"),
    ("library (x) {\n  f : a + + b ;\n}\n", "x.lib:2:11: unexpected '+', expected a name or number"),
    ("library (x) {\n  f (a, , b) ;\n}\n",
     "x.lib:2:9: unexpected ',', expected one of a name or number, a quoted string"),
    ('library (x) {\n  f : "a" "b" ;\n}\n', "x.lib:2:11: unexpected string \"b\", expected ';'"),
    ("", "x.lib:1:1: unexpected end of file, expected a name or number"),
    ("  /* only a comment */\n", "x.lib:2:1: unexpected end of file, expected a name or number"),
    ("library (x) {\n  f : a ;\n}\nlibrary (y) { }\n", "x.lib:4:1: unexpected 'library', expected end of file"),
]


@pytest.mark.parametrize("text, message", ERRORS)
def test_error_positions(text, message):
    with pytest.raises(LibertySyntaxError) as e:
        parse_text(text, "x.lib")
    assert str(e.value) == message


def _tokens(tree):
    return [(t.type, t.value, t.start_pos, t.end_pos, t.line, t.column, t.end_line, t.end_column)
            for t in tree.scan_values(lambda v: isinstance(v, Token))]


def _both(grammar, text):
    lark_own = Lark(grammar, parser="lalr", lexer="contextual", keep_all_tokens=True)
    one_step = Lark(grammar, parser="lalr", lexer=OneStepLexer, keep_all_tokens=True)
    return lark_own.parse(text), one_step.parse(text)


@pytest.mark.parametrize("name", ["lex_edges.lib", "small.lib"])
def test_same_tokens_as_lark_contextual_lexer(name):
    a, b = _both(GRAMMAR, (CASES / name).read_text())
    assert a == b
    assert _tokens(a) == _tokens(b)
    assert len(_tokens(a)) > 50


def test_ignored_terminal_is_not_skipped_where_a_token_ahead_of_it_matches():
    # WORD's longer pattern puts it ahead of COMMENT in lark's order, so '#b' is a WORD
    grammar = ('start: WORD+\nWORD: /[a-z#][a-z#]*|[A-Z]+/\nCOMMENT: /#[^\\n]*/\n'
               '%ignore COMMENT\n%ignore " "\n%ignore "\\n"\n')
    a, b = _both(grammar, "a #b c\n#d\n")
    assert [t[1] for t in _tokens(b)] == ["a", "#b", "c", "#d"]
    assert _tokens(a) == _tokens(b)


def test_grammar_needing_lark_retyping_is_refused():
    # "if" is also a NAME: lark retypes such a match, which the one-step lexer does not do
    with pytest.raises(LexError, match="retype"):
        Lark('start: "if" NAME\nNAME: /[a-z]+/\n%ignore " "\n', parser="lalr", lexer=OneStepLexer)


def test_rule_the_reader_does_not_build_is_refused():
    with pytest.raises(RuntimeError, match="does not build"):
        parse._build(GRAMMAR.replace("_item: group | simple | complex",
                                     "_item: group | simple | complex | BARE \";\""))
