* kiln-sigma LVS test case: one high-resistance poly resistor, 0.35 um wide, 3.5 um long.
* Ports in the layout's order (A B VSUB); VSUB is the body (guard-ring tap = substrate).
.subckt rtest A B VSUB
XR1 A B VSUB sky130_fd_pr__res_high_po_0p35 l=3.5
.ends
