"""Every file git tracks in the project's own terms (issue 37, part 4): a run is named by its
command and commit, never by the working period that made it; no person is named as having done
something and small functions are called functions; a limit of the specification table is the
specification's; the reference documents are cited by title and slide or section, and the hand
analysis by its section's title, never by number or file name.

The word list below is a list of regular expressions (case-insensitive) run over every text file
`git ls-files` lists, but the verbatim copy of the brief in tests/fixtures/ (its words are the
platform group's). Each hit fails, naming file and line. The few lines that may hold a listed
word as code, not as words, are listed in ALLOWED, each with why. The words are built from
pieces here, so this file is scanned like every other and passes.

A planted line per pattern must be caught by the same scanning function, and a clean line pass.
"""
from __future__ import annotations

import fnmatch
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SKIPPED = ("tests/fixtures/*", "shared/*")  # the brief's verbatim copy; ../shared is not in the repo


def _w(*pieces: str) -> str:
    """One word of the list from its pieces (so this file does not hold the word whole)."""
    return "".join(pieces)


PERIOD_WORD = _w("ses", "sion")
# name -> regular expression (case-insensitive); one planted line each in PLANTED below
PATTERNS: dict[str, str] = {
    "working period": rf"\b{PERIOD_WORD}s?\b",
    "stop number": _w(r"\bst", r"op\s+\d+'s\b"),
    "day word": _w(r"\bto", r"day\b|\byester", r"day\b|\bthis mor", r"ning\b"),
    "small functions": _w(r"\bhel", r"pers?\b"),
    "a person reading": _w(r"\brevi", r"ew(?:er|ers|s|ed|ing)?\b"),
    "a person's hands": _w(r"\bby ha", r"nd\b"),
    "made by a person": _w(r"\bhand[- _]?ma", r"de\b|\bhandma", r"de\b"),
    "written by a person": _w(r"\bhand[- _]?wri", r"tten\b"),
    "a day's owner": _w(r"\bown", r"er'?s? of the day\b"),
    "limits named as the brief's": _w(r"\bthe brief's lim", r"its?\b"),
    "bare document name": _w(r"\blec", r"tures?\b"),
    "section by number": _w(r"\bsecti", r"on\s+\d|§\s*\d"),
    "hand analysis by file name": _w(r"hand-analy", r"sis\.md,?\s+(?:section|addendum|§)"),
}

# (file glob, pattern name, what the whole line must match, why): lines where a listed word is
# code, not words. Kept small; each says why.
ALLOWED: list[tuple[str, str, str, str]] = [
    ("tests/conftest.py", "working period", rf"def pytest_{PERIOD_WORD}start\({PERIOD_WORD}\):",
     "pytest's hook and its argument's name"),
    ("tests/conftest.py", "working period", rf"hasattr\({PERIOD_WORD}\.config, ",
     "pytest's hook argument and its config attribute"),
    ("tests/conftest.py", "working period", rf"def pytest_collection_modifyitems\({PERIOD_WORD}, config, items\):",
     "pytest's hook argument"),
    ("tests/conftest.py", "working period", rf"\.scope in \(\"module\", \"package\", \"{PERIOD_WORD}\"\)",
     "pytest's fixture scope names"),
    ("retap/benches/control_law.py", "day word", _w(r"datetime\.date\.to", r"day\(\)\.isoformat\(\)"),
     "the standard library's call that dates the run record"),
    ("retap/benches/line_report.py", "day word", _w(r"datetime\.date\.to", r"day\(\)\.isoformat\(\)"),
     "the standard library's call that dates the run record"),
]

# one line per pattern that must be caught, in a file of no exception
PLANTED: dict[str, str] = {
    "working period": f"figures of the third {PERIOD_WORD}'s run",
    "stop number": _w("as st", "op 25's note says"),
    "day word": _w("measured yester", "day on the schematic"),
    "small functions": _w("# geometry hel", "pers ----"),
    "a person reading": _w("so a revi", "ewer can audit it"),
    "a person's hands": _w("nothing in it is typed by ha", "nd"),
    "made by a person": _w("a hand-ma", "de case"),
    "written by a person": _w("the hand-wri", "tten checker case"),
    "a day's owner": _w("other sizes than the own", "er's of the day"),
    "limits named as the brief's": _w("computes the brief's lim", "its from its words"),
    "bare document name": _w("as the lec", "ture says"),
    "section by number": _w("(hand analysis, secti", "on 6)"),
    "hand analysis by file name": _w("(retap/spec/hand-analy", "sis.md, addendum)"),
}


def _allowed(path: str, name: str, line: str) -> bool:
    return any(fnmatch.fnmatch(path, glob) and name == pat and re.search(rx, line)
               for glob, pat, rx, _why in ALLOWED)


def scan(files) -> list[str]:
    """Every hit of the word list in `files`, an iterable of (path relative to the repository,
    text): 'path:line: name ('word'): the line'."""
    compiled = {name: re.compile(rx, re.IGNORECASE) for name, rx in PATTERNS.items()}
    hits = []
    for path, text in files:
        if any(fnmatch.fnmatch(path, s) for s in SKIPPED):
            continue
        for no, line in enumerate(text.splitlines(), 1):
            for name, rx in compiled.items():
                m = rx.search(line)
                if m and not _allowed(path, name, line):
                    hits.append(f"{path}:{no}: {name} ({m.group(0)!r}): {line.strip()[:160]}")
    return hits


def tracked_text_files(root: Path = ROOT):
    """(path, text) of every file git tracks that is text (no NUL byte, UTF-8); a missing git
    or a folder git does not know fails (the check never passes unrun)."""
    try:
        out = subprocess.run(["git", "ls-files", "-z"], cwd=root, capture_output=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as e:
        pytest.fail(f"git ls-files in {root} failed: {e}", pytrace=False)
    paths = [p for p in out.decode().split("\0") if p]
    if not paths:
        pytest.fail(f"git ls-files lists no file in {root}", pytrace=False)
    for rel in paths:
        p = root / rel
        if not p.is_file():
            continue  # deleted in the work tree, not yet committed
        data = p.read_bytes()
        if b"\0" in data[:8192]:
            continue  # binary (PNG and the like)
        try:
            yield rel, data.decode("utf-8")
        except UnicodeDecodeError:
            continue


def test_every_tracked_file_is_in_the_projects_own_words():
    files = list(tracked_text_files())
    assert any(p == "README.md" for p, _ in files) and any(p.startswith("retap/") for p, _ in files)
    hits = scan(files)
    assert not hits, "words the project does not use (tests/test_words.py):\n  " + "\n  ".join(hits)


def test_each_listed_word_is_caught_on_a_planted_line_and_a_clean_line_passes():
    assert set(PLANTED) == set(PATTERNS)  # one planted line per pattern
    for name, line in PLANTED.items():
        text = f"A clean first line.\n{line}\n"
        hits = scan([("docs/planted.md", text)])
        assert len(hits) == 1 and hits[0].startswith(f"docs/planted.md:2: {name} ("), (name, hits)
    clean = ("The control-law run (`python -m retap.benches.control_law` on 33e64a3) gives 15.0 ns/V; "
             "see the hand analysis, \"Current ≤ 1.5 mA and core area ≤ 0.02 mm²\", and \"Picosecond TDC "
             "Design\", slide \"Code Density Test\"; small functions; the specification's limits.")
    assert scan([("docs/clean.md", clean)]) == []


def test_exceptions_hold_only_in_their_files_and_the_brief_copy_is_skipped():
    hook = f"def pytest_{PERIOD_WORD}start({PERIOD_WORD}):"
    assert scan([("tests/conftest.py", hook)]) == []
    assert len(scan([("tests/test_other.py", hook)])) == 1  # the same line elsewhere is a hit
    call = _w("generated=datetime.date.to", "day().isoformat()")
    assert scan([("retap/benches/control_law.py", call)]) == []
    assert len(scan([("retap/benches/other.py", call)])) == 1
    # an allowed line is allowed for its own pattern only
    assert len(scan([("tests/conftest.py", hook + "  # " + PLANTED["a person's hands"])])) == 1
    assert scan([("tests/fixtures/brief.md", PLANTED["working period"])]) == []
