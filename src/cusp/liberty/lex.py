"""A lexer for lark's LALR parser that takes one regex match a token: the blanks, comments
and continuations before the token, and the token.

It reads its terminals from the grammar and gives the tokens and errors of lark 1.3.1's
contextual lexer: in each parser state the terminals that state accepts, tried in lark's
order (priority, widest match, pattern length, name), where an ignored terminal is skipped
only when no terminal ahead of it in that order matches there. A token's line and column
are those of lark's line counter.
"""

from __future__ import annotations

from lark.exceptions import LexError, UnexpectedCharacters, UnexpectedToken
from lark.lexer import Lexer, Token, _create_unless


class _Token(Token):
    """A lark Token whose end line and column are worked out when asked."""

    __slots__ = ()

    @property
    def end_line(self):
        return self.line + self.value.count("\n")

    @property
    def end_column(self):
        cut = self.value.rfind("\n")
        return self.column + len(self.value) if cut < 0 else len(self.value) - cut


def _rank(t):
    return (-t.priority, -t.pattern.max_width, -len(t.pattern.value), t.name)


class _Scanner:
    """The terminals of one parser state: `step` matches skips and a token, `skip` the skips."""

    def __init__(self, terminals, ignore, re_module, flags):
        ranked = sorted(terminals, key=_rank)
        tokens = [t for t in ranked if t.name not in ignore]
        skips = []
        for i, t in enumerate(ranked):
            if t.name in ignore:
                ahead = [u.pattern.to_regexp() for u in ranked[:i] if u.name not in ignore]
                own = "(?:%s)" % t.pattern.to_regexp()
                skips.append("(?=%s)(?!%s)%s" % (own, "|".join(ahead), own) if ahead else own)
        skip = "(?:%s)*+" % "|".join(skips) if skips else ""
        alts = "|".join("(?P<%s>%s)" % (t.name, t.pattern.to_regexp()) for t in tokens)
        self.skip = re_module.compile(skip, flags).match
        step = re_module.compile("%s(?:%s)" % (skip, alts) if tokens else skip + "(?!)", flags)
        self.step = step.match
        self.names = [None] * (step.groups + 1)
        for name, i in step.groupindex.items():
            self.names[i] = name
        self.allowed = {t.name for t in tokens} or {"<END-OF-FILE>"}


class OneStepLexer(Lexer):
    """lexer= for lark.Lark with parser='lalr'."""

    __future_interface__ = 2

    def __init__(self, conf):
        if conf.postlex is not None or conf.callbacks or conf.use_bytes:
            raise LexError("OneStepLexer takes no postlex, lexer callbacks or bytes")
        kept, unless = _create_unless(list(conf.terminals), conf.g_regex_flags, conf.re_module, False)
        if unless or len(kept) != len(conf.terminals):
            raise LexError("OneStepLexer cannot retype a string terminal matched by a pattern: "
                           + ", ".join(sorted(unless)))
        self.conf = conf
        self.ignore = frozenset(conf.ignore)
        self.root = _Scanner(conf.terminals, self.ignore, conf.re_module, conf.g_regex_flags)
        self._table = None
        self._scanners = {}

    def _scanners_for(self, states):
        if self._table is not states:
            by_name = self.conf.terminals_by_name
            shared = {}
            scanners = {}
            for state, actions in states.items():
                key = frozenset(n for n in actions if n in by_name)
                if key not in shared:
                    terms = [by_name[n] for n in key | self.ignore]
                    shared[key] = _Scanner(terms, self.ignore, self.conf.re_module, self.conf.g_regex_flags)
                scanners[state] = shared[key]
            self._table, self._scanners = states, scanners
        return self._scanners

    def lex(self, lexer_state, parser_state):
        scanners = self._scanners_for(parser_state.parse_conf.states)
        stack = parser_state.state_stack
        text = lexer_state.text.text
        end = lexer_state.text.end
        counter = lexer_state.line_ctr
        pos = last = counter.char_pos
        line, line_start = counter.line, counter.line_start_pos
        count, rfind, new = text.count, text.rfind, str.__new__
        t = lexer_state.last_token
        while True:
            scan = scanners[stack[-1]]
            m = scan.step(text, pos, end)
            if m is None:
                break
            i = m.lastindex
            start, pos = m.span(i)
            n = count("\n", last, start)
            if n:
                line += n
                line_start = rfind("\n", last, start) + 1
            last = start
            value = text[start:pos]
            t = new(_Token, value)
            t.type = scan.names[i]
            t.value = value
            t.start_pos = start
            t.end_pos = pos
            t.line = line
            t.column = start - line_start + 1
            yield t
        at = scan.skip(text, pos, end).end()
        n = count("\n", last, at)
        if n:
            line += n
            line_start = rfind("\n", last, at) + 1
        counter.char_pos, counter.line, counter.line_start_pos = at, line, line_start
        counter.column = at - line_start + 1
        lexer_state.last_token = t
        if at >= end:
            return
        history = [t] if t is not None else None
        m = self.root.step(text, at, end)
        if m is not None:
            i = m.lastindex
            start, stop = m.span(i)
            found = Token(self.root.names[i], text[start:stop], start, line, start - line_start + 1)
            found.end_pos = stop
            raise UnexpectedToken(found, set(scan.allowed), state=parser_state, token_history=history,
                                  terminals_by_name=self.conf.terminals_by_name)
        raise UnexpectedCharacters(text, at, line, counter.column, allowed=set(scan.allowed),
                                   token_history=history, state=parser_state,
                                   terminals_by_name=self.conf.terminals_by_name)
