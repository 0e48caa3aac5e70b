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
            # the R/C corner paired with the process corner (rc_corners); without the mismatch
            # suffix even for mismatch runs (see mismatch: res_typ_mismatch is not loaded)
            {"file": "libs.tech/ngspice/models/cornerRES.lib", "section": "{res}"},
            {"file": "libs.tech/ngspice/models/cornerCAP.lib", "section": "{cap}"},
        ],
        "mismatch_suffix": "_mismatch",
        # The kit's .spiceinit loads the PSP OSDI models and builds paths from $PDK.
        "spiceinit": "libs.tech/ngspice/.spiceinit",
        "env": {"PDK": "ihp-sg13g2"},
        "subckt_prefix": "X",
        # the kit's .spiceinit: "KLU solver still do not work correctly for every simulation"
        "klu": False,
    },
    mismatch={
        "mechanism": "library sections mos_<corner>_mismatch: per-instance agauss on w, l, delvto, "
                     "enabled by the instance parameter mm_ok=1",
        "resample": "mc_source",
        "instance_param": "mm_ok=1",
        # sigma(delvto) = avt / sqrt(m W L); the resistor mismatch section (res_typ_mismatch) is not
        # loaded: with it some seeds give no operating point for the interpolated line.
        "avt_v_um": {"nmos": 3.9e-3, "pmos": 2.2e-3},
        "avt_source": "libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib: sg13g2_lv_nmos_delvto_mm; "
                      "sg13g2_moslv_mod_mismatch.lib delvto=agauss(0, delvto_mm/sqrt(m*l*w*1e12), 1)",
    },
    layers={
        "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "metal1_pin": (8, 2),
        "metal1_label": (8, 25), "psd": (14, 0), "nwell": (31, 0), "salblock": (28, 0),
        "polyres": (128, 0), "extblock": (111, 0), "mim": (36, 0), "vmim": (129, 0),
        "via1": (19, 0), "metal2": (10, 0), "metal2_pin": (10, 2), "metal2_label": (10, 25),
        "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0),
        "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
        "metal3_pin": (30, 2), "metal3_label": (30, 25), "metal4_pin": (50, 2), "metal4_label": (50, 25),
        "metal5_pin": (67, 2), "metal5_label": (67, 25), "topmetal1_pin": (126, 2), "topmetal1_label": (126, 25),
    },
    wiring=("metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5", "topvia1", "topmetal1"),
    instance_format={
        # the PSP models read w as the total width and split it over ng fingers
        "nmos": "X{name} {nets} {model} w={wt}u l={l}u ng={nf} m={m}",
        "pmos": "X{name} {nets} {model} w={wt}u l={l}u ng={nf} m={m}",
        "res": "X{name} {nets} {model} w={w}u l={l}u m={m}",
        "mim": "X{name} {nets} {model} w={w}u l={l}u m={m}",
    },
    # Design rules by their manual names (values in um, areas in um2), only those the generators use.
    rules={
        "grid": 0.005,
        "Act_a": 0.15, "Act_b": 0.21,  # Activ width, space
        "Gat_a": 0.13, "Gat_b": 0.18, "Gat_c": 0.18, "Gat_d": 0.07,  # GatPoly width, space, endcap, to Activ
        "Cnt_a": 0.16, "Cnt_b": 0.18, "Cnt_c": 0.07, "Cnt_d": 0.07, "Cnt_e": 0.14, "Cnt_f": 0.11,
        "pSD_c": 0.18, "pSD_c1": 0.03, "pSD_d": 0.18, "pSD_i": 0.3,
        "NW_a": 0.62, "NW_b": 0.62, "NW_c": 0.31, "NW_d": 0.31, "NW_e": 0.24, "NW_f": 0.24,
        "Sal_c": 0.2, "Sal_e": 0.2, "EXTB_a": 0.31, "EXTB_b": 0.31,
        "Rppd_a": 0.5, "Rppd_b": 0.18, "Rppd_c": 0.2,
        "M1_a": 0.16, "M1_b": 0.18, "M1_c1": 0.05, "M1_d": 0.09,
        "V1_a": 0.19, "V1_b": 0.22, "V1_c": 0.01, "V1_c1": 0.05,
        "Vn_a": 0.19, "Vn_b": 0.22, "Vn_c": 0.005, "Vn_c1": 0.05,
        "Mn_a": 0.2, "Mn_b": 0.21, "Mn_c1": 0.05, "Mn_d": 0.144,
        "TV1_a": 0.42, "TV1_b": 0.42, "TV1_c": 0.1, "TV1_d": 0.42,
        "TM1_a": 1.64, "TM1_b": 1.64,
        "Mim_a": 1.14, "Mim_b": 0.6, "Mim_c": 0.6, "Mim_d": 0.36, "Mim_e": 0.6,
        "LU_a": 20.0,
    },
    pex={"itf": "libs.tech/parasitics/itf/sg13g2_typ.itf",
         # generic layer name -> ITF conductor / via name, for the klayout.db fallback estimate
         "conductors": {"gatpoly": "GatPoly", "metal1": "Metal1", "metal2": "Metal2", "metal3": "Metal3",
                        "metal4": "Metal4", "metal5": "Metal5", "topmetal1": "TopMetal1"},
         "vias": {"cont": ("gatpoly", "metal1"), "via1": ("metal1", "metal2"), "via2": ("metal2", "metal3"),
                  "via3": ("metal3", "metal4"), "via4": ("metal4", "metal5"), "topvia1": ("metal5", "topmetal1")}},
    # klayout-pex 2.5D R and C by default. Its 2.5D engine grows much faster than the layout
    # (measured here under load: the 56-transistor detector 126 s, the 611-transistor sequencer
    # 1539 s; the diff and regulated 32-tap lines finish, 1881 s and 836 s), so the core (the
    # 32-tap line and all the loop's blocks) and the MiM filter take the klayout.db wire-RC
    # estimate from the kit's ITF (pex above): stated here, and recorded as an estimate.
    pex_engines={
        "default": {"engine": "kpex", "level": "extracted"},
        "core": {"engine": "wire_rc", "level": "estimate",
                 "why": "kpex 2.5D ran past 63 min on the core (26 min on the sequencer alone)"},
        "filter": {"engine": "wire_rc", "level": "estimate",
                   "why": "kpex 2.5D ran past 19 min on the filter's Vmim arrays"},
    },
    # Process corner -> R model corner (cornerRES.lib section), C model corner (cornerCAP.lib
    # section) and extraction corner (ITF). Slow with the high-R/high-C end (res_wcs, cap_wcs),
    # fast with the low end (res_bcs, cap_bcs), typical and the skewed FET corners with typical.
    rc_corners={
        "pairs": {
            "tt": {"res": "res_typ", "cap": "cap_typ", "extraction": "typ"},
            "ss": {"res": "res_wcs", "cap": "cap_wcs", "extraction": "typ"},
            "ff": {"res": "res_bcs", "cap": "cap_bcs", "extraction": "typ"},
            "sf": {"res": "res_typ", "cap": "cap_typ", "extraction": "typ"},
            "fs": {"res": "res_typ", "cap": "cap_typ", "extraction": "typ"},
        },
        # where each R/C corner's value is read (the devices the design uses: rppd, cap_cmim)
        "res": {"file": "libs.tech/ngspice/models/cornerRES.lib", "section": "{res}", "param": "rsh_rppd",
                "corners": ("res_bcs", "res_typ", "res_wcs")},
        "cap": {"file": "libs.tech/ngspice/models/cornerCAP.lib", "section": "{cap}", "param": "cap_carea",
                "corners": ("cap_bcs", "cap_typ", "cap_wcs")},
        # the kit ships one interconnect stack: every corner extracts with the typical ITF
        "extraction": {"tool": "klayout-pex", "file": "libs.tech/parasitics/itf/sg13g2_{extraction}.itf"},
    },
    sources={
        "rc_corners": "libs.tech/ngspice/models/cornerRES.lib: rsh_rppd = 234.0 (res_bcs, low R) / 260.0 (res_typ) / "
                      "286.0 (res_wcs, high R), rsh_rhigh 1020 / 1360 / 1700; cornerCAP.lib: cap_carea = "
                      "0.9*1.5E-15 (cap_bcs, low C) / 1.5E-15 (cap_typ) / 1.1*1.5E-15 (cap_wcs, high C), cap_cpara "
                      "0.9 / 1.0 / 1.1; extraction: libs.tech/parasitics/itf/ holds one ITF, sg13g2_typ.itf, so "
                      "every corner extracts at typ",
        "devices": "libs.tech/ngspice/models/sg13g2_moslv_mod.lib, resistors_mod.lib, capacitors_mod.lib",
        "mim.density_f_per_um2": "libs.tech/ngspice/models/cornerCAP.lib: cap_carea = 1.5E-15",
        "res.sheet_ohm_per_sq": "libs.tech/ngspice/models/cornerRES.lib: rsh_rppd = 260.0 (res_typ)",
        "model": "libs.tech/ngspice/models/cornerMOSlv.lib sections mos_tt ss ff sf fs; cornerRES.lib res_typ "
                 "res_wcs res_bcs and cornerCAP.lib cap_typ cap_wcs cap_bcs as rc_corners pairs them",
        "mismatch": "libs.tech/ngspice/models/cornerMOSlv.lib (.LIB mos_tt_mismatch)",
        "layers": "libs.tech/klayout/tech/sg13g2.lyp; LVS deck layer definitions",
        "wiring": "libs.tech/klayout/tech/lvs/rule_decks/general_connections.lvs (metal1_con .. topmetal1_con)",
        "rules": "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json (techParams, by rule name)",
        "vdd": "the brief (1.2 V +-10 %); SG13G2 process spec for lv devices",
        "pex_engines": "kpex: klayout-pex's ihp-sg13g2 tech; wire_rc: libs.tech/parasitics/itf/sg13g2_typ.itf "
                       "(pex.itf); which block takes which: kpex run times measured by this project",
    },
)
