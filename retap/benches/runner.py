"""Render a jinja2 deck, run ngspice in batch in its own folder, read back its measurements.

The kit's model lines are inserted by the runner (``{{ models }}`` in a template), never typed
into a template, so a deck is kit-neutral. Results come from ngspice's own printout:

* ``name = value`` lines (``.meas`` in the netlist, ``meas``/``print`` in ``.control``) are
  collected under ``name``; a name printed several times becomes a list in printing order.
* ``echo @point K`` in a ``.control`` loop starts a new point: lines after it go into
  ``result.points[K]`` as well, so sweeps inside one deck (alter vctrl, new seed ...) keep the
  model-loading cost once per corner.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from retap.errors import SimulationError, ToolMissing
from retap.kits import Corner, Kit

TEMPLATES = Path(__file__).parent / "templates"
BUILD = Path(__file__).resolve().parents[2] / "build"

_ENV = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), undefined=jinja2.StrictUndefined,
                          keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_MEAS = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({_NUM})(?:\s|$)")
_POINT = re.compile(r"^@point\s+(\S+)")
_ANALYSIS = re.compile(rf"Total analysis time \(seconds\)\s*=\s*({_NUM})")
# Lines that mean the run as a whole is not to be trusted.
_FATAL = re.compile(r"(timestep too small|singular matrix|unable to find definition of model|"
                    r"could not find a valid modelname|no such file|error on line|"
                    r"operating point could not be simulated|iteration limit reached|unknown subckt|fatal|aborted|can't find|cannot open)", re.I)
_MEAS_FAIL = re.compile(r"(meas\w*\s.*fail|error:\s*measure|out of interval|no such vector)", re.I)


@dataclass
class Result:
    deck: str
    corner: str
    values: dict = field(default_factory=dict)  # name -> float | list[float]
    points: dict = field(default_factory=dict)  # point key -> {name: float}
    wall_s: float = 0.0
    folder: str = ""

    def __getitem__(self, name):
        return self.values[name]

    def scalar(self, name: str) -> float:
        v = self.values[name]
        return v[-1] if isinstance(v, list) else v


def render(template: str, context: dict) -> str:
    return _ENV.get_template(template).render(**context)


def parse_output(text: str) -> tuple[dict, dict]:
    values: dict = {}
    points: dict = {}
    current = None
    for raw in text.splitlines():
        line = raw.strip()
        m = _POINT.match(line)
        if m:
            current = points.setdefault(m.group(1), {})
            continue
        m = _ANALYSIS.search(line)
        if m:
            values["analysis_s"] = float(m.group(1))  # cumulative: the last is the total
            continue
        m = _MEAS.match(line)
        if not m:
            continue
        name, val = m.group(1).lower(), float(m.group(2))
        if name in values:
            old = values[name]
            values[name] = old + [val] if isinstance(old, list) else [old, val]
        else:
            values[name] = val
        if current is not None:
            current[name] = val
    return values, points


def deck_context(kit: Kit, corner: Corner, *, mismatch: bool = False) -> dict:
    """What every template may use: models, supply and temperature of this corner."""
    return {"models": "\n".join(kit.model_lines(corner, mismatch)), "vdd": kit.vdd(corner.supply),
            "temp_c": corner.temp_c, "corner": corner.name, "kit": kit.name}


def run(kit: Kit, template: str, context: dict, corner: Corner, *, name: str, mismatch: bool = False,
        expect: tuple = (), folder: Path | None = None, timeout_s: float = 3600.0) -> Result:
    """Run one deck at one corner. ``expect``: measurement names that must be present."""
    exe = shutil.which("ngspice")
    if not exe:
        raise ToolMissing("ngspice", "needed for every bench")
    folder = Path(folder or BUILD / kit.name / "sim" / name / corner.name)
    folder.mkdir(parents=True, exist_ok=True)
    ctx = deck_context(kit, corner, mismatch=mismatch) | context
    text = render(template, ctx)
    if ctx["models"] and ctx["models"].splitlines()[0] not in text:
        raise SimulationError(name, corner.name, f"template {template} does not place {{{{ models }}}}")
    deck = folder / "deck.spice"
    deck.write_text(text)
    (folder / ".spiceinit").write_text(kit.spiceinit())
    env = dict(os.environ)
    env.update(kit.model.get("env", {}))
    t0 = time.monotonic()
    try:
        proc = subprocess.run([exe, "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True,
                              timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise SimulationError(name, corner.name, f"ngspice ran longer than {timeout_s:.0f} s") from None
    wall = time.monotonic() - t0
    out = proc.stdout + "\n" + proc.stderr
    (folder / "ngspice.log").write_text(out)
    values, points = parse_output(proc.stdout + "\n" + proc.stderr)
    fatal = next((ln.strip() for ln in out.splitlines() if _FATAL.search(ln)), None)
    if fatal or (proc.returncode != 0 and not values):
        raise SimulationError(name, corner.name, fatal or f"ngspice exit status {proc.returncode}: "
                              + (out.strip().splitlines() or ["no output"])[-1])
    missing = [e for e in expect if e.lower() not in values]
    if missing:
        why = next((ln.strip() for ln in out.splitlines() if _MEAS_FAIL.search(ln)), "no value printed")
        raise SimulationError(name, corner.name, f"measurement {missing[0]} failed: {why}")
    return Result(name, corner.name, values, points, wall, str(folder))


def _run_job(job):
    label, kit, template, context, corner, kw = job
    try:
        return label, run(kit, template, context, corner, **kw), None
    except SimulationError as exc:
        # Rebuilt in the parent: exceptions with several constructor arguments do not unpickle.
        return label, None, (exc.deck, exc.corner, exc.line)


def workers() -> int:
    """One ngspice per core: decks run single-threaded (set num_threads=1). RETAP_WORKERS caps it
    on a machine shared with other jobs."""
    cap = os.environ.get("RETAP_WORKERS", "")
    n = os.cpu_count() or 1
    return max(1, min(n, int(cap))) if cap.strip().isdigit() else max(1, n)


def run_jobs(jobs, *, title: str, quiet: bool = False, max_workers: int | None = None) -> tuple[dict, dict]:
    """Run (label, kit, template, context, corner, run-kwargs) jobs side by side in a process pool.

    Returns ({label: Result}, {label: SimulationError}); a failed job is reported and counted,
    the others still run and report. Prints a line per finished job and the wall time.
    """
    jobs = list(jobs)
    done, failed = {}, {}
    if not jobs:
        return done, failed
    t0 = time.monotonic()
    n = len(jobs)
    with ProcessPoolExecutor(max_workers=min(max_workers or workers(), n)) as pool:
        futs = [pool.submit(_run_job, j) for j in jobs]
        for i, fut in enumerate(as_completed(futs), 1):
            label, res, err = fut.result()
            err = SimulationError(*err) if err is not None else None
            if err is None:
                done[label] = res
                status = f"ok {res.wall_s:.1f} s"
            else:
                failed[label] = err
                status = f"FAILED: {err.line}"
            if not quiet:
                print(f"[{title}] {i}/{n} {label}: {status}", flush=True)
    if not quiet:
        print(f"[{title}] {len(done)} ok, {len(failed)} failed, wall {time.monotonic() - t0:.1f} s", flush=True)
    return done, failed


def sweep(kit: Kit, template: str, corners, context, *, name: str, quiet: bool = False,
          max_workers: int | None = None, **kw) -> tuple[dict, dict]:
    """Run a deck at every corner side by side. ``context``: dict, or callable(corner) -> dict.

    Returns ({corner name: Result}, {corner name: SimulationError}).
    """
    jobs = [(c.name, kit, template, context(c) if callable(context) else context, c, dict(name=name, **kw))
            for c in corners]
    return run_jobs(jobs, title=f"{name} {kit.name}", quiet=quiet, max_workers=max_workers)


def nan_if_missing(d: dict, key: str) -> float:
    v = d.get(key)
    return float("nan") if v is None else float(v)


def finite(x) -> bool:
    return x is not None and not (isinstance(x, float) and math.isnan(x))
