* kiln-sigma LVS test case: same as rtest.spice but mis-sized (l=4.0 instead of 3.5):
* LVS must report a property error.
.subckt rtest A B VSUB
XR1 A B VSUB sky130_fd_pr__res_high_po_0p35 l=4.0
.ends
