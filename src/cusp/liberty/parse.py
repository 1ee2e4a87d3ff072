"""Liberty text -> Group tree, with the lark LALR grammar in liberty.lark.

lark's LALR parser, fed by lex.OneStepLexer, builds the tree while parsing: each rule's
reduction calls the function _REDUCE gives it, on the rule's children as parsed (every
token kept), so no parse tree is kept. Errors are LibertySyntaxError with
`file:line:col: what was expected`.
"""

from __future__ import annotations

import gc
from functools import lru_cache
from pathlib import Path

from lark import Lark, UnexpectedCharacters, UnexpectedInput, UnexpectedToken
from lark.common import ParserConf
from lark.grammar import NonTerminal, Rule
from lark.lexer import LexerThread
from lark.parsers.lalr_parser import LALR_Parser

from .errors import LibertySyntaxError
from .lex import OneStepLexer
from .model import Attr, Complex, Group, Value

_GRAMMAR = Path(__file__).with_name("liberty.lark")

_NAMES = {"LPAR": "'('", "RPAR": "')'", "LBRACE": "'{'", "RBRACE": "'}'", "COLON": "':'",
          "SEMICOLON": "';'", "COMMA": "','", "BARE": "a name or number", "STRING": "a quoted string",
          "OP": "an operator", "$END": "end of file"}


def _expr(c):
    # tokens joined as written: a space where the source had any whitespace
    parts = [c[0].value]
    prev = c[0]
    for tok in c[1]:
        if tok.start_pos != prev.end_pos:
            parts.append(" ")
        parts.append(tok.value)
        prev = tok
    return Value("".join(parts), False)


def _append(c):
    c[0].append(c[-1])
    return c[0]


def _append_two(c):
    c[0] += c[1:]
    return c[0]


# (rule, its expansion) -> what the reduction makes; lark's repetition rules
# (__NAME_star_N) are written __NAME_star
_REDUCE = {
    ("start", ("group",)): lambda c: c[0],
    ("group", ("BARE", "LPAR", "args", "RPAR", "LBRACE", "__group_star", "RBRACE")):
        lambda c: Group(c[0].value, c[2], c[5], c[0].line),
    ("group", ("BARE", "LPAR", "args", "RPAR", "LBRACE", "RBRACE")):
        lambda c: Group(c[0].value, c[2], [], c[0].line),
    ("group", ("BARE", "LPAR", "RPAR", "LBRACE", "__group_star", "RBRACE")):
        lambda c: Group(c[0].value, [], c[4], c[0].line),
    ("group", ("BARE", "LPAR", "RPAR", "LBRACE", "RBRACE")):
        lambda c: Group(c[0].value, [], [], c[0].line),
    ("_item", ("group",)): lambda c: c[0],
    ("_item", ("simple",)): lambda c: c[0],
    ("_item", ("complex",)): lambda c: c[0],
    ("simple", ("BARE", "COLON", "value", "SEMICOLON")): lambda c: Attr(c[0].value, c[2], c[0].line),
    ("complex", ("BARE", "LPAR", "args", "RPAR", "SEMICOLON")): lambda c: Complex(c[0].value, c[2], c[0].line),
    ("complex", ("BARE", "LPAR", "RPAR", "SEMICOLON")): lambda c: Complex(c[0].value, [], c[0].line),
    ("args", ("value", "__args_star")): lambda c: [c[0]] + c[1],
    ("args", ("value",)): lambda c: [c[0]],
    ("value", ("STRING",)): lambda c: Value(c[0].value[1:-1], True),
    ("value", ("expr",)): lambda c: c[0],
    ("expr", ("BARE", "__expr_star")): _expr,
    ("expr", ("BARE",)): lambda c: Value(c[0].value, False),
    ("__group_star", ("_item",)): lambda c: [c[0]],
    ("__group_star", ("__group_star", "_item")): _append,
    ("__args_star", ("COMMA", "value")): lambda c: [c[1]],
    ("__args_star", ("__args_star", "COMMA", "value")): _append,
    ("__expr_star", ("OP", "BARE")): lambda c: [c[0], c[1]],
    ("__expr_star", ("__expr_star", "OP", "BARE")): _append_two,
}


def _short(name: str) -> str:
    return name[:name.index("_star_") + 5] if name.startswith("__") and "_star_" in name else name


@lru_cache(maxsize=1)
def _parser():
    return _build(_GRAMMAR.read_text())


def _build(grammar_text: str):
    """lark's LALR parser of the grammar, with _REDUCE's functions, and its lexer."""
    grammar = Lark(grammar_text, parser="lalr", lexer=OneStepLexer)
    # origins named by plain str: the parser's goto look-up then compares no lark Token
    rules = [Rule(NonTerminal(str(r.origin.name)), r.expansion, r.order, r.alias, r.options)
             for r in grammar.rules]
    callbacks = {}
    for rule in rules:
        key = (_short(rule.origin.name), tuple(_short(s.name) for s in rule.expansion))
        if key not in _REDUCE:
            raise RuntimeError(f"liberty.lark has a rule parse.py does not build: {key}")
        callbacks[rule] = _REDUCE[key]
    conf = ParserConf(rules, callbacks, ["start"])
    conf.parser_type = "lalr"
    return LALR_Parser(conf), OneStepLexer(grammar.lexer_conf)


def parse_text(text: str, filename: str = "<text>") -> Group:
    """Parse Liberty text holding one top-level group; returns that group."""
    parser, lexer = _parser()
    collecting = gc.isenabled()
    gc.disable()    # the tree holds no cycles; collections while it grows only cost time
    try:
        return parser.parse(LexerThread.from_text(lexer, text), "start")
    except UnexpectedInput as e:
        raise _syntax_error(e, text, filename) from None
    finally:
        if collecting:
            gc.enable()


def parse_file(path) -> Group:
    """Parse a UTF-8 (or ASCII) Liberty file; errors name the file as given."""
    path = Path(path)
    data = path.read_bytes()
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as e:
        before = data[:e.start].decode("utf-8")
        line, col = _line_col(before, len(before))
        raise LibertySyntaxError(str(path), line, col,
                                 f"byte 0x{data[e.start]:02x} is not UTF-8 text") from None
    return parse_text(text, str(path))


# ----------------------------------------------------------------- errors

def _line_col(text: str, pos: int) -> tuple[int, int]:
    line = text.count("\n", 0, pos) + 1
    return line, pos - (text.rfind("\n", 0, pos) + 1) + 1


def _expected(names) -> str:
    shown = sorted(_NAMES.get(n, n) for n in names)
    return shown[0] if len(shown) == 1 else "one of " + ", ".join(shown)


def _syntax_error(e: UnexpectedInput, text: str, filename: str) -> LibertySyntaxError:
    if isinstance(e, UnexpectedCharacters):
        pos = e.pos_in_stream
        line, col = _line_col(text, pos)
        ch = text[pos] if pos < len(text) else ""
        if ch == '"':
            return LibertySyntaxError(filename, line, col,
                                      "unterminated string (a closing '\"' is expected before the end of the line)")
        return LibertySyntaxError(filename, line, col,
                                  f"unexpected character {ch!r}, expected {_expected(e.allowed or [])}")
    if isinstance(e, UnexpectedToken):
        tok = e.token
        if tok.type == "$END":
            opened = _innermost_open_group(e)
            if opened is not None:
                name, args = opened
                return LibertySyntaxError(filename, name.line, name.column,
                                          f"group {name} ({args}) opened here is not closed: "
                                          "expected '}' before end of file")
            line, col = _line_col(text, len(text))
            return LibertySyntaxError(filename, line, col,
                                      f"unexpected end of file, expected {_expected(e.expected)}")
        expected = set(e.expected)
        if "SEMICOLON" in expected and "RPAR" in expected:
            # LALR shares one state for a value after ':' and one inside '(...)';
            # the nearest ':' or '(' on the stack tells which one this is.
            inside = _value_context(e)
            if inside == "COLON":
                expected -= {"RPAR", "COMMA"}
            elif inside == "LPAR":
                expected.discard("SEMICOLON")
        if "SEMICOLON" in expected:
            end = _previous_token_end(text, tok.start_pos)
            if _line_col(text, end)[0] < tok.line:
                line, col = _line_col(text, end)
                return LibertySyntaxError(filename, line, col, "expected ';' at the end of the line")
        shown = f"string {tok.value}" if tok.type == "STRING" else repr(str(tok.value))
        return LibertySyntaxError(filename, tok.line, tok.column,
                                  f"unexpected {shown}, expected {_expected(expected)}")
    line, col = getattr(e, "line", 0), getattr(e, "column", 0)
    return LibertySyntaxError(filename, line, col, str(e).splitlines()[0])


def _value_stack(e: UnexpectedToken) -> list:
    try:
        return e.interactive_parser.parser_state.value_stack
    except AttributeError:
        return []


def _value_context(e: UnexpectedToken) -> str | None:
    """'COLON' when the parser stands in a simple attribute's value, 'LPAR' inside
    a complex attribute's or group's arguments, None when the stack does not say."""
    for item in reversed(_value_stack(e)):
        kind = getattr(item, "type", None)
        if kind in ("COLON", "LPAR"):
            return kind
    return None


def _innermost_open_group(e: UnexpectedToken):
    """(name token, argument text) of the innermost group whose '{' has no '}' yet."""
    stack = _value_stack(e)
    for i in range(len(stack) - 1, -1, -1):
        if getattr(stack[i], "type", None) == "LBRACE":
            for j in range(i - 1, 0, -1):
                if getattr(stack[j], "type", None) == "LPAR":
                    args = stack[j + 1] if j + 1 < i and isinstance(stack[j + 1], list) else []
                    return stack[j - 1], ", ".join(a.source() for a in args)
            return None
    return None


def _previous_token_end(text: str, pos: int) -> int:
    """Position just after the last token before `pos` (skips blanks, comments, continuations)."""
    i = pos
    while i > 0:
        c = text[i - 1]
        if c in " \t\r\n\f":
            i -= 1
        elif c == "\\" and text[i:i + 1] in ("\n", "\r", " ", "\t"):
            i -= 1
        elif c == "/" and i >= 2 and text[i - 2] == "*":
            start = text.rfind("/*", 0, i - 2)
            i = start if start >= 0 else i
            if start < 0:
                break
        else:
            line_start = text.rfind("\n", 0, i) + 1
            cut = _line_comment_start(text[line_start:i])
            if cut is None:
                break
            i = line_start + cut
    return i


def _line_comment_start(line: str) -> int | None:
    """Index of a `//` outside quotes in `line`, or None."""
    quoted = False
    k = 0
    while k < len(line) - 1:
        c = line[k]
        if c == "\\" and quoted:
            k += 2
            continue
        if c == '"':
            quoted = not quoted
        elif not quoted and line.startswith("//", k):
            return k
        k += 1
    return None
