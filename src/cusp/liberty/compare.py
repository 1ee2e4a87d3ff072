"""Two Liberty trees compared item by item, in file order: group kinds and arguments, attribute names and
values, every number as an exact decimal ("0.10" equals "0.1", "1e-3" equals "0.001"; 0.1000000001 does not
equal 0.1). A value that is not a number list is compared as text; a quoted value never equals a bare one.
Comments are not in the tree, so they are not compared."""
from __future__ import annotations

import re
from collections import Counter
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation

from .model import Attr, Complex, Group, Value

_NUMBER = r"\s*[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?\s*"
_NUMBER_LIST = re.compile(rf"{_NUMBER}(?:,{_NUMBER})*")


@dataclass
class Comparison:
    groups: int = 0
    attributes: int = 0
    numbers: int = 0
    total: int = 0
    differences: list[str] = field(default_factory=list)

    @property
    def equal(self) -> bool:
        return self.total == 0


def compare(a: Group, b: Group, limit: int = 20) -> Comparison:
    """Every difference between trees a and b (the first `limit` of them described, all counted)."""
    out = Comparison()
    _Walk(out, limit).group(a, b, a.label())
    return out


def numbers_of(v: Value) -> list[Decimal] | None:
    """The value's numbers as exact decimals, or None when it is not a comma-separated list of numbers."""
    text = v.as_str()
    if not _NUMBER_LIST.fullmatch(text):
        return None
    try:
        return [Decimal(p) for p in text.split(",")]
    except InvalidOperation:
        return None


class _Walk:
    def __init__(self, out: Comparison, limit: int):
        self.out = out
        self.limit = limit

    def differ(self, where: str, what: str) -> None:
        self.out.total += 1
        if len(self.out.differences) < self.limit:
            self.out.differences.append(f"{where}: {what}")

    def group(self, a: Group, b: Group, where: str) -> None:
        self.out.groups += 1
        if a.kind != b.kind:
            self.differ(where, f"group {a.kind} against {b.kind}")
            return
        self.values(a.args, b.args, where, "arguments")
        seen: dict[str, int] = {}
        counts = Counter(_item_name(i) for i in a.items)
        for k, (x, y) in enumerate(zip(a.items, b.items)):
            name = _item_name(x)
            n = seen[name] = seen.get(name, 0) + 1
            here = f"{where} / {name}" + (f"[{n}]" if counts[name] > 1 else "")
            if type(x) is not type(y) or _item_name(y) != name:
                self.differ(here, f"{_kind(x)} {name} against {_kind(y)} {_item_name(y)} (item {k + 1})")
            elif isinstance(x, Group):
                self.group(x, y, here)
            elif isinstance(x, Attr):
                self.out.attributes += 1
                self.values([x.value], [y.value], here, "value")
            else:
                self.out.attributes += 1
                self.values(x.args, y.args, here, "arguments")
        if len(a.items) != len(b.items):
            more, which = (a.items, "first") if len(a.items) > len(b.items) else (b.items, "second")
            extra = more[min(len(a.items), len(b.items)):]
            self.differ(where, f"{len(extra)} more items in the {which} tree, from "
                               f"{_kind(extra[0])} {_item_name(extra[0])}")

    def values(self, xs: list[Value], ys: list[Value], where: str, what: str) -> None:
        if len(xs) != len(ys):
            self.differ(where, f"{len(xs)} {what} against {len(ys)}")
            return
        for k, (x, y) in enumerate(zip(xs, ys)):
            at = f"{what} {k + 1}" if len(xs) > 1 else what
            if x.quoted != y.quoted:
                self.differ(where, f"{at}: {x.source()} against {y.source()} (quoted and bare)")
                continue
            nx = numbers_of(x)
            if nx is None:
                if x.as_str() != y.as_str():
                    self.differ(where, f"{at}: {_short(x)} against {_short(y)}")
                continue
            ny = nx if x.text == y.text else numbers_of(y)
            if ny is None:
                self.differ(where, f"{at}: {_short(x)} against {_short(y)} (a number list and text)")
                continue
            self.out.numbers += len(nx)
            if len(nx) != len(ny):
                self.differ(where, f"{at}: {len(nx)} numbers against {len(ny)}")
                continue
            for i, (p, q) in enumerate(zip(nx, ny)):
                if p != q:
                    self.differ(where, f"{at}, number {i + 1}: {p} against {q}")


def _item_name(item) -> str:
    return item.kind + (f"({item.name})" if item.args else "()") if isinstance(item, Group) else item.name


def _kind(item) -> str:
    return {Group: "group", Attr: "attribute", Complex: "complex attribute"}[type(item)]


def _short(v: Value) -> str:
    s = v.source()
    return s if len(s) <= 60 else s[:57] + "..."


def main(argv=None) -> int:
    """python -m cusp.liberty.compare A.lib B.lib: exit 0 when equal, 1 when they differ, 2 when a file can't be read."""
    import argparse
    import sys

    from .errors import LibertyError
    from .parse import parse_file

    p = argparse.ArgumentParser(prog="python -m cusp.liberty.compare",
                                description="compare two Liberty files on exact decimals, item by item")
    p.add_argument("first")
    p.add_argument("second")
    p.add_argument("--limit", type=int, default=20, help="differences described (all are counted; default 20)")
    args = p.parse_args(argv)
    try:
        a, b = parse_file(args.first), parse_file(args.second)
    except (LibertyError, OSError) as e:
        print(f"compare: error: {e}", file=sys.stderr)
        return 2
    c = compare(a, b, max(args.limit, 0))
    for d in c.differences:
        print(d)
    verdict = "equal" if c.equal else f"{c.total} differences"
    print(f"{args.first} against {args.second}: {verdict}; {c.groups} groups, {c.attributes} attributes, "
          f"{c.numbers} numbers compared")
    return 0 if c.equal else 1


if __name__ == "__main__":
    raise SystemExit(main())
