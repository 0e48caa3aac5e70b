"""Small functions shared by every concern: atomic writes, tool look-up, build folders."""
from __future__ import annotations

import json
import os
import shutil
import tempfile
from pathlib import Path

from retap.errors import ToolMissing

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("RETAP_BUILD", ROOT / "build"))


def build_dir(kit: str, block: str) -> Path:
    d = BUILD / kit / block
    d.mkdir(parents=True, exist_ok=True)
    return d


def write_atomic(path: str | Path, text: str) -> Path:
    """Write to a temporary name beside the target, then rename: a crash never leaves a
    half-written file under the real name."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
    try:
        with os.fdopen(fd, "w") as f:
            f.write(text)
        os.replace(tmp, path)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise
    return path


def write_json(path: str | Path, data) -> Path:
    return write_atomic(path, json.dumps(data, indent=2, sort_keys=False, default=float) + "\n")


def require_tool(name: str) -> str:
    exe = shutil.which(name)
    if not exe:
        raise ToolMissing(name, "install it or put it on PATH")
    return exe


def netlist_digest(text: str) -> str:
    """SHA-256 of a SPICE netlist's circuit: comment and blank lines dropped, white space folded,
    so that the same circuit written to another folder (a path in a comment, a header with run
    statistics) hashes the same and any changed card does not. A long-form record names the
    netlist it ran by this digest; the gate holds it against the one CI built (issue 27)."""
    import hashlib
    h = hashlib.sha256()
    for ln in text.splitlines():
        s = " ".join(ln.split())
        if s and not s.startswith("*"):
            h.update(s.encode() + b"\n")
    return h.hexdigest()


PACKAGE = Path(__file__).resolve().parent


def sources_key() -> str:
    """Hash of every source of the package (Python, templates, tool scripts): a sign-off or a
    layout choice made by other code is never reused."""
    import hashlib
    h = hashlib.sha256()
    for p in sorted(PACKAGE.rglob("*")):
        if p.is_file() and p.suffix in (".py", ".j2", ".tcl", ".lvs", ".drc", ".csv") and "__pycache__" not in p.parts:
            h.update(str(p.relative_to(PACKAGE)).encode())
            h.update(p.read_bytes())
    return h.hexdigest()[:16]
