"""IHP SG13G2 (ihp-sg13g2 as installed under $PDK_ROOT)."""
from retap.kits.base import Kit

KIT = Kit(
    name="sg13g2",
    pdk_dir="ihp-sg13g2",
    devices={
        "nmos": "sg13_lv_nmos",
        "pmos": "sg13_lv_pmos",
        "res": "rppd",
        "mim": "cap_cmim",
    },
    vdd_nominal_v=1.2,
    vdd_tolerance=0.10,
    # lv devices are specified for 1.2 V +10 %.
    vdd_max_v=1.32,
    temps_c=(-40.0, 27.0, 125.0),
    processes=("tt", "ss", "ff", "sf", "fs"),
    mim={"device": "cap_cmim", "density_f_per_um2": 1.5e-15,
         "min_side_um": 1.14, "max_side_um": 75.0, "pins": ("PLUS", "MINUS")},
    res={"device": "rppd", "sheet_ohm_per_sq": 260.0, "widths_um": (0.5, 1.0, 2.0),
         "pins": ("1", "2", "bn")},
    model={
        "libs": [
            {"file": "libs.tech/ngspice/models/cornerMOSlv.lib", "section": "mos_{process}{mm}"},
            {"file": "libs.tech/ngspice/models/cornerRES.lib", "section": "res_typ"},
            {"file": "libs.tech/ngspice/models/cornerCAP.lib", "section": "cap_typ"},
        ],
        "mismatch_suffix": "_mismatch",
        # The kit's .spiceinit loads the PSP OSDI models and builds paths from $PDK.
        "spiceinit": "libs.tech/ngspice/.spiceinit",
        "env": {"PDK": "ihp-sg13g2"},
        "subckt_prefix": "X",
    },
    mismatch={
        "mechanism": "library sections mos_<corner>_mismatch: per-instance agauss on w, l, delvto, "
                     "enabled by the instance parameter mm_ok=1",
        "resample": "mc_source",
        "instance_param": "mm_ok=1",
    },
    layers={
        "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "metal1_pin": (8, 2),
        "metal1_label": (8, 25), "psd": (14, 0), "nwell": (31, 0), "salblock": (28, 0),
        "polyres": (128, 0), "extblock": (111, 0), "mim": (36, 0), "vmim": (129, 0),
        "via1": (19, 0), "metal2": (10, 0), "metal2_pin": (10, 2), "metal2_label": (10, 25),
        "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0),
        "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    },
    instance_format={
        "nmos": "X{name} {nets} {model} w={w}u l={l}u ng={nf} m={m}",
        "pmos": "X{name} {nets} {model} w={w}u l={l}u ng={nf} m={m}",
        "res": "X{name} {nets} {model} w={w}u l={l}u m={m}",
        "mim": "X{name} {nets} {model} w={w}u l={l}u m={m}",
    },
    sources={
        "devices": "libs.tech/ngspice/models/sg13g2_moslv_mod.lib, resistors_mod.lib, capacitors_mod.lib",
        "mim.density_f_per_um2": "libs.tech/ngspice/models/cornerCAP.lib: cap_carea = 1.5E-15",
        "res.sheet_ohm_per_sq": "libs.tech/ngspice/models/cornerRES.lib: rsh_rppd = 260.0 (res_typ)",
        "model": "libs.tech/ngspice/models/cornerMOSlv.lib sections mos_tt ss ff sf fs",
        "mismatch": "libs.tech/ngspice/models/cornerMOSlv.lib (.LIB mos_tt_mismatch)",
        "layers": "libs.tech/klayout/tech/sg13g2.lyp; LVS deck layer definitions",
        "vdd": "the brief (1.2 V +-10 %); SG13G2 process spec for lv devices",
    },
)
