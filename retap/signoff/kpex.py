"""Parasitic extraction with klayout-pex (2.5D engine, R and C), in its own Python 3.12 venv.

klayout-pex needs a newer Python than the project's; ``ensure_venv`` creates
``build/kpex-venv`` once (idempotent: a stamp file records the installed version).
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

KPEX_VERSION = "0.6.12"
PYTHON_VERSION = "3.12"


class ExtractionError(RetapError):
    pass


def base_python() -> str:
    """A Python 3.12 to build the venv from: $KPEX_PYTHON, pyenv's 3.12.x, or python3.12 on PATH."""
    cands = [os.environ.get("KPEX_PYTHON", "")]
    try:
        root = subprocess.run(["pyenv", "root"], capture_output=True, text=True).stdout.strip()
        if root:
            cands += sorted(str(p) for p in Path(root, "versions").glob(f"{PYTHON_VERSION}.*/bin/python"))[::-1]
    except FileNotFoundError:
        pass
    cands.append(shutil.which(f"python{PYTHON_VERSION}") or "")
    for c in cands:
        if c and Path(c).is_file():
            return c
    raise ToolMissing(f"python{PYTHON_VERSION}", "klayout-pex needs it (set KPEX_PYTHON or install via pyenv)")


def ensure_venv(venv: Path) -> Path:
    """Create the kpex venv if it is missing or holds another version. Returns the kpex binary."""
    venv = Path(venv)
    kpex = venv / "bin" / "kpex"
    stamp = venv / ".kpex-version"
    def ready() -> bool:
        return kpex.is_file() and stamp.is_file() and stamp.read_text().strip() == KPEX_VERSION

    if ready():
        return kpex
    import fcntl
    venv.parent.mkdir(parents=True, exist_ok=True)
    # parallel test workers (and sign-off runs) may all find it missing: one builds, the rest wait
    with open(venv.parent / f".{venv.name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if ready():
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


class ExtractionTimeout(ExtractionError):
    """kpex ran past its time limit (its 2.5D engine grows fast with the layout's size)."""


def extract(kit, gds, cdl, top: str, out_dir, *, venv=None, timeout: float | None = None) -> PexResult:
    out_dir = Path(out_dir).resolve()
    if out_dir.exists():
        shutil.rmtree(out_dir)
    out_dir.mkdir(parents=True)
    venv = Path(venv) if venv else Path(__file__).resolve().parents[2] / "build" / "kpex-venv"
    kpex = ensure_venv(venv)
    net = out_dir / f"{top}_pex.spice"
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", str(kit.root().parent))
    env["PDK"] = kit.pdk_dir
    cmd = [str(kpex), "extract", "--pdk", kit.pdk_dir, "--gds", str(Path(gds).resolve()),
           "--schematic", str(Path(cdl).resolve()), "--cell", top, "--2.5D", "--mode", "RC",
           "--out-dir", str(out_dir), "--out-netlist", str(net)]
    t0 = time.monotonic()
    try:
        proc = subprocess.run(cmd, capture_output=True, text=True, cwd=out_dir, env=env, timeout=timeout)
    except subprocess.TimeoutExpired as e:
        (out_dir / "kpex.out").write_text(str(e.stdout or "") + str(e.stderr or ""))
        raise ExtractionTimeout(f"kpex on {top} ran past {timeout:g} s") from None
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
    """python -m retap.signoff.kpex [VENV]: create the klayout-pex venv if it is not there yet."""
    import sys

    argv = sys.argv[1:] if argv is None else argv
    venv = Path(argv[0]) if argv else Path(__file__).resolve().parents[2] / "build" / "kpex-venv"
    try:
        print(ensure_venv(venv))
    except ToolMissing as e:
        print(str(e), file=sys.stderr)
        return e.exit_status
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
