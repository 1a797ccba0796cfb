"""The tests' own reading of an ngspice deck, written apart from the product: its
element lines, dot cards, .control commands and the subcircuits of the files it
includes.  It reads what the product's decks use and refuses what it cannot
place (an element letter it has no rule for, a deck without `.end`), so that a
deck is never judged on lines it did not read.

Names are compared as ngspice does, in lower case; `0` and `gnd` are ground.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

GROUND = ("0", "gnd")

# Element letters whose node count is fixed (the first tokens after the name).
FIXED_NODES = {"R": 2, "C": 2, "L": 2, "V": 2, "I": 2, "D": 2, "B": 2, "F": 2, "H": 2,
               "E": 4, "G": 4, "M": 4, "Q": 3, "J": 3, "S": 4, "W": 2, "T": 4}


class DeckUnread(AssertionError):
    """A line the reader has no rule for, or a deck cut short: the check fails."""


@dataclass(frozen=True)
class Element:
    name: str                   # lower case, with its letter
    kind: str                   # the letter, upper case
    nodes: tuple[str, ...]      # lower case; for X the nets in port order
    ref: str | None             # X: the subcircuit; else None
    words: tuple[str, ...]      # every name on the line (nodes, expressions' operands), lower case


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]
    body: tuple[Element, ...]


@dataclass(frozen=True)
class Deck:
    elements: tuple[Element, ...]       # top level only
    cards: tuple[tuple[str, ...], ...]  # dot cards outside .control, lower case, .subckt bodies left out
    control: tuple[tuple[str, ...], ...]  # commands of the .control blocks, lower case
    includes: tuple[Path, ...]


_WORD = re.compile(r"[^\s(),={}'\"*/+\-<>!&|:]+")


def logical_lines(text: str, title: bool) -> list[str]:
    """Lines with `+` continuations joined and comments dropped; the first line
    is dropped when it is a title (as ngspice reads the deck it is given)."""
    raw = text.splitlines()
    if title:
        raw = raw[1:]
    out: list[str] = []
    for line in raw:
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        s = re.split(r"\s;|^;|\s\$\s", s, maxsplit=1)[0].strip()
        if s.startswith("+"):
            if not out:
                raise DeckUnread(f"a continuation with no line before it: {line!r}")
            out[-1] += " " + s[1:].strip()
        elif s:
            out.append(s)
    return out


def element(line: str) -> Element:
    fields = line.split()
    name = fields[0].lower()
    kind = name[0].upper()
    words = tuple(w.lower() for w in _WORD.findall(" ".join(fields[1:])))
    if kind == "X":
        plain = [f.lower() for f in fields[1:] if "=" not in f]
        if len(plain) < 2:
            raise DeckUnread(f"an instance without nets or subcircuit: {line!r}")
        return Element(name, kind, tuple(plain[:-1]), plain[-1], words)
    if kind not in FIXED_NODES:
        raise DeckUnread(f"no rule for element letter {kind!r}: {line!r}")
    n = FIXED_NODES[kind]
    if len(fields) < n + 1:
        raise DeckUnread(f"{name}: {len(fields) - 1} fields, {n} nodes expected: {line!r}")
    return Element(name, kind, tuple(f.lower() for f in fields[1:n + 1]), None, words)


def subckts(path: Path) -> dict[str, Subckt]:
    """The subcircuits a netlist file defines (no title line; nesting refused)."""
    found: dict[str, Subckt] = {}
    current: tuple[str, tuple[str, ...]] | None = None
    body: list[Element] = []
    for line in logical_lines(Path(path).read_text(), title=False):
        word = line.split()[0].lower()
        if word == ".subckt":
            if current is not None:
                raise DeckUnread(f"{path}: a .subckt inside {current[0]}")
            f = line.split()
            current = (f[1].lower(), tuple(p.lower() for p in f[2:] if "=" not in p))
            body = []
        elif word == ".ends":
            if current is None:
                raise DeckUnread(f"{path}: .ends without .subckt")
            if current[0] in found:
                raise DeckUnread(f"{path}: {current[0]} defined twice")
            found[current[0]] = Subckt(current[0], current[1], tuple(body))
            current = None
        elif current is None:
            raise DeckUnread(f"{path}: a line outside any subcircuit: {line!r}")
        elif word.startswith("."):
            raise DeckUnread(f"{path}: a dot card inside {current[0]}: {line!r}")
        else:
            body.append(element(line))
    if current is not None:
        raise DeckUnread(f"{path}: {current[0]} has no .ends")
    return found


def read(text: str, base: Path) -> Deck:
    """A deck as ngspice gets it (its first line a title); `.include` paths are
    taken relative to `base` when not absolute."""
    elements: list[Element] = []
    cards: list[tuple[str, ...]] = []
    control: list[tuple[str, ...]] = []
    includes: list[Path] = []
    in_control = in_subckt = ended = False
    for line in logical_lines(text, title=True):
        if ended:
            raise DeckUnread(f"a line after .end: {line!r}")
        f = tuple(line.split())
        word = f[0].lower()
        if in_control:
            if word == ".endc":
                in_control = False
            else:
                control.append(tuple(x.lower() for x in f))
            continue
        if in_subckt:
            if word == ".ends":
                in_subckt = False
            continue
        if word == ".control":
            in_control = True
        elif word == ".subckt":
            in_subckt = True
            cards.append(tuple(x.lower() for x in f))
        elif word == ".end":
            ended = True
        elif word == ".include":
            if len(f) != 2:
                raise DeckUnread(f"an .include of {len(f) - 1} files: {line!r}")
            p = Path(f[1].strip("'\""))
            includes.append(p if p.is_absolute() else base / p)
            cards.append(tuple(x.lower() for x in f))
        elif word.startswith("."):
            cards.append(tuple(x.lower() for x in f))
        else:
            elements.append(element(line))
    if in_control or in_subckt or not ended:
        raise DeckUnread("the deck ends inside .control or .subckt, or has no .end")
    return Deck(tuple(elements), tuple(cards), tuple(control), tuple(includes))
