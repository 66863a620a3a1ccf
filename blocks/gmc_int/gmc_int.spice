* Front-end Gm-C integrator of kiln-sigma, first form (issue 2: the sign-off spine).
* Fully differential folded cascode: a source-degenerated nfet_01v8 input pair in deep n-well
* (body tied to source), res_high_po_5p73 degeneration, tuned tails and tops (itune: the bias
* tune), pfet_01v8_lvt cascodes, cascoded nfet sinks set by a two-pair CMFB against vocm, and a
* 7.3 pF MiM integrating capacitance in two antiparallel halves. The loop amplifiers around the
* input pair come in a later issue. Sizes: blocks/gmc_int/sizing.py (hand analysis).
* W is the total width of nf fingers (ngspice hsa mode, the kit's combined library); L, W in um.
* Pins: supply, ground/substrate, inputs, outputs, output common-mode reference, fixed bias
* reference current (sunk by the block), tune reference current (sunk by the block).
.subckt gmc_int vdd vss inp inn outp outn vocm ibias itune
* ---- fixed bias from ibias
XMB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1
XMB1 pb ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1
XMB2 vcp ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1
XMPB pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=40 nf=4
XMPC vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=1.2 nf=1
XMPN vcn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=40 nf=4
XMNC vcn vcn vss vss sky130_fd_pr__nfet_01v8 L=2 W=1.3 nf=1
* ---- tune bias from itune
XMT0 itune itune vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=1
XMT1 pt itune vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=1
XMPT pt pt vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=60 nf=6
* ---- input pair (deep n-well, body = source) and degeneration
XM1A fa inp sa sa sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=8
XM1B fb inn sb sb sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=8
* dummies: one finger at each outer side of each of the four islands (A B B A), off, on the
* island's source/body net
XM1DA sa sa sa sa sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=4
XM1DB sb sb sb sb sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=4
XRA sa mid vss sky130_fd_pr__res_high_po_5p73 L=5.76 mult=1
XRB sb mid vss sky130_fd_pr__res_high_po_5p73 L=5.76 mult=1
* ---- tuned tails and tops, fixed tops, cascodes
XM2A sa itune vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=160 nf=16
XM2B sb itune vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=160 nf=16
XM3A fa pt vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=960 nf=48
XM3B fb pt vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=960 nf=48
XM6A fa pb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=560 nf=28
XM6B fb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=560 nf=28
XM5A outp vcp fa vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=320 nf=16
XM5B outn vcp fb vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=320 nf=16
* ---- cascoded output sinks (gate: CMFB)
XM4CA outp vcn ka vss sky130_fd_pr__nfet_01v8 L=0.5 W=60 nf=6
XM4CB outn vcn kb vss sky130_fd_pr__nfet_01v8 L=0.5 W=60 nf=6
XM4A ka cmy vss vss sky130_fd_pr__nfet_01v8 L=2 W=140 nf=14
XM4B kb cmy vss vss sky130_fd_pr__nfet_01v8 L=2 W=140 nf=14
* ---- CMFB: two pfet pairs against vocm, diode loads (cmy sets the sinks)
XMCT1 ct1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=80 nf=8
XMCT2 ct2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=80 nf=8
XMC1A cmx outp ct1 vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=10 nf=1
XMC1B cmy vocm ct1 vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=10 nf=1
XMC2A cmx outn ct2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=10 nf=1
XMC2B cmy vocm ct2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=10 nf=1
XMCX cmx cmx vss vss sky130_fd_pr__nfet_01v8 L=2 W=20 nf=2
XMCY cmy cmy vss vss sky130_fd_pr__nfet_01v8 L=2 W=20 nf=2
* ---- integrating capacitance: 4 x 30 um x 30 um MiM, two antiparallel halves (7.3 pF)
XC1A outp outn sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC1B outp outn sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2A outn outp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2B outn outp sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends gmc_int
