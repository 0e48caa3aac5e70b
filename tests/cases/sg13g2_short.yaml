# CI short form: typical plus the slow/low/hot and fast/high/cold extremes, 8 fixed seeds.
kit: sg13g2
cell: starved
f_ref_hz: 160.0e6
supply: {nominal_v: 1.2, tolerance: 0.10}
corners:
  - {process: tt, supply: nom, temp_c: 27}
  - {process: ss, supply: low, temp_c: 125}
  - {process: ff, supply: high, temp_c: -40}
seeds: [1, 2, 3, 4, 5, 6, 7, 8]
