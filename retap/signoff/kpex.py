"""Parasitic extraction with klayout-pex (2.5D engine, R and C), in its own Python 3.12 venv.

klayout-pex needs a newer Python than the project's. This module is the one place that knows
the venv (``VENV``, build/kpex-venv) and the version (``KPEX_VERSION``): set-up installs it
(``make venv`` runs ``python -m retap.signoff.kpex --install``; idempotent, a stamp file records
the installed version), and an extraction only looks for it: a missing or other-version kpex
raises ToolMissing naming kpex, it is never installed (or replaced by another engine) mid-flow.
The extracted netlist is rewritten for ngspice: the kit's MOS/res/cap models are subcircuits,
so device cards become X lines, and the port order is taken from kpex's own .subckt line.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from retap.errors import RetapError, ToolMissing
from retap.util import ROOT

KPEX_VERSION = "0.6.12"
PYTHON_VERSION = "3.12"
VENV = ROOT / "build" / "kpex-venv"
# pyenv's versions folders when PYENV_ROOT is not set (CI runs with an empty HOME, so ~ says nothing)
PYENV_ROOTS = ("/root/.pyenv",)


class ExtractionError(RetapError):
    pass


def _version_key(path: str) -> tuple:
    m = re.search(r"/(\d+)\.(\d+)\.(\d+)[^/]*/bin/python$", path)
    return tuple(int(x) for x in m.groups()) if m else (0, 0, 0)


def _real_python(exe: str) -> str | None:
    """The interpreter behind `exe` when it runs and is Python PYTHON_VERSION (a pyenv shim whose
    version is not selected fails here), else None."""
    try:
        p = subprocess.run([exe, "-c", "import sys; print(sys.version_info[0], sys.version_info[1], sys.executable)"],
                           capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError:
        return None
    f = p.stdout.split(maxsplit=2)
    if p.returncode != 0 or len(f) != 3 or f"{f[0]}.{f[1]}" != PYTHON_VERSION:
        return None
    return f[2].strip()


def base_python() -> str:
    """A Python 3.12 to build the venv from, found without HOME: $KPEX_PYTHON, python3.12 on PATH
    (``command -v``), or the newest 3.12.x in pyenv's versions folder ($PYENV_ROOT, /root/.pyenv)."""
    cands = [os.environ.get("KPEX_PYTHON", ""), shutil.which(f"python{PYTHON_VERSION}") or ""]
    for root in dict.fromkeys(r for r in (os.environ.get("PYENV_ROOT", ""), *PYENV_ROOTS) if r):
        found = [str(p) for p in Path(root, "versions").glob(f"{PYTHON_VERSION}.*/bin/python")]
        cands += sorted(found, key=_version_key, reverse=True)
    for c in cands:
        real = _real_python(c) if c else None
        if real:
            return real
    raise ToolMissing(f"python{PYTHON_VERSION}", "klayout-pex needs it (set KPEX_PYTHON, put python3.12 on PATH "
                      "or install it with pyenv)")


def _ready(venv: Path) -> bool:
    stamp = venv / ".kpex-version"
    return (venv / "bin" / "kpex").is_file() and stamp.is_file() and stamp.read_text().strip() == KPEX_VERSION


def kpex_exe(venv=None) -> Path:
    """The kpex binary set-up installed; ToolMissing naming kpex when it is not there (or is
    another version): extraction never installs it."""
    venv = Path(venv or VENV)
    if not _ready(venv):
        raise ToolMissing("kpex", f"klayout-pex {KPEX_VERSION} is not installed in {venv}: run `make venv` "
                          f"(python -m retap.signoff.kpex --install)")
    return venv / "bin" / "kpex"


def ensure_venv(venv=None) -> Path:
    """Set-up: create the kpex venv if it is missing or holds another version. Returns the kpex binary."""
    venv = Path(venv or VENV)
    kpex = venv / "bin" / "kpex"
    stamp = venv / ".kpex-version"
    if _ready(venv):
        return kpex
    import fcntl
    venv.parent.mkdir(parents=True, exist_ok=True)
    # two set-ups at once (two make runs in one checkout): one builds, the other waits
    with open(venv.parent / f".{venv.name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if _ready(venv):
            return kpex
        py = base_python()
        subprocess.run([py, "-m", "venv", "--clear", str(venv)], check=True)  # --clear: a half-built one
        pip = subprocess.run([str(venv / "bin" / "python"), "-m", "pip", "install", "-q",
                              f"klayout-pex=={KPEX_VERSION}"], capture_output=True, text=True)
        if pip.returncode != 0 or not kpex.is_file():
            raise ToolMissing("kpex", f"pip install klayout-pex=={KPEX_VERSION} failed: {pip.stderr.strip()[-300:]}")
        stamp.write_text(KPEX_VERSION + "\n")
    return kpex


@dataclass
class PexResult:
    netlist: Path  # as kpex wrote it
    spice: Path  # rewritten for ngspice
    ports: tuple
    r_count: int
    c_count: int
    seconds: float


_NUM = r"[-+0-9.eE]+[a-zA-Z]*"


def count_rc(text: str) -> tuple[int, int]:
    """Resistors and capacitors with a value > 0 (a zero-valued element is no parasitic)."""
    nr = nc = 0
    for line in text.splitlines():
        f = line.split()
        if len(f) < 4 or f[0][0] not in "RrCc":
            continue
        val = f[3].split("=")[-1]
        try:
            v = float(re.match(r"[-+0-9.eE]+", val).group(0))
        except (AttributeError, ValueError):
            continue
        if v > 0:
            if f[0][0] in "Rr":
                nr += 1
            else:
                nc += 1
    return nr, nc


def to_ngspice(text: str, kit) -> tuple[str, tuple]:
    """Device cards -> X subcircuit calls with the kit's models; returns (text, ports)."""
    models = {m.lower() for m in kit.devices.values()}
    out, ports = [], ()
    for line in text.replace("\n+", " ").splitlines():
        f = line.split()
        if f and f[0].lower() == ".subckt":
            ports = tuple(f[2:])
        if f and f[0][0] in "MmRrCc" and any(x.lower() in models for x in f[1:]):
            model_i = next(i for i, x in enumerate(f) if x.lower() in models)
            params = []
            for p in f[model_i + 1:]:
                k, _, v = p.partition("=")
                if k.lower() in ("w", "l", "ng", "m", "as", "ad", "ps", "pd"):
                    params.append(f"{k.lower()}={v}")
            line = " ".join(["X" + f[0], *f[1:model_i], f[model_i], *params])
        out.append(line)
    return "\n".join(out) + "\n", ports


def extract(kit, gds, cdl, top: str, out_dir, *, venv=None) -> PexResult:
    """kpex 2.5D RC on `top`, run to its end (no time limit: its run time is measured, never a
    reason to stop it or to take another engine). ToolMissing when set-up did not install it."""
    kpex = kpex_exe(venv)
    out_dir = Path(out_dir).resolve()
    if out_dir.exists():
        shutil.rmtree(out_dir)
    out_dir.mkdir(parents=True)
    net = out_dir / f"{top}_pex.spice"
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", str(kit.root().parent))
    env["PDK"] = kit.pdk_dir
    cmd = [str(kpex), "extract", "--pdk", kit.pdk_dir, "--gds", str(Path(gds).resolve()),
           "--schematic", str(Path(cdl).resolve()), "--cell", top, "--2.5D", "--mode", "RC",
           "--out-dir", str(out_dir), "--out-netlist", str(net)]
    t0 = time.monotonic()
    proc = subprocess.run(cmd, capture_output=True, text=True, cwd=out_dir, env=env, stdin=subprocess.DEVNULL)
    dt = time.monotonic() - t0
    (out_dir / "kpex.out").write_text(proc.stdout + proc.stderr)
    if not net.is_file():
        raise ExtractionError(f"kpex wrote no netlist for {top} (exit {proc.returncode}); see {out_dir}/kpex.out")
    raw = net.read_text()
    spice, ports = to_ngspice(raw, kit)
    sp = out_dir / f"{top}_pex_ngspice.spice"
    sp.write_text(spice)
    nr, nc = count_rc(raw)
    return PexResult(net, sp, ports, nr, nc, dt)


def main(argv=None) -> int:
    """python -m retap.signoff.kpex [--install] [--venv DIR]: with --install (what `make venv`
    runs) create the klayout-pex venv if it is not there yet; without, say whether it is.
    Prints the kpex binary; exit 2 naming the tool that is missing."""
    import argparse
    import sys

    p = argparse.ArgumentParser(prog="python -m retap.signoff.kpex",
                                description="the klayout-pex venv SG13G2 extraction runs: install it (set-up) or show it")
    p.add_argument("--install", action="store_true", help=f"install klayout-pex {KPEX_VERSION} if it is missing")
    p.add_argument("--venv", default=str(VENV), help=f"the venv (default {VENV})")
    args = p.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        print(ensure_venv(args.venv) if args.install else kpex_exe(args.venv))
    except ToolMissing as e:
        print(str(e), file=sys.stderr)
        return e.exit_status
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
