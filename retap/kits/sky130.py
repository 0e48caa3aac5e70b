"""SkyWater SKY130 (sky130A as installed under $PDK_ROOT)."""
from retap.kits.base import Kit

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
        "libs": [{"file": "libs.tech/combined/sky130.lib.spice", "section": "{process}{mm}"}],
        "mismatch_suffix": "_mm",
        "spiceinit": None,
        "subckt_prefix": "X",
    },
    mismatch={
        "mechanism": "library sections <corner>_mm set MC_MM_SWITCH=1; every instance draws "
                     "AGAUSS offsets when parsed; new sample: setseed N then mc_source",
        "resample": "mc_source",
    },
    layers={
        "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
        "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
        "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
        "met4": (71, 20), "nwell": (64, 20), "nsdm": (93, 44), "psdm": (94, 20),
        "npc": (95, 20), "poly_res": (66, 13), "rpm": (86, 20), "urpm": (79, 20),
        "capm": (89, 44), "li_label": (67, 5), "met1_label": (68, 5), "met1_pin": (68, 16),
        "met2_label": (69, 5), "met2_pin": (69, 16),
    },
    # Sizes in um without unit suffix: the kit's subcircuits scale W/L internally, and netgen's
    # sky130A_setup.tcl compares these same property names.
    instance_format={
        "nmos": "X{name} {nets} {model} W={w} L={l} nf={nf} m={m}",
        "pmos": "X{name} {nets} {model} W={w} L={l} nf={nf} m={m}",
        "res": "X{name} {nets} {model} W={w} L={l} m={m}",
        "mim": "X{name} {nets} {model} W={w} L={l} m={m}",
    },
    sources={
        "devices": "libs.tech/combined/continuous/models_*.spice (subckt names)",
        "mim.density_f_per_um2": "libs.tech/combined/continuous/parameters_cap_nom.spice: sw_cap_mim_ca = 2e-15",
        "res.sheet_ohm_per_sq": "libs.tech/combined/continuous/parameters_res_nom.spice: "
                                "sw_sky130_fd_pr__res_high_po_rs = 325",
        "model": "libs.tech/combined/sky130.lib.spice sections tt ss ff sf fs and *_mm",
        "mismatch": "libs.tech/combined/sky130.lib.spice (.lib tt_mm: MC_MM_SWITCH=1)",
        "layers": "libs.tech/klayout/tech/sky130A.lyp; Magic sky130A.tech calma section",
        "vdd": "the brief (1.8 V +-10 %); sky130_fd_pr 01v8 device ratings",
    },
)
