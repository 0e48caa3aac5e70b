* Written by this project for a parser test (tests/test_pex_count.py), in the form Magic 8.3.629's
* ext2spice writes from tiny.ext (technology sky130A) with extresist on (Magic issue 550):
* named nets a, b: .ext C plus the coupling sum as C to vss, and the coupling caps too;
* a_10_20 (killnode): its points' share of the coupling sum only, its coupling caps dropped

.subckt tiny a vss
X0 a.t0 a_10_20.t0 vss vss sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X1 a_10_20.t1 b vss vss sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
R0 a a.n0 10
R1 a.n0 a.t0 20
R2 a_10_20.t0 a_10_20.t1 30
C0 a b 1f
C1 b m2_0_148# 0.25f
C2 a vss 0.5f
C3 a.t0 vss 0.6f
C4 a.n0 vss 0.8f
C5 a_10_20.t0 vss 0.27f **FLOATING
C6 a_10_20.t1 vss 0.27f **FLOATING
C7 b vss 1.45f
C8 m2_0_148# vss 0.4f
.ends
