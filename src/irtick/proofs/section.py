"""A report section of a page: the text between its two markers, replaced whole."""
from __future__ import annotations

from pathlib import Path


def replace(doc: Path, begin: str, end: str, text: str, error: type[Exception] = ValueError) -> None:
    """Write `text` (markers included) over the section of `doc` between `begin`
    and `end`; each marker must appear once, else `error` is raised."""
    page = doc.read_text()
    if page.count(begin) != 1 or page.count(end) != 1 or page.index(begin) > page.index(end):
        raise error(f"{doc}: the report markers must each appear once, begin before end")
    head, rest = page.split(begin)
    _old, tail = rest.split(end)
    doc.write_text(head + text + tail)
