"""SkyWater SKY130 (sky130A as installed under $PDK_ROOT)."""
from retap.kits.base import Kit

# Design rules by the SkyWater rule-manual name (periphery rules, um and um2). Magic's
# sky130A.tech quotes the same names in its DRC messages, so a violation maps back here.
RULES = {
    "grid": 0.005,
    "difftap.1": 0.15, "difftap.3": 0.27, "difftap.8": 0.18, "difftap.9": 0.34,
    "difftap.10": 0.18, "difftap.2": 0.29,
    "nwell.1": 0.84, "nwell.2a": 1.27,
    "poly.1a": 0.15, "poly.2": 0.21, "poly.4": 0.075, "poly.7": 0.25, "poly.8": 0.13,
    "poly.9": 0.48,
    "licon.1": 0.17, "licon.2": 0.17, "licon.5a": 0.04, "licon.5c": 0.06, "licon.7": 0.12,
    "licon.8": 0.05, "licon.8a": 0.08, "licon.11": 0.055, "licon.14": 0.19, "licon.1b": 0.19,
    "licon.1c": 2.0, "licon.9": 0.11, "npc.5": 0.1,
    "li.1": 0.17, "li.3": 0.17, "li.5": 0.08, "li.6": 0.0561,
    "ct.1": 0.17, "ct.2": 0.19, "ct.4": 0.0,
    "m1.1": 0.14, "m1.2": 0.14, "m1.4": 0.03, "m1.5": 0.06, "m1.6": 0.083,
    "via.1a": 0.15, "via.2": 0.17, "via.4a": 0.055, "via.5a": 0.085,
    "m2.1": 0.14, "m2.2": 0.14, "m2.4": 0.055, "m2.5": 0.085, "m2.6": 0.0676,
    "via2.1a": 0.2, "via2.2": 0.2, "via2.4": 0.04, "via2.5": 0.085,
    "m3.1": 0.3, "m3.2": 0.3, "m3.4": 0.065, "m3.6": 0.24,
    "via3.1": 0.2, "via3.2": 0.2, "via3.4": 0.06, "via3.5": 0.09,
    "m4.1": 0.3, "m4.2": 0.3, "m4.3": 0.065, "m4.4a": 0.24,
    "nsd.1": 0.38, "nsd.2": 0.38, "nsd.5a": 0.125, "psd.5a": 0.125,
    "rpm.1a": 1.27, "rpm.3": 0.2, "rpm.2": 0.84,
    "capm.1": 1.0, "capm.2a": 0.84, "capm.3": 0.14, "capm.4": 0.14, "capm.5": 0.2,
    "capm.8": 0.5, "capm.11": 1.34,
    "lu.3": 15.0,  # latch-up: p-diffusion within this distance of an n-well tap (Magic LU.3)
}

# The line tile's layer roles and rules (retap.layout.tile): generic name -> this kit's layer or
# rule value, the rule-manual name beside each. "local" is li, the layer contacts land on; a kit
# without one (contacts straight to metal1) leaves "local" out.
TILE = {
    "layers": {
        "diff": "diff", "tap": "tap", "poly": "poly", "cont": "licon", "local": "li", "local_cut": "mcon",
        "m1": "met1", "v1": "via1", "m2": "met2", "v2": "via2", "m3": "met3",
        "well": "nwell", "nimp": "nsdm", "pimp": "psdm", "poly_cont_imp": "npc",
        "res_body": "poly_res", "res_marks": ("rpm", "psdm", "npc"),
        "m1_pin": "met1_pin", "m2_pin": "met2_pin", "m3_pin": "met3_pin",
        "m1_label": "met1_label", "m2_label": "met2_label",
    },
    "rules": {
        "grid": RULES["grid"],
        "cont": RULES["licon.1"], "cont_space": RULES["licon.2"], "cont_gate": RULES["licon.11"],
        "diff_enc_cont": RULES["licon.5c"], "poly_enc_cont": RULES["licon.8a"], "poly_enc_cont_min": RULES["licon.8"],
        "poly_cont_diff": RULES["licon.14"],
        "poly_cont_imp_enc": RULES["npc.5"], "poly_cont_imp_space": 0.27,  # npc.2
        "poly_cont_pdiff": 0.235,  # licon.9 + psdm.5a: a poly contact clear of p+ diffusion
        "gate_ext": RULES["poly.8"], "sd_ext": RULES["poly.7"], "poly_space": RULES["poly.2"],
        "poly_diff": RULES["poly.4"], "poly_w": RULES["poly.1a"],
        "diff_space": RULES["difftap.3"], "diff_w": RULES["difftap.1"],
        "well_enc_pdiff": RULES["difftap.8"], "well_space_ndiff": RULES["difftap.9"],
        "well_enc_ntap": RULES["difftap.10"], "well_space_ptap": 0.13,  # difftap.11: p-tap to n-well
        "imp_enc": RULES["nsd.5a"], "imp_space": RULES["nsd.1"], "tap_w": RULES["licon.1"] + 2 * RULES["licon.7"], "tap_enc_cont": RULES["licon.7"],
        "local_w": RULES["li.1"], "local_space": RULES["li.3"], "local_enc_cont": RULES["li.5"],
        "local_area": RULES["li.6"],
        "local_cut": RULES["ct.1"], "local_cut_space": RULES["ct.2"],
        "m1_enc_local_cut": RULES["m1.4"], "m1_enc_local_cut2": RULES["m1.5"],
        "m1_w": RULES["m1.1"], "m1_space": RULES["m1.2"], "m1_area": RULES["m1.6"],
        "v1": RULES["via.1a"], "v1_space": RULES["via.2"], "m1_enc_v1": RULES["via.4a"], "m1_enc_v1_2": RULES["via.5a"],
        "m2_enc_v1": RULES["m2.4"], "m2_enc_v1_2": RULES["m2.5"],
        "m2_w": RULES["m2.1"], "m2_space": RULES["m2.2"], "m2_area": RULES["m2.6"],
        "v2": RULES["via2.1a"], "m2_enc_v2": RULES["via2.4"], "m2_enc_v2_2": RULES["via2.5"], "m3_enc_v2": RULES["m3.4"],
        "m3_w": RULES["m3.1"], "m3_space": RULES["m3.2"],
        # res_high_po: head = the 0.19 x 2.0 um resistor contact under li, 2.16 um of poly (licon.1b,
        # licon.1c + 2 li.5); bodies 0.21 apart (poly.2 between precision resistors); 0.525 from n+
        # diffusion and 0.48 from other diffusion and poly (rpm.3 + rpm.6 + nsd.5a, poly.9)
        "res_head": RULES["licon.1c"] + 2 * RULES["li.5"], "res_slot_w": RULES["licon.1b"],
        "res_slot_l": RULES["licon.1c"], "res_space": RULES["poly.2"], "res_iso": RULES["rpm.2"], "res_mark_enc": RULES["rpm.3"],
        "res_mark_min_w": RULES["rpm.1a"], "res_ndiff": 0.525, "res_diff": 0.48, "res_poly": 0.48,
    },
}

KIT = Kit(
    name="sky130",
    pdk_dir="sky130A",
    devices={
        "nmos": "sky130_fd_pr__nfet_01v8",
        "pmos": "sky130_fd_pr__pfet_01v8",
        "res": "sky130_fd_pr__res_high_po",
        "mim": "sky130_fd_pr__cap_mim_m3_1",
    },
    vdd_nominal_v=1.8,
    vdd_tolerance=0.10,
    # 01v8 devices are specified for 1.8 V +10 %; above that gate-oxide and HCI limits apply.
    vdd_max_v=1.98,
    temps_c=(-40.0, 27.0, 125.0),
    processes=("tt", "ss", "ff", "sf", "fs"),
    mim={"device": "sky130_fd_pr__cap_mim_m3_1", "density_f_per_um2": 2.0e-15,
         "min_side_um": 2.0, "max_side_um": 30.0, "pins": ("c0", "c1")},
    res={"device": "sky130_fd_pr__res_high_po", "sheet_ohm_per_sq": 325.0,
         "widths_um": (0.35, 0.69, 1.41, 2.85, 5.73), "pins": ("r0", "r1", "b")},
    model={
        # The combined library loads several times faster than libs.tech/ngspice at the same tt
        # figures; both are held to the 195.3 ps invariant in the characterisation.
        # Each section of the combined library ties one FET corner to one R/C corner (tt ss ff sf
        # fs: nominal R/C; ll hh hl lh: tt FETs). A pairing it has no section for (ss with hh, ff
        # with ll) is the FET section with the R/C lines of rc_section, told apart against
        # rc_reference (tt FETs, nominal R/C): Kit.paired_library writes it under build/models.
        "libs": [{"file": "libs.tech/combined/sky130.lib.spice", "section": "{process}{mm}",
                  "rc_section": "{rc_section}{mm}", "rc_reference": "tt{mm}"}],
        # The kit ships two ngspice libraries that disagree at the corners (a six-inverter chain,
        # W 1/2 um, 1.8 V, 27 C: 129.7 / 149.4 / 115.6 ps at tt / ss / ff with combined, 121.0 /
        # 171.3 / 91.9 ps with ngspice): 'combined' (the continuous models, corner_factor) is the
        # default every figure uses unless it names another; 'ngspice' (the discrete corner
        # files) is slower at ss and faster at ff, so coverage is held with both
        # (retap.benches.line_postlayout). A corner names its library (Corner.library; its
        # name ends in _ngspice), and each figure says which it used.
        "default_library": "combined",
        "libraries": {
            "combined": [{"file": "libs.tech/combined/sky130.lib.spice", "section": "{process}{mm}",
                          "rc_section": "{rc_section}{mm}", "rc_reference": "tt{mm}"}],
            "ngspice": [{"file": "libs.tech/ngspice/sky130.lib.spice", "section": "{process}{mm}",
                         "rc_section": "{rc_section}{mm}", "rc_reference": "tt{mm}"}],
        },
        "mismatch_suffix": "_mm",
        "spiceinit": None,
        "subckt_prefix": "X",
        # ngspice's KLU solver: the extracted core 3.3x, its schematic 1.4x faster (same edges)
        "klu": True,
    },
    mismatch={
        "mechanism": "library sections <corner>_mm set MC_MM_SWITCH=1; every instance draws "
                     "AGAUSS offsets when parsed; new sample: setseed N then mc_source",
        "resample": "mc_source",
        # sigma(delvto) = avt / sqrt(W L) times a small-geometry factor (near 1 for W, L >= 4 um)
        "avt_v_um": {"nmos": 3.356e-3, "pmos": 5.856e-3},
        "avt_source": "libs.tech/combined/continuous/models_global.spice: sw_mm_vth0_sky130_fd_pr__nfet_01v8; "
                      "models_fet.spice delvto = swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)",
    },
    layers={
        "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
        "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
        "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
        "met4": (71, 20), "nwell": (64, 20), "nsdm": (93, 44), "psdm": (94, 20),
        "npc": (95, 20), "poly_res": (66, 13), "rpm": (86, 20), "urpm": (79, 20),
        "capm": (89, 44), "li_label": (67, 5), "met1_label": (68, 5), "met1_pin": (68, 16),
        "met2_label": (69, 5), "met2_pin": (69, 16),
        "li_pin": (67, 16), "met3_label": (70, 5), "met3_pin": (70, 16),
        "met4_label": (71, 5), "met4_pin": (71, 16),
    },
    wiring=("li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4"),
    # Sizes in um without unit suffix: the kit's subcircuits scale W/L internally, and netgen's
    # sky130A_setup.tcl compares these same property names. W is the total width (BSIM4 splits
    # it over nf), written as an expression of the per-finger width the Cell holds: Magic
    # extracts one device per finger and netgen adds their W, so LVS compares like with like.
    instance_format={
        "nmos": "X{name} {nets} {model} W={wt} L={l} nf={nf} m={m}",
        "pmos": "X{name} {nets} {model} W={wt} L={l} nf={nf} m={m}",
        "res": "X{name} {nets} {model} W={w} L={l} m={m}",
        "mim": "X{name} {nets} {model} W={w} L={l} m={m}",
    },
    rules=RULES,
    tile=TILE,
    # Magic's extraction (extresist) on every block: the one engine the SKY130 flow runs
    pex_engines={"default": {"engine": "magic", "level": "extracted"}},
    # Process corner -> R model corner (continuous/parameters_res_<res>.spice), C model corner
    # (parameters_cap_<cap>.spice), the combined library's section with tt FETs and that R/C
    # (rc_section), and Magic's extraction style. Slow with the high-R/high-C end, fast with the
    # low end, typical and the skewed FET corners with nominal R/C.
    rc_corners={
        "pairs": {
            "tt": {"res": "nom", "cap": "nom", "rc_section": "tt", "extraction": "ngspice()"},
            "ss": {"res": "high", "cap": "high", "rc_section": "hh", "extraction": "ngspice(hrhc)"},
            "ff": {"res": "low", "cap": "low", "rc_section": "ll", "extraction": "ngspice(lrlc)"},
            "sf": {"res": "nom", "cap": "nom", "rc_section": "tt", "extraction": "ngspice()"},
            "fs": {"res": "nom", "cap": "nom", "rc_section": "tt", "extraction": "ngspice()"},
        },
        # where each R/C corner's value is read (the device the design uses)
        "res": {"file": "libs.tech/combined/continuous/parameters_res_{res}.spice",
                "param": "sw_sky130_fd_pr__res_high_po_rs", "corners": ("low", "nom", "high")},
        "cap": {"file": "libs.tech/combined/continuous/parameters_cap_{cap}.spice",
                "param": "sw_cap_mim_ca", "corners": ("low", "nom", "high")},
        "extraction": {"tool": "magic", "file": "libs.tech/magic/sky130A.tech", "style": "ngspice"},
    },
    sources={
        "rc_corners": "libs.tech/combined/sky130.lib.spice sections tt ss ff sf fs (nominal R/C) and ll hh hl lh "
                      "(tt FETs); continuous/parameters_res_{low,nom,high}.spice: "
                      "sw_sky130_fd_pr__res_high_po_rs = {325.0+corner_factor*-48.0} / {325.0+corner_factor*0.0} / "
                      "{325.0+corner_factor*45.0} (corner_factor=1 in every section: 277 / 325 / 370 ohm/sq); "
                      "continuous/parameters_cap_{low,nom,high}.spice: sw_cap_mim_ca = "
                      "{2e-15+corner_factor*-2.2000000000000002e-16} / {2e-15+corner_factor*0.0} / "
                      "{2e-15+corner_factor*2.299999999999998e-16} (1.78 / 2.00 / 2.23 fF/um2); "
                      "libs.tech/magic/sky130A.tech extract: style ngspice variants (),(orig),(si),(hrhc),(lrhc),"
                      "(hrlc),(lrlc)",
        "rules": "SkyWater sky130 periphery rule manual names; values as checked by "
                 "libs.tech/magic/sky130A.tech drc(full)",
        "devices": "libs.tech/combined/continuous/models_*.spice (subckt names)",
        "mim.density_f_per_um2": "libs.tech/combined/continuous/parameters_cap_nom.spice: sw_cap_mim_ca = 2e-15",
        "res.sheet_ohm_per_sq": "libs.tech/combined/continuous/parameters_res_nom.spice: "
                                "sw_sky130_fd_pr__res_high_po_rs = 325",
        "model": "libs.tech/combined/sky130.lib.spice sections tt sf fs and *_mm; ss with hh, ff with ll "
                 "(and _mm) composed from its sections by Kit.paired_library",
        "model.libraries": "combined: libs.tech/combined/sky130.lib.spice (the default: every figure whose corner "
                           "names no library); ngspice: libs.tech/ngspice/sky130.lib.spice (corners named "
                           "<corner>_ngspice: the line's coverage, tests/test_line_coverage.py), its ss/ff "
                           "paired with hh/ll the same way",
        "mismatch": "libs.tech/combined/sky130.lib.spice (.lib tt_mm: MC_MM_SWITCH=1)",
        "layers": "libs.tech/klayout/tech/sky130A.lyp; Magic sky130A.tech calma section",
        "wiring": "libs.tech/magic/sky130A.tech (contact section: mcon li/met1, via1 met1/met2, via2, via3)",
        "vdd": "the brief (1.8 V +-10 %); sky130_fd_pr 01v8 device ratings",
        "pex_engines": "libs.tech/magic/sky130A.tech (extract section), read by Magic's extresist",
    },
)
