* A small differential stage for tests/test_pairs.py: inputs, source nodes, degeneration.
.subckt dp inp inn outp outn bias vss
XM1A outn inp sa vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2
XM1B outp inn sb vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2
XRA sa tail vss sky130_fd_pr__res_high_po_0p35 L=10
XRB sb tail vss sky130_fd_pr__res_high_po_0p35 L=10
XMT tail bias vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
.ends dp
