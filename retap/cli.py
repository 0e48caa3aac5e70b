"""Command line: ``python -m retap <verb>``. Every verb has --help.

Bad input exits 2 with one line naming the field; a failed check exits 1.
"""
from __future__ import annotations

import argparse
import importlib
import json
import math
import sys

from retap.errors import InputError, RetapError

# Verbs living in their own concern's module; each module has add_parser(subparsers).
PLUGIN_VERBS = ("retap.benches.characterize", "retap.spec.gate", "retap.study.handover.build")
PLUGIN_VERBS += ("retap.study.study",)


def _number(flag: str, value, unit: str, *, low: float = 0.0, strict: bool = True, high: float | None = None,
            high_name: str = "") -> None:
    """InputError naming `flag` unless `value` is finite and above `low` (at or above when not
    ``strict``) and at most `high`; None (an option not given) passes."""
    if value is None:
        return
    rule = f"a finite number {'>' if strict else '>='} {low:g}" + (f" and <= {high_name} ({high:g})" if high is not None
                                                                    else "") + f", {unit}"
    if not math.isfinite(value):
        raise InputError(flag, f"{value!r} is not a finite number", rule)
    if value < low or (strict and value == low) or (high is not None and value > high):
        raise InputError(flag, f"{value:g} is out of range", rule)


def _loop_inputs(args) -> None:
    for flag, unit in (("t_ref", "s"), ("icp", "A"), ("c_filter", "F"), ("kvcdl", "s/V"), ("vdd", "V")):
        _number("--" + flag.replace("_", "-"), getattr(args, flag), unit)
    _number("--cd", args.cd, "F", strict=False)
    _number("--vcont", args.vcont, "V", strict=False, high=args.vdd, high_name="--vdd")


def _filter_inputs(args) -> None:
    for flag, unit in (("kvcdl", "s/V"), ("icp", "A"), ("charge_per_cycle", "C"), ("filter_area_um2", "um2"),
                       ("t_ref", "s"), ("jpp_max", "s"), ("lock_max", "s")):
        _number("--" + flag.replace("_", "-"), getattr(args, flag), unit)
    _number("--delay-span", args.delay_span, "s", strict=False)


def _loop(args) -> int:
    from retap.loop import charge_sharing_step, jitter_pp, omega_n, tau, tracking_slope
    from retap.loop.design import design_filter  # noqa: F401  (import check)
    _loop_inputs(args)
    out = {
        "omega_n": omega_n(args.t_ref, args.icp, args.c_filter, args.kvcdl),
        "tau": tau(args.t_ref, args.icp, args.c_filter, args.kvcdl),
        "slope": tracking_slope(args.icp, args.c_filter, args.kvcdl),
        "jpp": jitter_pp(args.t_ref, args.icp, args.c_filter, args.kvcdl),
    }
    if args.cd is not None:
        out["charge_sharing_step"] = charge_sharing_step(args.c_filter, args.cd, args.vdd, args.vcont)
    if args.json:
        print(json.dumps(out))
    else:
        for k, v in out.items():
            print(f"{k:20s} {v:.6g}")
    return 0


def _filter(args) -> int:
    from retap.kits import get_kit
    from retap.loop.design import design_filter, icp_for_area
    _filter_inputs(args)
    kit = get_kit(args.kit)
    icp = args.icp
    if args.charge_per_cycle is not None:
        icp = args.charge_per_cycle / args.t_ref
    if icp is None:
        icp = icp_for_area(kit, args.kvcdl, args.filter_area_um2, t_ref=args.t_ref, jpp_max=args.jpp_max)
    d = design_filter(kit, args.kvcdl, icp, t_ref=args.t_ref, jpp_max=args.jpp_max, lock_max=args.lock_max,
                      delay_span=args.delay_span)
    if args.json:
        print(json.dumps(d.as_dict()))
    else:
        print(f"kit {d.kit}: Kvcdl {d.kvcdl_s_per_v*1e9:.3g} ns/V, Icp {d.icp_a*1e9:.4g} nA")
        print(f"  C_filter {d.c_filter_f*1e12:.4g} pF ({d.mim_units} x {d.mim_side_um:g} um square {d.mim_device}), "
              f"plate area {d.area_um2:.0f} um2")
        print(f"  Jpp {d.jpp_s*1e12:.3g} ps, tau {d.tau_s*1e6:.3g} us")
        print(f"  lock: {d.lock_time_fine_s*1e6:.3g} us on Icp alone; {d.lock_time_s*1e6:.3g} us with "
              f"Icp_acq {d.icp_acq_a*1e9:.4g} nA ({d.scheme})")
    return 0


def _check(args) -> int:
    from retap.spec.check import check, load_results, passed, render
    res = load_results(args.results)
    verdicts = check(res, only_measured=args.only_measured)
    print(f"{args.results}: kit {res.get('kit', '?')}, cell {res.get('cell', '?')}")
    print(render(verdicts))
    ok = passed(verdicts, only_measured=args.only_measured)
    nfail = sum(v.status != "PASS" for v in verdicts)
    print(f"check: {'PASS' if ok else 'FAIL'} ({len(verdicts) - nfail} pass, {nfail} not passing)")
    return 0 if ok else 1


def _validate(args) -> int:
    from retap import runcfg
    run = runcfg.load(args.run)
    print(f"kit {run.kit.name}, cell {run.cell}, f_ref {run.f_ref_hz/1e6:g} MHz, "
          f"vdd {run.vdd_nominal_v:g} V +-{run.vdd_tolerance:.0%}, {len(run.corners)} corners, "
          f"{len(run.seeds)} seeds")
    for c in run.corners:
        print(f"  {c.name}: vdd {run.vdd(c):g} V")
    return 0


def _doctor(args) -> int:
    from retap.kits import KITS
    from retap.util import require_tool
    for tool in ("ngspice", "magic", "netgen", "klayout", "openvaf"):
        print(f"  {tool:8s} {require_tool(tool)}")
    for kit in KITS.values():
        print(f"  {kit.name:8s} {kit.root()}")
    return 0


def _signoff(args) -> int:
    from retap.kits import get_kit
    kit = get_kit(args.kit)
    mod = importlib.import_module(f"retap.signoff.{kit.name}")
    return mod.main(args.block or [])


def _run(args) -> int:
    from retap import runcfg
    from retap.study.main import main_job
    run = runcfg.load(args.run) if args.run else runcfg.default()
    return main_job(run, cells=args.cells)


def build_parser() -> argparse.ArgumentParser:
    p = argparse.ArgumentParser(prog="python -m retap", description=__doc__.splitlines()[0])
    sub = p.add_subparsers(dest="verb", required=True, metavar="VERB")

    s = sub.add_parser("loop", help="bang-bang loop figures from T, Icp, C, Kvcdl (SI units)")
    s.add_argument("--t-ref", type=float, required=True, help="reference period, s")
    s.add_argument("--icp", type=float, required=True, help="pump current, A")
    s.add_argument("--c-filter", type=float, required=True, help="filter capacitor, F")
    s.add_argument("--kvcdl", type=float, required=True, help="line gain, s/V")
    s.add_argument("--cd", type=float, help="pump switch-node capacitance for the charge-sharing step, F")
    s.add_argument("--vdd", type=float, default=1.8, help="supply for the charge-sharing step, V")
    s.add_argument("--vcont", type=float, default=0.9, help="control voltage for the charge-sharing step, V")
    s.add_argument("--json", action="store_true", help="print one JSON object")
    s.set_defaults(func=_loop)

    s = sub.add_parser("filter", help="smallest MiM filter capacitor meeting jitter, and the lock-time scheme")
    s.add_argument("--kit", required=True, help="sky130 | sg13g2")
    s.add_argument("--kvcdl", type=float, required=True, help="line gain at the lock point, s/V")
    g = s.add_mutually_exclusive_group(required=True)
    g.add_argument("--icp", type=float, help="pump current, A")
    g.add_argument("--charge-per-cycle", type=float, help="pump charge per reference cycle, C (Icp = Q/T)")
    g.add_argument("--filter-area-um2", type=float, help="area for the capacitor; the largest Icp that fits is used")
    s.add_argument("--t-ref", type=float, default=1 / 160e6, help="reference period, s (default 1/160 MHz)")
    s.add_argument("--jpp-max", type=float, default=2e-12, help="peak-to-peak jitter limit, s")
    s.add_argument("--lock-max", type=float, default=20e-6, help="lock-time limit, s")
    s.add_argument("--delay-span", type=float, default=3e-9,
                   help="delay the start-up ramps through (period minus minimum line delay), s")
    s.add_argument("--json", action="store_true", help="print one JSON object")
    s.set_defaults(func=_filter)

    s = sub.add_parser("check", help="hold a results file against spec/table.csv")
    s.add_argument("results", help="results JSON")
    s.add_argument("--only-measured", action="store_true",
                   help="judge only the rows present (a partial run); unmeasured rows are listed, not failed")
    s.set_defaults(func=_check)

    s = sub.add_parser("validate", help="read a run description (YAML) and list its corners")
    s.add_argument("run", help="run YAML, e.g. tests/cases/sky130_short.yaml")
    s.set_defaults(func=_validate)

    s = sub.add_parser("run", help="the main job on a run description (default: SKY130, typical corner)")
    s.add_argument("run", nargs="?", help="run YAML (default: embedded SKY130 typical)")
    s.add_argument("--cells", nargs="+", default=None, help="delay cells (default: the run's cell)")
    s.set_defaults(func=_run)

    s = sub.add_parser("signoff", help="DRC, LVS and extraction of generated blocks; writes build/<kit>/<block>/signoff.json")
    s.add_argument("--kit", required=True, help="sky130 | sg13g2")
    s.add_argument("--block", nargs="*", help="blocks to sign off (default: every block of the kit)")
    s.set_defaults(func=_signoff)

    s = sub.add_parser("doctor", help="check that $PDK_ROOT holds both kits and the tools are on PATH")
    s.set_defaults(func=_doctor)

    for mod in PLUGIN_VERBS:
        try:
            importlib.import_module(mod).add_parser(sub)
        except ModuleNotFoundError as e:
            if e.name != mod:
                raise
    return p


def main(argv=None) -> int:
    args = build_parser().parse_args(argv)
    try:
        return args.func(args)
    except RetapError as e:
        print(f"retap {args.verb}: error: {e}", file=sys.stderr)
        return e.exit_status


if __name__ == "__main__":
    sys.exit(main())
