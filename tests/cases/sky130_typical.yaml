# Default run: the brief's figures on SKY130 at the typical corner.
kit: sky130
cell: starved
f_ref_hz: 160.0e6
supply: {nominal_v: 1.8, tolerance: 0.10}
corners: typical
seeds: [1, 2, 3, 4, 5, 6, 7, 8]
