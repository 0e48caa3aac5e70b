"""Self-biased differential delay cell with symmetric loads (Maneatis style).

Stage: NMOS pair on a tail biased by ``vbn``; each output is loaded by a diode-connected
PMOS in parallel with an equal PMOS whose gate is ``vctrl``. The pair's I-V is then
symmetric about the mid swing, so the output swings from vdd down to vctrl and supply
noise appears as common mode. Delay rises with vctrl (smaller load overdrive, less tail
current): Kvcdl is positive.

Bias: a replica half-stage (loads, one input device held on, tail) and an amplifier that
drives ``vbn`` until the replica's low level equals vctrl. The amplifier is a tail-less NMOS
pair with a PMOS mirror: on SKY130 the PMOS threshold (about 1 V) puts vctrl at 0.3-0.8 V,
too low for a tailed NMOS pair and for any PMOS pair; without a tail the pair keeps its
gain down to sub-threshold levels and the loop only has to balance two equal devices.

Tap: the stage's swing is vdd..vctrl, not rail to rail, so each tap goes through ``tap``:
a PMOS-input current-mirror converter (one branch conducts at a time, half a branch current
on average) and an inverter that restores full swing for the interpolator.
"""
from __future__ import annotations

from retap.cells.base import Cell, Device
from retap.cells.sizes import resolve
from retap.kits import Kit

DIFFERENTIAL = True

# Device sizes in um. Why these values:
#  - pair: short and narrow; its gate is most of the next stage's load.
#  - tail: long channel so vbn sets the current with little dependence on the tail node.
#  - loads: L above minimum keeps the symmetric I-V while vctrl moves; W is small because
#    every load's drain and the diode's gate load the output: the SKY130 line at 195.3 ps
#    drew 1.25 mA with 1.5 um loads and 0.75 mA with 0.6 um ones (32 taps, typical).
#  - amp: long narrow devices keep its current below a microampere at the high end of vctrl.
#  - conv: its PMOS gates load the stage and one branch conducts at a time: L a little above
#    minimum keeps that current to a few uA per tap and still follows 195 ps edges.
DEFAULT_SIZES = {
    "sky130": dict(
        w_pair=0.6, l_pair=0.15,
        w_tail=0.6, l_tail=0.5,
        w_load=0.6, l_load=0.3,
        w_amp=0.42, l_amp=2.0, w_ampp=0.84, l_ampp=1.0,
        w_convp=0.42, l_convp=0.35, w_convn=0.42, l_convn=0.3,
        w_invn=0.42, w_invp=0.84, l_inv=0.15,
    ),
    "sg13g2": dict(
        w_pair=0.5, l_pair=0.13,
        w_tail=0.5, l_tail=0.5,
        w_load=0.5, l_load=0.3,
        w_amp=0.3, l_amp=2.0, w_ampp=0.6, l_ampp=1.0,
        w_convp=0.3, l_convp=0.25, w_convn=0.3, l_convn=0.3,
        w_invn=0.3, w_invp=0.6, l_inv=0.13,
    ),
}

# Devices whose size sets the delay: tail (current) and loads (swing/current relation).

# vctrl window the pump has to deliver, as headroom from each rail (V): the pump's
# current sources need about this much drain voltage to stay in saturation.
VCTRL_HEADROOM_V = {"sky130": 0.2, "sg13g2": 0.15}


def sizes(kit: Kit, **overrides) -> dict:
    return resolve(DEFAULT_SIZES, kit.name, overrides, "diff")


def stage(kit: Kit, **overrides) -> Cell:
    s = sizes(kit, **overrides)
    n, p = "nmos", "pmos"
    dev = (
        Device("MN1", n, ("outn", "inp", "tail", "vss"), s["w_pair"], s["l_pair"]),
        Device("MN2", n, ("outp", "inn", "tail", "vss"), s["w_pair"], s["l_pair"]),
        Device("MT", n, ("tail", "vbn", "vss", "vss"), s["w_tail"], s["l_tail"]),
        Device("MPDN", p, ("outn", "outn", "vdd", "vdd"), s["w_load"], s["l_load"]),
        Device("MPBN", p, ("outn", "vctrl", "vdd", "vdd"), s["w_load"], s["l_load"]),
        Device("MPDP", p, ("outp", "outp", "vdd", "vdd"), s["w_load"], s["l_load"]),
        Device("MPBP", p, ("outp", "vctrl", "vdd", "vdd"), s["w_load"], s["l_load"]),
    )
    return Cell("diff_stage", ("inp", "inn", "outp", "outn", "vctrl", "vbn", "vdd", "vss"),
                dev, params=s)


def bias(kit: Kit, **overrides) -> Cell:
    s = sizes(kit, **overrides)
    n, p = "nmos", "pmos"
    dev = (
        # replica half-stage: input device fully on, so all tail current flows in one load
        Device("MRD", p, ("vrep", "vrep", "vdd", "vdd"), s["w_load"], s["l_load"]),
        Device("MRB", p, ("vrep", "vctrl", "vdd", "vdd"), s["w_load"], s["l_load"]),
        Device("MRN", n, ("vrep", "vdd", "rtail", "vss"), s["w_pair"], s["l_pair"]),
        Device("MRT", n, ("rtail", "vbn", "vss", "vss"), s["w_tail"], s["l_tail"]),
        # amplifier: vbn rises when vrep > vctrl (replica current too small)
        Device("MA1", n, ("amir", "vrep", "vss", "vss"), s["w_amp"], s["l_amp"]),
        Device("MA2", n, ("vbn", "vctrl", "vss", "vss"), s["w_amp"], s["l_amp"]),
        Device("MA3", p, ("amir", "amir", "vdd", "vdd"), s["w_ampp"], s["l_ampp"]),
        Device("MA4", p, ("vbn", "amir", "vdd", "vdd"), s["w_ampp"], s["l_ampp"]),
    )
    return Cell("diff_bias", ("vctrl", "vbn", "vdd", "vss"), dev, params=s)


def tap(kit: Kit, **overrides) -> Cell:
    """Differential-to-single-ended tap converter: ``out`` follows ``inp`` at full swing."""
    s = sizes(kit, **overrides)
    n, p = "nmos", "pmos"
    dev = (
        Device("MCA", p, ("na", "inn", "vdd", "vdd"), s["w_convp"], s["l_convp"]),
        Device("MCNA", n, ("na", "na", "vss", "vss"), s["w_convn"], s["l_convn"]),
        Device("MCB", p, ("nb", "inp", "vdd", "vdd"), s["w_convp"], s["l_convp"]),
        Device("MCNB", n, ("nb", "na", "vss", "vss"), s["w_convn"], s["l_convn"]),
        Device("MIN", n, ("out", "nb", "vss", "vss"), s["w_invn"], s["l_inv"]),
        Device("MIP", p, ("out", "nb", "vdd", "vdd"), s["w_invp"], s["l_inv"]),
    )
    return Cell("diff_tap", ("inp", "inn", "out", "vdd", "vss"), dev, params=s)


def splitter(kit: Kit, **overrides) -> Cell:
    """Single-ended clock to a complementary pair for the leading dummy (one vs two inverters;
    the skew between them is cleaned up by the dummies)."""
    s = sizes(kit, **overrides)
    wn, wp, li = s["w_invn"], s["w_invp"], s["l_inv"]
    dev = (
        Device("MN1", "nmos", ("inn", "inp", "vss", "vss"), wn, li),
        Device("MP1", "pmos", ("inn", "inp", "vdd", "vdd"), wp, li),
        Device("MN2", "nmos", ("x", "inp", "vss", "vss"), wn, li),
        Device("MP2", "pmos", ("x", "inp", "vdd", "vdd"), wp, li),
        Device("MN3", "nmos", ("outp", "x", "vss", "vss"), wn, li),
        Device("MP3", "pmos", ("outp", "x", "vdd", "vdd"), wp, li),
    )
    return Cell("diff_split", ("inp", "outp", "inn", "vdd", "vss"), dev, params=s)


def line(kit: Kit, *, sizes: dict | None = None, interp_sizes: dict | None = None,
         n_taps: int = 32, n_dummy: int = 2, name: str | None = None) -> Cell:
    """The differential line with the same pins and node names as ``line.line``.

    Every stage output pair feeds a ``tap`` converter; the converter outputs carry the
    single-ended names of ``line.line`` (``t{k}``, ``out``, ``dl*``, ``dr*``) and the
    interpolator joins neighbouring converter outputs, so the template and the
    characterisation read this line exactly like a single-ended one.
    """
    from retap.cells import interp
    from retap.cells.base import Instance
    from retap.cells.line import node_names

    sz = sizes or {}
    st, bi, tp, sp = stage(kit, **sz), bias(kit, **sz), tap(kit, **sz), splitter(kit, **sz)
    seg = interp.segment(kit, **(interp_sizes or {}))
    nodes = node_names(n_taps, n_dummy)
    first_tap = nodes.index("t0")
    insts = [Instance("BIAS", bi, ("vctrl", "vbn", "vdd", "vss")),
             Instance("SPLIT", sp, ("inp", "inp_p", "inp_n", "vdd", "vss"))]
    diff = {"inp": ("inp_p", "inp_n")}
    for i in range(1, len(nodes)):
        k = i - first_tap - 1
        label = f"S{k}" if 0 <= k < n_taps else f"D{i}"
        ip, inn = diff[nodes[i - 1]]
        op, on = f"{nodes[i]}_p", f"{nodes[i]}_n"
        diff[nodes[i]] = (op, on)
        insts.append(Instance(label, st, (ip, inn, op, on, "vctrl", "vbn", "vdd", "vss")))
        insts.append(Instance(f"C{label}", tp, (op, on, nodes[i], "vdd", "vss")))
    for i in range(1, len(nodes) - 1):
        k = i - first_tap
        subs = [f"sub{interp.SUBTAPS * k + j}" if 0 <= k < n_taps else f"xs{i}_{j}" for j in range(interp.SUBTAPS)]
        insts.append(Instance(f"I{k}" if 0 <= k < n_taps else f"ID{i}", seg,
                              (nodes[i], nodes[i + 1], *subs, "vdd", "vss")))
    pins = ("inp", "out", "vctrl", "vdd", "vss", *[f"sub{i}" for i in range(interp.SUBTAPS * n_taps)])
    return Cell(name or f"{st.name}_line{n_taps}", pins, (), tuple(insts),
                params={"n_taps": n_taps, "n_dummy": n_dummy, "stage": st.params, "interp": seg.params})
