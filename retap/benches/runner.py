"""Render a jinja2 deck, run ngspice in batch in its own folder, read back its measurements.

The kit's model lines are inserted by the runner (``{{ models }}`` in a template), never typed
into a template, so a deck is kit-neutral. Results come from ngspice's own printout:

* ``name = value`` lines (``.meas`` in the netlist, ``meas``/``print`` in ``.control``) are
  collected under ``name``; a name printed several times becomes a list in printing order.
* ``echo @point K`` in a ``.control`` loop starts a new point: lines after it go into
  ``result.points[K]`` as well, so sweeps inside one deck (alter vctrl, new seed ...) keep the
  model-loading cost once per corner.

Result cache: a deck whose whole text, .spiceinit, extra environment, the files it names by
absolute path (size and mtime) and the ngspice build are those of a run already made in this
checkout is not simulated again: ngspice's printout is kept under build/cache/ngspice/ and read
back through the same parsing and checks. A clean clone simulates everything once; tests that
run the same deck (the main job's typical corner and the starved fixture's) share it. Decks that
write files (``write``, ``wrdata`` ...) always run. Only a run that passed its checks is stored.
RETAP_SIM_CACHE=0 turns the cache off; RETAP_SIM_CACHE_DIR moves it.

A run fails on any exit but 0 (a signal, ngspice's own error exit), whatever it printed first: a
failed ``.meas`` or ``meas`` exits 0 in ngspice 45 and is caught by ``expect`` instead.
"""
from __future__ import annotations

import fcntl
import functools
import hashlib
import json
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
# ngspice's own time figures, asked of every deck after its last analysis: what CI prints per test
# (tests/conftest.py: ngspice_costs), never a limit. The lines match no measurement pattern.
RUSAGE = "rusage totanalysis netloadtime netparsetime"
_LOAD = re.compile(rf"Netlist loading time\s*=\s*({_NUM})")
_PARSE = re.compile(rf"Netlist parsing time\s*=\s*({_NUM})")
_CIRCUIT = re.compile(r"^Circuit: ", re.M)  # ngspice loads a circuit (each mc_source again)
COST_LOG = "RETAP_NGSPICE_LOG"  # a folder: one JSON record per simulated deck (tests set it)
# Lines that mean the run as a whole is not to be trusted.
_FATAL = re.compile(r"(timestep too small|singular matrix|unable to find definition of model|"
                    r"could not find a valid modelname|no such file|error on line|"
                    r"operating point could not be simulated|iteration limit reached|unknown subckt|fatal|aborted|can't find|cannot open)", re.I)
_RECOVERED = re.compile(r"(gmin|source) stepping completed", re.I)


def fatal_line(out: str) -> str | None:
    """The first line of ngspice's output that makes the run untrustworthy, or None.

    A "singular matrix" warning while ngspice looks for the operating point is not fatal when the
    next notes say that gmin or source stepping then completed: the operating point was found
    (SG13G2 fs/low/-40C: an rppd body node at the first Newton step, the sweep's edges all came)."""
    lines = out.splitlines()
    for i, ln in enumerate(lines):
        if not _FATAL.search(ln):
            continue
        if "singular matrix" in ln.lower():
            after = lines[i + 1:i + 6]
            if any(_RECOVERED.search(a) for a in after) and not any(_FATAL.search(a) for a in after):
                continue
        return ln.strip()
    return None


# Control commands whose output is a file some caller may read: such a deck is never served from cache.
_WRITES = re.compile(r"^\s*(write|wrdata|wrs2p|wrnodev|hardcopy|gnuplot|print\s.*>|echo\s.*>|shell)\b", re.I | re.M)
_ABS_PATH = re.compile(r"""(?<![\w.])(/[^\s"'(){}]+)""")
_MEAS_FAIL = re.compile(r"(meas\w*\s.*fail|error:\s*measure|out of interval|no such vector)", re.I)


@dataclass
class Result:
    deck: str
    corner: str
    values: dict = field(default_factory=dict)  # name -> float | list[float]
    points: dict = field(default_factory=dict)  # point key -> {name: float}
    wall_s: float = 0.0  # of the run that simulated it (a cached result keeps its original)
    folder: str = ""
    cached: bool = False
    shunted: bool = False  # the deck had RSHUNT (the retry's or its own option): see shunt_marked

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


def cache_enabled() -> bool:
    return os.environ.get("RETAP_SIM_CACHE", "1").strip().lower() not in ("0", "off", "no", "false")


def cache_dir() -> Path:
    """build/cache/ngspice, or RETAP_SIM_CACHE_DIR (tests give themselves an empty one)."""
    return Path(os.environ.get("RETAP_SIM_CACHE_DIR") or BUILD / "cache" / "ngspice")


@functools.lru_cache(maxsize=None)
def _ngspice_id(exe: str) -> str:
    """The ngspice build: its version banner and the binary's identity (a rebuilt ngspice of the
    same version gets a new key too)."""
    st = os.stat(exe)
    try:
        banner = subprocess.run([exe, "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL).stdout.strip()
    except OSError:
        banner = ""
    return f"{os.path.realpath(exe)} {st.st_size} {st.st_mtime_ns} {banner}"


def _named_files(*texts: str) -> list[str]:
    """Identity of every existing file the deck names by absolute path (model libraries, OSDI
    modules): the kit's model text itself is not in the deck, only its path."""
    out = set()
    for t in texts:
        for p in _ABS_PATH.findall(t):
            p = p.rstrip(",;")
            try:
                st = os.stat(p)
            except OSError:
                continue
            if os.path.isfile(p):
                out.add(f"{p} {st.st_size} {st.st_mtime_ns}")
    return sorted(out)


def cache_key(exe: str, text: str, spiceinit: str, env_extra: dict) -> str | None:
    """Content address of a run, or None when the deck must always run (cache off, writes files)."""
    if not cache_enabled() or _WRITES.search(text) or _WRITES.search(spiceinit):
        return None
    blob = json.dumps({"ngspice": _ngspice_id(exe), "deck": text, "spiceinit": spiceinit,
                       "env": sorted((str(k), str(v)) for k, v in env_extra.items()),
                       "files": _named_files(text, spiceinit)}, sort_keys=True)
    return hashlib.sha256(blob.encode()).hexdigest()


class _KeyLock:
    """One process simulates a given deck at a time: others wait here and then read its result
    (xdist workers and the runner's pool share build/cache/ through the file system)."""

    def __init__(self, key: str):
        cache_dir().mkdir(parents=True, exist_ok=True)
        self.path = cache_dir() / f"{key}.lock"
        self.fd = None

    def __enter__(self):
        self.fd = os.open(self.path, os.O_RDWR | os.O_CREAT, 0o644)
        fcntl.flock(self.fd, fcntl.LOCK_EX)
        return self

    def __exit__(self, *exc):
        fcntl.flock(self.fd, fcntl.LOCK_UN)
        os.close(self.fd)


def _cache_load(key: str) -> dict | None:
    try:
        return json.loads((cache_dir() / f"{key}.json").read_text())
    except (OSError, ValueError):
        return None


def _cache_note_hit(key: str, name: str, corner: str, wall_s: float) -> None:
    # one short line per hit, appended (O_APPEND keeps workers' lines whole): CI prints the sum
    with open(cache_dir() / "hits.log", "a") as f:
        f.write(f"{key[:16]} {name} {corner} {wall_s:.1f}\n")


def cache_stats(folder: Path | None = None) -> dict:
    """Decks simulated into the cache, decks served from it and the ngspice wall time saved."""
    folder = Path(folder or cache_dir())
    hits = (folder / "hits.log").read_text().splitlines() if (folder / "hits.log").is_file() else []
    return {"stored": len(list(folder.glob("*.json"))), "hits": len(hits),
            "saved_s": round(sum(float(h.split()[-1]) for h in hits if h.split()), 1)}


def _cache_store(key: str, entry: dict) -> None:
    # write then rename: a reader sees the whole entry or none
    dst = cache_dir() / f"{key}.json"
    tmp = dst.with_name(f"{dst.name}.{os.getpid()}.tmp")
    tmp.write_text(json.dumps(entry))
    os.replace(tmp, dst)


def deck_context(kit: Kit, corner: Corner, *, mismatch: bool = False) -> dict:
    """What every template may use: models, supply and temperature of this corner."""
    return {"models": "\n".join(kit.model_lines(corner, mismatch)), "vdd": kit.vdd(corner.supply),
            "temp_c": corner.temp_c, "corner": corner.name, "kit": kit.name}


# A deck whose operating point does not converge is run once more with a 1 Tohm shunt from every
# node to ground (1 pA at 1 V, against the microamps the benches measure): SG13G2's PSP models at
# -40 C stopped the regulated sweep at sf/low/-40 C and the diff lock at ss/-40 C on "Transient op
# failed, timestep too small"; with the shunt the same deck ran through. The retried deck is a
# new deck (its own cache entry); the folder keeps a note that it was retried, and its result is
# `shunted`: a shunt on every node is not the circuit, so its figures are qualified (shunt_marked).
_OP_FAILED = re.compile(r"transient op failed|timestep too small", re.I)
RSHUNT = "rshunt=1e12"
_HAS_RSHUNT = re.compile(r"^(?!\s*\*).*\brshunt\s*=", re.I | re.M)  # on any line but a comment
SHUNT_QUALIFIER = "rshunt"


def has_rshunt(text: str) -> bool:
    """Whether the deck sets rshunt (an .option line, an `option` command in .control ...)."""
    return bool(_HAS_RSHUNT.search(text))


def shunt_marked(source: str, shunted: bool) -> str:
    """A figure's source, qualified when its deck had a shunt on every node ("schematic, rshunt",
    "extracted, rshunt"): the gate shows it and never counts it at sign-off (retap.spec.gate.signs_off)."""
    return f"{source}, {SHUNT_QUALIFIER}" if shunted else source


def with_rshunt(text: str) -> str | None:
    """The deck with RSHUNT on its first .option line (or a line of its own), None if it has one."""
    if has_rshunt(text):
        return None
    m = re.search(r"^\s*\.options?\b.*$", text, re.I | re.M)
    if m:
        return text[:m.end()] + f" {RSHUNT}" + text[m.end():]
    m = re.search(r"^\s*\.control\b", text, re.I | re.M)
    at = m.start() if m else len(text)
    return text[:at] + f".option {RSHUNT}\n" + text[at:]


def sim_folder(kit: Kit, corner: Corner, name: str, folder: Path | None = None) -> Path:
    """Where a deck runs (and writes its files): `folder`, or build/<kit>/sim/<name>/<corner>."""
    return Path(folder or BUILD / kit.name / "sim" / name / corner.name)


def run(kit: Kit, template: str, context: dict, corner: Corner, *, name: str, mismatch: bool = False,
        expect: tuple = (), folder: Path | None = None) -> Result:
    """Run one deck at one corner. ``expect``: measurement names that must be present. A deck
    whose operating point fails is retried once with RSHUNT (see above); its result is `shunted`.

    No wall-clock limit: a deck runs until ngspice ends it. The work is bounded by counts: the
    deck's .tran stop time and step, and ngspice's Newton iteration limits (itl1, itl4: its
    defaults unless the deck's .option sets them), so a result never depends on the machine's load."""
    exe = shutil.which("ngspice")
    if not exe:
        raise ToolMissing("ngspice", "needed for every bench")
    folder = sim_folder(kit, corner, name, folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "retried.txt").unlink(missing_ok=True)  # a note of an earlier run in this folder
    ctx = deck_context(kit, corner, mismatch=mismatch) | context
    text = render(template, ctx)
    if ctx["models"] and ctx["models"].splitlines()[0] not in text:
        raise SimulationError(name, corner.name, f"template {template} does not place {{{{ models }}}}")
    try:
        return _run_text(exe, kit, text, corner, name=name, expect=expect, folder=folder)
    except SimulationError as exc:
        retry = with_rshunt(text) if _OP_FAILED.search(exc.line or "") else None
        if retry is None:
            raise
        (folder / "retried.txt").write_text(f"first run: {exc.line}\nretried with .option {RSHUNT}\n")
        return _run_text(exe, kit, retry, corner, name=name, expect=expect, folder=folder)


def _run_text(exe: str, kit: Kit, text: str, corner: Corner, *, name: str, expect: tuple, folder: Path) -> Result:
    text = with_rusage(text)
    deck = folder / "deck.spice"
    deck.write_text(text)
    spiceinit = kit.spiceinit()
    (folder / ".spiceinit").write_text(spiceinit)
    env_extra = kit.model.get("env", {})
    key = cache_key(exe, text, spiceinit, env_extra)

    def result(stdout, stderr, rc, wall, cached) -> Result:
        values, points = _checked(stdout, stderr, rc, name=name, corner=corner.name, expect=expect, folder=folder)
        return Result(name, corner.name, values, points, wall, str(folder), cached, shunted=has_rshunt(text))

    if key is None:
        return result(*_simulate(exe, deck, folder, env_extra, name, corner))
    with _KeyLock(key):
        hit = _cache_load(key)
        if hit is not None:
            (folder / "cache_key").write_text(f"{key} (served from cache)\n")
            _cache_note_hit(key, name, corner.name, hit["wall_s"])
            return result(hit["stdout"], hit["stderr"], hit["rc"], hit["wall_s"], True)
        (folder / "cache_key").write_text(f"{key}\n")
        stdout, stderr, rc, wall, cached = _simulate(exe, deck, folder, env_extra, name, corner)
        res = result(stdout, stderr, rc, wall, cached)  # raises on a failed run: nothing is stored
        _cache_store(key, {"stdout": stdout, "stderr": stderr, "rc": rc, "wall_s": wall, "deck": name,
                           "corner": corner.name})
        return res


def _checked(stdout: str, stderr: str, rc: int, *, name: str, corner: str, expect: tuple, folder: Path):
    """(values, points) of a run's printout, or SimulationError: an exit status other than 0 (a
    signal is negative) whatever was printed before it, a fatal line, or an expected
    measurement not printed. The printout goes to folder/ngspice.log first."""
    out = stdout + "\n" + stderr
    (folder / "ngspice.log").write_text(out)
    values, points = parse_output(out)
    fatal = fatal_line(out)
    if fatal or rc != 0:
        status = f"ngspice killed by signal {-rc}" if rc < 0 else f"ngspice exit status {rc}"
        raise SimulationError(name, corner, fatal or f"{status}: " + (out.strip().splitlines() or ["no output"])[-1])
    missing = [e for e in expect if e.lower() not in values]
    if missing:
        why = next((ln.strip() for ln in out.splitlines() if _MEAS_FAIL.search(ln)), "no value printed")
        raise SimulationError(name, corner, f"measurement {missing[0]} failed: {why}")
    return values, points


def with_rusage(text: str) -> str:
    """The deck with RUSAGE after its last analysis: before the last `quit` of its last .control
    block, else before that block's `.endc`. A deck without a .control block is unchanged."""
    lines = text.splitlines(keepends=True)
    ends = [i for i, ln in enumerate(lines) if ln.strip().lower() == ".endc"]
    if not ends:
        return text
    end = ends[-1]
    start = max((i for i, ln in enumerate(lines[:end]) if ln.strip().lower() == ".control"), default=0)
    quits = [i for i in range(start, end) if lines[i].strip().lower() in ("quit", "exit")]
    at = quits[-1] if quits else end
    return "".join(lines[:at] + [RUSAGE + "\n"] + lines[at:])


def own_times(out: str) -> dict:
    """ngspice's own figures in a printout (seconds; None where it printed none): the total
    analysis time and the set-up (netlist loading and parsing). ngspice's analysis total is
    cumulative over the analyses of one circuit and starts again with each circuit the deck
    loads (ngspice prints "Circuit: ..." for each; a Monte Carlo deck loads one a seed with
    mc_source): the total is the sum of each circuit's last figure. The set-up is the last
    load's (a Monte Carlo deck's earlier loads are not in it)."""
    def last(rx, text=out):
        got = rx.findall(text)
        return float(got[-1]) if got else None
    per_circuit = [last(_ANALYSIS, part) for part in _CIRCUIT.split(out)]
    per_circuit = [a for a in per_circuit if a is not None]
    load, parse = last(_LOAD), last(_PARSE)
    return {"analysis_s": sum(per_circuit) if per_circuit else None,
            "setup_s": None if load is None and parse is None else (load or 0.0) + (parse or 0.0)}


def _log_cost(name: str, corner: Corner, out: str, wall: float, cpu: float) -> None:
    """One record of a simulated deck under $RETAP_NGSPICE_LOG, with the test that ran it."""
    folder = os.environ.get(COST_LOG)
    if not folder:
        return
    rec = {"test": os.environ.get("PYTEST_CURRENT_TEST", "").rsplit(" (", 1)[0], "deck": name,
           "corner": corner.name, "wall_s": round(wall, 3), "cpu_s": round(cpu, 3), **own_times(out)}
    path = Path(folder) / f"{os.getpid()}_{time.monotonic_ns()}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(rec) + "\n")


def _simulate(exe, deck: Path, folder: Path, env_extra: dict, name: str, corner: Corner):
    """ngspice in batch on the deck, run to its end; the wall time and the process's CPU time
    (os.wait4) are measured, never a limit."""
    env = dict(os.environ)
    env.update(env_extra)
    t0 = time.monotonic()
    with open(folder / "ngspice.stdout", "w+") as fo, open(folder / "ngspice.stderr", "w+") as fe:
        proc = subprocess.Popen([exe, "-b", deck.name], cwd=folder, env=env, stdout=fo, stderr=fe,
                                stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
        wall = time.monotonic() - t0
        fo.seek(0)
        fe.seek(0)
        stdout, stderr = fo.read(), fe.read()
    _log_cost(name, corner, stdout + "\n" + stderr, wall, usage.ru_utime + usage.ru_stime)
    return stdout, stderr, proc.returncode, wall, False


def _run_job(job):
    label, kit, template, context, corner, kw = job
    try:
        return label, run(kit, template, context, corner, **kw), None
    except SimulationError as exc:
        # Rebuilt in the parent: exceptions with several constructor arguments do not unpickle.
        return label, None, (exc.deck, exc.corner, exc.line)


def workers() -> int:
    """One ngspice per core this process may use (taskset-aware: os.cpu_count() counts them
    all): decks run single-threaded (set num_threads=1). RETAP_WORKERS caps it on a machine
    shared with other jobs."""
    cap = os.environ.get("RETAP_WORKERS", "")
    n = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else (os.cpu_count() or 1)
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
                status = f"ok {res.wall_s:.1f} s" + (" (cached)" if res.cached else "")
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
