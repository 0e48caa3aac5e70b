"""Magic on SKY130: full-deck DRC, device extraction for LVS, and R/C parasitic extraction.

The tool scripts live beside this file in magic/*.tcl and read their inputs from the
environment. Magic exits 0 whatever it finds, so every verdict is read from the files the
scripts write.
"""
from __future__ import annotations

import functools
import os
import re
import shutil
import subprocess
import time
from collections import defaultdict
from pathlib import Path

from retap.errors import RetapError, ToolMissing

SCRIPTS = Path(__file__).with_name("magic")


class ToolFailed(RetapError):
    def __init__(self, tool: str, what: str, log: Path):
        super().__init__(f"{tool} did not produce {what}; see {log}")


def _magic(kit, script: str, gds: Path, top: str, out: Path, rundir: Path, extra_env: dict | None = None) -> float:
    exe = shutil.which("magic")
    if not exe:
        raise ToolMissing("magic", "needed for SKY130 DRC, LVS extraction and PEX")
    rc = kit.path("libs.tech/magic/sky130A.magicrc")
    rundir, out = Path(rundir).resolve(), Path(out).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    if out.exists():
        out.unlink()
    env = dict(os.environ, RETAP_GDS=str(Path(gds).resolve()), RETAP_TOP=top, RETAP_OUT=str(out.resolve()),
               **(extra_env or {}))
    log = rundir / (Path(script).stem + ".log")
    t0 = time.monotonic()
    with open(log, "w") as fh:
        subprocess.run([exe, "-dnull", "-noconsole", "-rcfile", str(rc), str(SCRIPTS / script)],
                       cwd=rundir, env=env, stdout=fh, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                       check=False)
    if not out.exists():
        said = [ln[len("retap: "):] for ln in log.read_text(errors="replace").splitlines() if ln.startswith("retap: ")]
        if said:  # the script stopped on purpose (magic/read_top.tcl: no such cell)
            raise RetapError(f"magic: {said[-1]}; see {log}")
        raise ToolFailed("magic", out.name, log)
    return time.monotonic() - t0


def drc(kit, gds, top: str, rundir=None) -> dict:
    """Magic drc(full) on `top`: {'errors': n, 'by_rule': {why: count}, 'seconds': t}."""
    gds = Path(gds)
    rundir = Path(rundir or gds.parent / "drc")
    out = rundir / "drc.txt"
    t = _magic(kit, "drc.tcl", gds, top, out, rundir)
    total, by_rule = read_drc(out.read_text(), out)
    return {"errors": total, "by_rule": by_rule, "seconds": round(t, 2), "report": str(out)}


def read_drc(text: str, path) -> tuple[int, dict]:
    """(total, {why: count}) from what magic/drc.tcl writes: one 'total N' line and a
    'rule N why' line per rule. No count, a second count, a line of another form, or rules
    listed beside a total of 0 raise: a garbled report is no verdict, never 0 errors."""
    total, by_rule = None, {}
    for line in text.splitlines():
        if not line.strip():
            continue
        f = line.split(" ", 2)
        if f[0] == "total" and len(f) == 2 and f[1].isdigit() and total is None:
            total = int(f[1])
        elif f[0] == "rule" and len(f) == 3 and f[1].isdigit() and f[2].strip():
            by_rule[f[2]] = by_rule.get(f[2], 0) + int(f[1])
        else:
            raise RetapError(f"magic DRC report {path}: unreadable line {line!r}")
    if total is None:
        raise ToolFailed("magic", "a DRC count", Path(path))
    if total == 0 and by_rule:
        raise RetapError(f"magic DRC report {path}: a total of 0 beside rules with errors ({', '.join(by_rule)})")
    return total, by_rule


def extract_lvs(kit, gds, top: str, rundir) -> tuple[Path, float]:
    """The layout's device netlist (ext2spice lvs) for netgen."""
    rundir = Path(rundir)
    out = rundir / f"{top}_layout.spice"
    t = _magic(kit, "lvs_extract.tcl", Path(gds), top, out, rundir)
    return out, t


_FLOATING = re.compile(r"\s*\*\*FLOATING\s*$")
_NODE_SUFFIX = re.compile(r"\.[nt]\d+$")  # extresist's points along a net: NET.n3, NET.t0
_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?(?:meg|[fpnumkgtFPNUMKGT])?")
NOTE = ("C from the .ext, each capacitance once (extresist's double count undone); R from extresist; "
        "supply nets keep their R")


def net_key(node: str) -> str:
    """The net a netlist node or .ext/.res.ext name belongs to: extresist's .nK/.tK suffix and
    Magic's trailing '#' of generated names dropped (ext2spice writes 'a_46_n106#' for a net
    without R, 'a_46_n106.t1' for the points of one with R)."""
    return _NODE_SUFFIX.sub("", node).rstrip("#")


def _quoted(line: str) -> list[str]:
    """A .ext line's fields, quotes dropped (Magic's node names hold no blanks)."""
    return [x.strip('"') for x in line.split()]


class ExtCaps:
    """The capacitances of a flat cell's .ext file, in farad.

    `node` lines carry each node's capacitance to the substrate node (`substrate` line), `cap`
    lines the coupling between two nodes; values times the `scale` line's second field are
    attofarad. Keys are net_key() names; `equiv` aliases fold into the node that has the line.
    """

    def __init__(self, path):
        self.path = Path(path)
        self.substrate = None
        self.names: dict = {}      # key -> the name as the .ext writes it
        self.ground: dict = {}     # key -> C to the substrate node
        self.pairs: dict = {}      # (key, key) sorted -> coupling C
        alias: dict = {}
        cscale = 1.0
        caps, equiv = [], []
        for ln in self.path.read_text().splitlines():
            if not ln or ln[0] not in "nscemu":
                continue
            f = _quoted(ln)
            kind = f[0]
            if kind == "scale":
                cscale = float(f[2])
            elif kind in ("use", "merge"):
                raise RetapError(f"{self.path}: a hierarchical .ext ({kind} line); retap's PEX reads flat "
                                 "cells only (one GDS cell)")
            elif kind == "substrate":
                self.substrate = net_key(f[1])
                self.names[self.substrate] = f[1]
            elif kind == "node":
                k = net_key(f[1])
                self.names[k] = f[1]
                self.ground[k] = self.ground.get(k, 0.0) + float(f[3]) * cscale * 1e-18
            elif kind == "cap":
                caps.append((f[1], f[2], float(f[3])))
            elif kind == "equiv":
                equiv.append((net_key(f[1]), net_key(f[2])))
        if self.substrate is None and self.ground:
            raise RetapError(f"{self.path}: node capacitance but no substrate line to hold it against")
        for a, b in equiv:  # the name without a node line is the alias
            if a in self.names and b not in self.names:
                alias[b] = a
            elif b in self.names and a not in self.names:
                alias[a] = b
        self.alias = alias
        for a, b, v in caps:
            a, b = (alias.get(net_key(x), net_key(x)) for x in (a, b))
            if a == b or v == 0:
                continue
            v *= cscale * 1e-18
            if self.substrate in (a, b):  # coupling to the substrate net is C to ground
                x = b if a == self.substrate else a
                self.ground[x] = self.ground.get(x, 0.0) + v
            else:
                key = tuple(sorted((a, b)))
                self.pairs[key] = self.pairs.get(key, 0.0) + v
        self.ground.pop(self.substrate, None)

    def c_per_net(self) -> dict:
        """Every capacitance summed on each of its nets (the substrate net included)."""
        out: dict = defaultdict(float)
        for n, v in self.ground.items():
            out[n] += v
            out[self.substrate] += v
        for (a, b), v in self.pairs.items():
            out[a] += v
            out[b] += v
        return dict(out)


def _res_nodes(path: Path) -> dict:
    """extresist's points of each net it split, {net key: [(node name, C)]}, from `rnode` lines.

    A named net's own node (the label's: 'inp', not 'inp.n3') may come several times, with
    negative C: extresist's correction so that the points' sum is the net's coupling sum. Those
    lines are summed per node and a negative sum counts as 0: the weights are the points'
    shares of the wiring."""
    per: dict = {}
    if path.is_file():
        cscale = 1.0
        for ln in path.read_text().splitlines():
            if ln.startswith("scale"):
                cscale = float(ln.split()[2])
            elif ln.startswith("rnode"):
                f = _quoted(ln)
                per[f[1]] = per.get(f[1], 0.0) + float(f[3]) * cscale * 1e-18
    out: dict = defaultdict(list)
    for node, c in per.items():
        out[net_key(node)].append((node, max(c, 0.0)))
    return out


def _parasitic_c(fields: list[str]) -> bool:
    """A two-node capacitor card with a plain value (not a capacitor device with a model)."""
    return len(fields) >= 4 and fields[0][0] in "cC" and _NUMBER.fullmatch(fields[3]) is not None


def joined_lines(lines: list[str]) -> list[str]:
    """SPICE lines with '+' continuations joined."""
    out: list[str] = []
    for ln in lines:
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:].strip()
        else:
            out.append(ln)
    return out


def card_nodes(fields: list[str]) -> list[str]:
    """The nodes of an X or M card: the fields before the first key=value, less the model."""
    toks = []
    for f in fields[1:]:
        if "=" in f:
            break
        toks.append(f)
    return toks[:-1]


def recount_c(text: str, ext: ExtCaps, res_nodes: dict) -> str:
    """ext2spice's netlist with every parasitic capacitor rewritten from the .ext (see pex())."""
    lines = text.splitlines()
    spice_nodes = {x for ln in lines if not ln.startswith("*") for x in ln.split() if "=" not in x}
    anchors = set()  # nodes a reduction keeps: the pins and every device terminal
    for ln in joined_lines(lines):
        f = ln.split()
        if f and f[0].lower() == ".subckt":
            anchors.update(f[2:])
        elif f and f[0][0] in "XxMm":
            anchors.update(card_nodes(f))
    also = defaultdict(list)
    for a, canonical in ext.alias.items():
        also[canonical].append(a)

    def plain(net):
        """The node ext2spice wrote for a net extresist left whole ('m2_0_148#')."""
        for name in (ext.names.get(net, net), *also[net]):
            for cand in (name, net_key(name)):
                if cand in spice_nodes:
                    return cand
        raise RetapError(f"{ext.path}: net {ext.names.get(net, net)!r} has capacitance but no node "
                         "in ext2spice's netlist")

    for net in res_nodes:
        if net not in ext.names and net not in ext.alias:
            raise RetapError(f"{ext.path}: extresist split net {net!r}, which the .ext does not name")

    @functools.cache
    def points(net):
        """[(node, weight)] where a net's C goes: extresist's points weighted by the C it gave
        them (their share of the net's wiring), or the one node of a net without R."""
        pts = res_nodes.get(net) or [r for a in also[net] for r in res_nodes.get(a, ())]
        if not pts:
            return [(plain(net), 1.0)]
        total = sum(c for _, c in pts)
        return [(n, c / total) for n, c in pts] if total > 0 else [(n, 1.0 / len(pts)) for n, _ in pts]

    @functools.cache
    def anchor(net):
        """Where a net's coupling capacitors go: its pin or device terminal with the largest
        share (a node retap.signoff.reduce keeps, so a pair stays one capacitor there), or
        its point with the largest share when it has none."""
        pts = points(net)
        return max([p for p in pts if p[0] in anchors] or pts, key=lambda p: p[1])[0]

    sub = plain(ext.substrate) if ext.substrate else "0"
    cards = []
    for net, c in sorted(ext.ground.items()):
        if c == 0:  # e.g. a poly resistor's body node, which ext2spice does not write
            continue
        for node, w in points(net):
            if c * w > 0:
                cards.append((node, sub, c * w))
    for (a, b), c in sorted(ext.pairs.items()):
        cards.append((anchor(a), anchor(b), c))
    body = [ln for ln in lines if not _parasitic_c(ln.split())]
    ends = next((k for k in range(len(body) - 1, -1, -1) if body[k].strip().lower().startswith(".ends")),
                len(body))
    new = [f"Cp{k} {a} {b} {c:.6e}" for k, (a, b, c) in enumerate(cards)]
    return "\n".join(body[:ends] + new + body[ends:]) + "\n"


def netlist_c(text: str) -> tuple[dict, dict]:
    """(C per net, C per net pair) of a netlist's parasitic capacitors, in farad, nodes folded
    into their nets with net_key(); a capacitor counts on both its nets."""
    per_net: dict = defaultdict(float)
    pairs: dict = defaultdict(float)
    for ln in text.splitlines():
        f = ln.split()
        if not f or ln.startswith("*") or not _parasitic_c(f):
            continue
        a, b = net_key(f[1]), net_key(f[2])
        if a == b:
            continue
        v = spice_value(f[3])
        per_net[a] += v
        per_net[b] += v
        pairs[tuple(sorted((a, b)))] += v
    return dict(per_net), dict(pairs)


def c_count_errors(text: str, ext: ExtCaps, rel: float = 0.01, abs_f: float = 1e-19) -> list[str]:
    """Where a netlist's capacitance differs from the .ext's: each net's total and each net
    pair's C (coupling, or to the substrate net) within `rel` (and `abs_f` farad). A side
    with no capacitance at all is a finding too: two empty readings would agree on nothing."""
    per_net, pairs = netlist_c(text)
    want_pairs = dict(ext.pairs)
    for n, v in ext.ground.items():
        key = tuple(sorted((n, ext.substrate)))
        want_pairs[key] = want_pairs.get(key, 0.0) + v
    bad = []
    if not any(want_pairs.values()):
        bad.append(f"{ext.path.name} holds no capacitance: nothing to check the netlist against")
    if not any(pairs.values()):
        bad.append("the netlist holds no parasitic capacitor")
    for what, got, want in (("net", per_net, ext.c_per_net()), ("pair", pairs, want_pairs)):
        for k in sorted(set(got) | set(want), key=str):
            g, w = got.get(k, 0.0), want.get(k, 0.0)
            if abs(g - w) > max(rel * abs(w), abs_f):
                bad.append(f"{what} {k}: netlist {g * 1e15:.5g} fF, .ext {w * 1e15:.5g} fF")
    return bad


def count_once(raw_text: str, ext_path, res_ext_path=None) -> tuple[str, ExtCaps]:
    """ext2spice's netlist (extresist on) with each capacitance counted once, and the .ext's
    capacitances it was checked against; raises RetapError where they differ (see pex())."""
    ext = ExtCaps(ext_path)
    # ngspice rejects the trailing "**FLOATING" remarks Magic writes on unconnected nodes
    text = "\n".join(_FLOATING.sub("", ln) for ln in raw_text.splitlines()) + "\n"
    res_ext_path = Path(res_ext_path) if res_ext_path else Path(ext_path).with_suffix(".res.ext")
    text = recount_c(text, ext, _res_nodes(res_ext_path))
    bad = c_count_errors(text, ext)
    if bad:
        raise RetapError(f"the netlist's C differs from {Path(ext_path).name} on {len(bad)} nets or "
                         f"net pairs, e.g. {'; '.join(bad[:3])}")
    return text, ext


def style_tag(style: str) -> str:
    """A short name for an extraction style, for folder names: ngspice(hrhc) -> hrhc,
    ngspice() -> nom."""
    inner = style[style.find("(") + 1: style.rfind(")")] if "(" in style else style
    return inner or "nom"


def pex(kit, gds, top: str, rundir=None, style: str | None = None) -> dict:
    """R/C extraction of a flat cell: {'path', 'raw_path', 'ext_path', 'r_count', 'c_count',
    'c_per_net', 'ext_c_per_net', 'seconds', 'note', 'style'}. `style`: the tech file's
    extraction style (the R/C corner, kit.pairing(process)['extraction']; None: the tech
    file's default, ngspice()). c_per_net (from the netlist written) and
    ext_c_per_net (from Magic's .ext) sum, in farad, every capacitor touching a net, a coupling
    capacitor on both its nets, the substrate net (vss) included; keys are net_key() names
    (no .tK/.nK suffix, no trailing '#').

    The netlist counts each capacitance once. Magic 8.3.629's `extresist` mishandles coupling
    capacitance (Magic issue 550): it shares each net's *coupling* sum out over the points
    (.tK/.nK) it splits the net into, as C to the substrate, and ext2spice writes that as
    grounded C. On named nets ext2spice also keeps the coupling capacitors and the net's .ext
    substrate C, plus a negative correction extresist writes on the label's node, which it
    drops when the sum goes negative (so 'inp' of the 32-tap line came out at 1.6x its .ext
    C and 'out' at 3x); on nets with generated names (killnode) it drops the coupling
    capacitors and the substrate C (a tap net came out at 0.72x). The .ext itself is right
    (two 0.14 um met2 tracks 0.23 um apart: 94 aF/um of coupling; a field solver gives 99).

    So the devices and the R network stay ext2spice's (every net extresist split, the supply
    nets included, keeps its R) and every parasitic capacitor is written anew from the .ext
    (recount_c), where extresist's points only say where on a net its C sits:
    - a net's C to the substrate node (its `node` C, plus a `cap` to the substrate net) is
      shared over the net's points in proportion to the C extresist gave each (their share of
      the wiring; negative corrections count as 0), or sits on the net's one node when
      extresist left it whole;
    - each `cap` between two nets is one capacitor with the .ext value, on each net's pin or
      device terminal with the largest share: nodes that retap.signoff.reduce keeps, so the
      pair stays one capacitor after the reduction (on an internal point, each elimination
      would split it over the point's neighbours: 75,000 capacitors instead of 10,000 on the
      32-tap line). Spreading a pair over both nets' points would need n*m capacitors.
    The netlist's C per net and per net pair is then checked against the .ext
    (c_count_errors); a difference raises: a netlist that miscounts must not be simulated.
    """
    gds = Path(gds)
    rundir = Path(rundir or gds.parent / "pex")
    raw = rundir / f"{top}_pex_raw.spice"
    style = style or kit.pairing("tt")["extraction"]
    t = _magic(kit, "pex.tcl", gds, top, raw, rundir, {"RETAP_EXTRACT_STYLE": style})
    ext_path = rundir / f"{top}.ext"
    if not ext_path.is_file():
        raise ToolFailed("magic", ext_path.name, rundir / "pex.log")
    try:
        text, ext = count_once(raw.read_text(), ext_path, rundir / f"{top}.res.ext")
    except RetapError as e:
        raise RetapError(f"PEX of {top}: {e}") from None
    path = rundir / f"{top}_pex.spice"
    path.write_text(text)
    r_count = c_count = 0
    for ln in text.splitlines():
        f = ln.split()
        if not f or ln.startswith("*"):
            continue
        if f[0][0] in "Rr" and len(f) >= 4:
            r_count += 1
        elif _parasitic_c(f):
            c_count += 1
    return {"path": str(path), "raw_path": str(raw), "ext_path": str(ext_path), "r_count": r_count,
            "c_count": c_count, "c_per_net": netlist_c(text)[0], "ext_c_per_net": ext.c_per_net(),
            "seconds": round(t, 2), "note": NOTE, "style": style}


_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_value(text: str) -> float:
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkgt])?.*", text.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * _SUFFIX.get(m.group(2) or "", 1.0)
