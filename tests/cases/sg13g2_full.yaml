# Study long form: all 45 corners (process x supply x temperature), 40 fixed seeds.
kit: sg13g2
cell: starved
f_ref_hz: 160.0e6
supply: {nominal_v: 1.2, tolerance: 0.10}
corners: {process: [tt, ss, ff, sf, fs], supply: [nom, low, high], temp_c: [-40, 27, 125]}
seeds: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20,
        21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 32, 33, 34, 35, 36, 37, 38, 39, 40]
