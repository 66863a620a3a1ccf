* dp_at_tol.spice with M1B's second finger on inp instead of inn: not the schematic's circuit
.subckt dp inp inn outp outn bias vss
X0 a_10_20.t0 inp.t0 outn.t0 vss sky130_fd_pr__nfet_01v8 w=2 l=1
X1 outn.t1 inp.t1 a_10_20.t1 vss sky130_fd_pr__nfet_01v8 w=2 l=1
X2 outp inn a_30_20.t0 vss sky130_fd_pr__nfet_01v8 w=2 l=1
X3 a_30_20.t1 inp.t1 outp vss sky130_fd_pr__nfet_01v8 w=2 l=1
X4 a_10_20.t2 a_50_5.t0 vss sky130_fd_pr__res_high_po_0p35 l=10
X5 a_30_20.t2 a_50_5.t1 vss sky130_fd_pr__res_high_po_0p35 l=10
X6 a_50_5.t2 bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
R0 a_10_20.t0 a_10_20.t1 1
R1 a_10_20.t1 a_10_20.t2 1
R2 a_30_20.t0 a_30_20.t1 1
R3 a_30_20.t1 a_30_20.t2 1
R4 a_50_5.t0 a_50_5.t2 1
R5 a_50_5.t1 a_50_5.t2 1
R6 inp inp.t0 1
R7 inp.t0 inp.t1 1
R8 outn.t0 outn 1
R9 outn.t1 outn 1
.ends
