"""A report section of a page: the text between its two markers, replaced whole."""
from __future__ import annotations

import datetime
import time
from dataclasses import dataclass
from pathlib import Path
from typing import Generic, TypeVar

from .. import parallel

R = TypeVar("R")


@dataclass(frozen=True)
class Report(Generic[R]):
    """The rows of one run of a proof, with what its section says of the run."""
    rows: list[R]
    seconds: float          # wall time of the run
    date: str               # ISO date of the run
    cores: int              # ngspice sessions side by side at most


def report(rows: list[R], started: float, workers: int | None) -> Report[R]:
    """The Report of rows made since `started` (time.monotonic()) by `workers`
    (None: parallel.cores())."""
    return Report(rows, time.monotonic() - started, datetime.date.today().isoformat(),
                  workers or parallel.cores())


def _check(page: str, doc: Path, begin: str, end: str, error: type[Exception]) -> None:
    if page.count(begin) != 1 or page.count(end) != 1 or page.index(begin) > page.index(end):
        raise error(f"{doc}: the report markers must each appear once, begin before end")


def replace(doc: Path, begin: str, end: str, text: str, error: type[Exception] = ValueError) -> None:
    """Write `text` (markers included) over the section of `doc` between `begin`
    and `end`; each marker must appear once, else `error` is raised."""
    page = doc.read_text()
    _check(page, doc, begin, end, error)
    head, rest = page.split(begin)
    _old, tail = rest.split(end)
    doc.write_text(head + text + tail)


def body(doc: Path, begin: str, end: str, error: type[Exception] = ValueError) -> str:
    """The text between the section's markers; a missing page or markers that
    do not each appear once, begin before end, raise `error`."""
    if not doc.is_file():
        raise error(f"{doc} missing")
    page = doc.read_text()
    _check(page, doc, begin, end, error)
    return page.split(begin)[1].split(end)[0]


def table_rows(doc: Path, begin: str, end: str, header: str, error: type[Exception] = ValueError) -> list[str]:
    """The lines of the section's table that start with "| ", but its header row
    (the one that starts with `header`); as body() for a missing page or markers."""
    return [x for x in body(doc, begin, end, error).splitlines()
            if x.startswith("| ") and not x.startswith(header)]
