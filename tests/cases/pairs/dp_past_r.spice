* dp_at_tol.spice but R inn > M1B.g = 94.6 ohm against 90: 5.11 % and 4.6 ohm, just past
.subckt dp inp inn outp outn bias vss
X0 a_10_20.t0 inp.t0 outn.t0 vss sky130_fd_pr__nfet_01v8 w=2 l=1
X1 outn.t1 inp.t1 a_10_20.t1 vss sky130_fd_pr__nfet_01v8 w=2 l=1
X2 outp inn.t0 a_30_20.t0 vss sky130_fd_pr__nfet_01v8 w=2 l=1
X3 a_30_20.t1 inn.t1 outp vss sky130_fd_pr__nfet_01v8 w=2 l=1
X4 a_10_20.t2 a_50_5.t0 vss sky130_fd_pr__res_high_po_0p35 l=10
X5 a_30_20.t2 a_50_5.t1 vss sky130_fd_pr__res_high_po_0p35 l=10
X6 a_50_5.t2 bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
R0 inp inp.n0 40
R1 inp.n0 inp.t0 100
R2 inp.n0 inp.t1 100
R3 inn inn.n0 44.6
R4 inn.n0 inn.t0 100
R5 inn.n0 inn.t1 100
R6 a_10_20.t0 a_10_20.n0 1
R7 a_10_20.t1 a_10_20.n0 1
R8 a_10_20.n0 a_10_20.t2 1.5
R9 a_30_20.t0 a_30_20.n0 1
R10 a_30_20.t1 a_30_20.n0 1
R11 a_30_20.n0 a_30_20.t2 2
R12 outn.t0 outn 1
R13 outn.t1 outn 1
R14 a_50_5.t0 a_50_5.t2 1
R15 a_50_5.t1 a_50_5.t2 1
C0 inp.n0 vss 8f
C1 inn.n0 vss 8.5f
C2 inp inn 2f
C3 a_10_20.n0 vss 3f
C4 a_30_20.n0 vss 3f
C5 a_10_20.t0 a_10_20.t2 1f
.ends
