"""No file of the repository says that a person did what was done here (the
brief's writing rules): a schematic is "written as source", forced instances
are "at fixed positions", a derivation is a "derivation" or "closed form".
Every file that git tracks, or would track (untracked files that .gitignore
does not hide), is read as text and searched for phrases that name a person's
work, also across lines that a comment wraps.

The phrases the search must catch, and the plain phrases it may not catch, are
the lines of tests/cases/wording/ (person.txt, plain.txt).  person.txt is the
one file the repository search leaves out, and every line of it must be
caught.  The patterns below are written with character classes, and the
examples in this file spell the word HAND in two parts, so that this file is
searched like any other."""
from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE_DIR = ROOT / "tests" / "cases" / "wording"
PERSON_CASES = CASE_DIR / "person.txt"
PLAIN_CASES = CASE_DIR / "plain.txt"
HAND = "ha" "nd"

# Comment and quote leaders stripped from the start of each line before the
# search, so that a phrase wrapped over two comment lines is still one phrase.
_LEADER = re.compile(r"^[ \t]*(?:(?:#+|//+|\*+|;+|--|%+|>+|!|\"\"\"|''')[ \t]*)*")

_SEP = r"[\s_\-\u2010-\u2015]+"      # space, line break, underscore, hyphens and dashes
_START, _END = r"(?<![A-Za-z])", r"(?![A-Za-z])"    # word edges that an underscore does not hide
# Deeds and things named after the hand ("<word>-written", "<word> schematic", "placed by <word>").
# These are word lists of patterns, not statements of work; the words of the writing rules
# among them (checks done in full) are spelt with a character class.
_HAND_DEEDS = (r"writ(?:e|ten|ing)|made|crafted|picked|placed|drawn|tuned|coded|edited|typed|counted|"
               r"checked|derived|computed|calculated|routed|labell?ed|sized|fitted|traced|copied|"
               r"entered|optimi[sz]ed|tweaked|adjusted|laid|selected|chosen|wired|built|done|"
               r"verifi[e]d|revi[e]wed|insp[e]cted|measured|read")
_HAND_THINGS = (r"schematics?|cdl|netlists?|layouts?|drawings?|calculations?|derivations?|counts?|"
                r"checks?|placements?|edits?|routing|tuning|analys[ie]s|estimates?|work|labels?|"
                r"labell?ing|sums?|fits?|sketch(?:es)?")
_MANUAL_THINGS = (r"placement|placing|routing|edits?|editing|checks?|checking|tuning|steps?|"
                  r"labell?ing|labels?|counts?|counting|work|reviews?|inspections?|fix(?:es)?|"
                  r"derivations?|calculations?|entry|entries|intervention|effort|overrides?|"
                  r"changes?|adjustments?|selection|choice|layouts?|drawings?|netlists?|schematics?")
_I_DEEDS = (r"did|wrote|placed|drew|checked|counted|read|tuned|chose|picked|measured|ran|added|"
            r"found|fixed|looked|derived|computed|calculated|revi[e]wed|verifi[e]d|labell?ed|edited|"
            r"typed|moved|saw|think|believe|tried|used|made|set|copied")

PATTERNS: dict[str, re.Pattern[str]] = {
    "by_H": re.compile(rf"{_START}by{_SEP}hand{_END}", re.I),
    "H_deed": re.compile(rf"(?<!other )(?<!one ){_START}hand(?:{_SEP})?(?:{_HAND_DEEDS}){_END}", re.I),
    "H_thing": re.compile(rf"(?<!other )(?<!one ){_START}hand{_SEP}(?:{_HAND_THINGS}){_END}", re.I),
    "H_any_ed": re.compile(rf"(?<!other )(?<!one ){_START}hand{_SEP}[a-z]+(?:ed|en){_END}", re.I),
    "manual_adverb": re.compile(rf"{_START}manuall?y{_END}", re.I),
    "manual_thing": re.compile(rf"{_START}manual{_SEP}(?:{_MANUAL_THINGS}){_END}", re.I),
    "eye": re.compile(rf"\bby{_SEP}(?:the{_SEP})?eyes?\b|\beyeball\w*", re.I),
    "visual": re.compile(rf"\bvisual(?:ly)?{_SEP}(?:inspect|check|review|compar|read|confirm)\w*|\bvisually\b", re.I),
    "human_word": re.compile(r"\bhum[a]ns?\b(?![\s-]*readable)", re.I),
    "by_a_person": re.compile(r"\b(?:by|from)\s+(?:a|an|the|one|some|our)\s+"
                              r"(?:person|hum[a]n|engineer|reviewer|expert|operator|author|developer)s?\b", re.I),
    "someone_word": re.compile(r"\b(?:some[o]ne|some[b]ody|a\s+person\s+(?:wrote|placed|checked|read|drew|chose|counted|derived))\b", re.I),
    "first_person_deed": re.compile(rf"\bI(?:'ve|'d|\s+have|\s+had)?\s+(?:{_I_DEEDS})\b"),
    "first_person_short": re.compile(r"\bI(?:'ve|'d|'m)\b"),
    "first_person_my": re.compile(r"\b(?:[Mm]y|[Mm]yself)\b"),
}


@dataclass(frozen=True)
class Hit:
    path: str
    line: int
    kind: str
    text: str


def search(text: str, path: str = "<text>") -> list[Hit]:
    """Every phrase of PATTERNS in `text`, by line (after the comment leaders are stripped)."""
    lines = text.splitlines()
    plain = "\n".join(_LEADER.sub("", ln) for ln in lines)
    hits = []
    for kind, pattern in PATTERNS.items():
        for m in pattern.finditer(plain):
            hits.append(Hit(path, plain.count("\n", 0, m.start()) + 1, kind, " ".join(m.group(0).split())))
    return sorted(hits, key=lambda h: (h.path, h.line, h.kind))


def repository_files(root: Path) -> list[str]:
    """The files git tracks or would track under `root` (relative paths); fails
    if git cannot list them or the list is empty."""
    done = subprocess.run(["git", "-C", str(root), "ls-files", "-z", "--cached", "--others",
                           "--exclude-standard"], capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"git ls-files failed in {root}: {done.stderr.strip()}")
    names = sorted({n for n in done.stdout.split("\0") if n})
    if not names:
        raise RuntimeError(f"git lists no file in {root}")
    return names


def search_repository(root: Path, leave_out: tuple[str, ...] = ()) -> tuple[list[Hit], int]:
    """The hits in every listed file but `leave_out`, and the number of files read.
    A listed file that is missing or holds a NUL byte (not text) fails the search."""
    hits, read = [], 0
    for name in repository_files(root):
        if name in leave_out:
            continue
        path = root / name
        if not path.is_file():
            if path.is_symlink() or not path.exists():
                raise RuntimeError(f"listed file {name} cannot be read")
            continue                                            # a submodule or folder
        data = path.read_bytes()
        if b"\0" in data:
            raise RuntimeError(f"{name} is not text (a NUL byte): the search cannot read it")
        hits += search(data.decode("utf-8", errors="replace"), name)
        read += 1
    return hits, read


def _case_lines(path: Path) -> list[str]:
    lines = [ln.strip() for ln in path.read_text().splitlines()]
    lines = [ln for ln in lines if ln and not ln.startswith("#")]
    assert lines, f"{path} holds no case"
    return lines


# --------------------------------------------------------------------------- the gate
def test_no_file_says_a_person_did_the_work():
    leave_out = (str(PERSON_CASES.relative_to(ROOT)),)
    hits, read = search_repository(ROOT, leave_out)
    assert read >= 100, f"only {read} files read"
    assert not hits, "\n".join(f"{h.path}:{h.line}: {h.kind}: {h.text!r}" for h in hits)


# --------------------------------------------------------------------------- the patterns
@pytest.mark.parametrize("phrase", _case_lines(PERSON_CASES))
def test_each_person_phrase_is_caught(phrase):
    assert search(phrase), phrase


@pytest.mark.parametrize("phrase", _case_lines(PLAIN_CASES))
def test_no_plain_phrase_is_caught(phrase):
    assert not search(phrase), (phrase, search(phrase))


def test_a_phrase_wrapped_over_comment_lines_is_caught():
    for text in (f"# the forced instances are placed by\n# {HAND} in one row",
                 f"// placed by\n//   {HAND}",
                 f"* {HAND.title()}-\n* written schematic",
                 f'    """Instances placed by\n    {HAND}."""',
                 f"the derivation was done by\n{HAND}"):
        hits = search(text)
        assert hits and hits[0].line in (1, 2), text


def test_the_line_of_a_hit_is_where_the_phrase_starts():
    assert [h.line for h in search(f"one\ntwo\nthree placed by {HAND}\nfour")] == [3]


# --------------------------------------------------------------------------- its input
def _git_repo(tmp: Path, files: dict[str, str]) -> Path:
    subprocess.run(["git", "init", "-q", str(tmp)], check=True)
    for name, text in files.items():
        (tmp / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp / name).write_text(text)
    return tmp


def test_a_planted_phrase_in_a_tracked_or_new_file_is_found(tmp_path):
    root = _git_repo(tmp_path, {"a.md": "plain text\n", "src/b.py": "# clean\n"})
    subprocess.run(["git", "-C", str(root), "add", "a.md"], check=True)
    assert search_repository(root) == ([], 2)
    (root / "src" / "b.py").write_text(f'"""The cell, drawn by\n    {HAND}."""\n')     # untracked, not ignored
    hits, _ = search_repository(root)
    assert [(h.path, h.line) for h in hits] == [("src/b.py", 1)]
    (root / "a.md").write_text(f"The schematic was {HAND}-written.\n")               # tracked
    assert {h.path for h in search_repository(root)[0]} == {"a.md", "src/b.py"}


def test_an_ignored_file_is_not_read(tmp_path):
    root = _git_repo(tmp_path, {".gitignore": "build/\n", "a.md": "plain\n",
                                "build/x.log": f"placed by {HAND}\n"})
    assert search_repository(root) == ([], 2)


def test_no_git_repository_fails(tmp_path):
    (tmp_path / "a.md").write_text(f"placed by {HAND}\n")
    with pytest.raises(RuntimeError, match="git ls-files failed"):
        repository_files(tmp_path)


def test_an_empty_repository_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no file"):
        repository_files(_git_repo(tmp_path, {}))


def test_a_file_that_is_not_text_fails(tmp_path):
    root = _git_repo(tmp_path, {"a.md": "plain\n"})
    (root / "b.bin").write_bytes(f"placed\0by {HAND}".encode())
    with pytest.raises(RuntimeError, match="not text"):
        search_repository(root)


def test_a_listed_file_that_is_gone_fails(tmp_path):
    root = _git_repo(tmp_path, {"a.md": "plain\n", "b.md": "plain\n"})
    subprocess.run(["git", "-C", str(root), "add", "a.md", "b.md"], check=True)
    (root / "b.md").unlink()
    with pytest.raises(RuntimeError, match="cannot be read"):
        search_repository(root)


def test_the_left_out_case_file_hides_nothing_in_its_comments():
    """person.txt is left out of the repository search: each of its other lines
    is a case that must be caught (test_each_person_phrase_is_caught), and its
    comment lines may hold no phrase, so nothing else can hide in it."""
    comments = [ln for ln in PERSON_CASES.read_text().splitlines() if ln.strip().startswith("#")]
    assert comments and not search("\n".join(comments))
