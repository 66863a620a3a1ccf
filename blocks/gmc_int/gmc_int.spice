* Front-end Gm-C integrator of kiln-sigma, full form, noise-efficient bias sources.
* Each half (A shown; B mirrors it) is a source follower held at constant current by a loop:
*   M1A (nfet_01v8 in deep n-well, body = source) follows inp at sa; MP1A feeds it I1 = 200 uA.
*   The loop amplifier (PMOS common source MAA with sink MSA, Miller capacitance CCA with its
*   nulling resistor RZA) senses M1A's drain xa and drives the gate of the current injector
*   M2A (nfet_01v8_lvt, source on sa), so M1A's current - and its Vgs - stays constant and sa
*   copies inp. The differential input therefore appears across the degeneration network
*   between sa and sb (RA + RB, each two parallel units, and the switched trim segments), and
*   M2A delivers the network's current, i = vid / R, to the fold node fa. Tail MTA sinks
*   I1 + I2 = 790 uA from sa.
*   Fold: MFA sources 1.13 mA into fa; cascode MCA carries it, less M2A's current, to outn;
*   cascoded sinks (MNCA over MNA + the CMFB-controlled MNVA) take 0.55 mA from outn. Input
*   inp therefore drives outp up through side B's mirror image: the integrator is non-inverting.
* Noise: every bias source in the signal path (tail MTA, fold top MFA, fixed sink MNA, CMFB
*   sink MNVA, follower feed MP1A) carries a res_high_po source resistor that takes most of its
*   headroom: a resistor of drop V carrying I injects 4kT I/V into the output, a plain MOS
*   source of the same current 4kT gamma gm (gamma ~2.2 in the kit's model), several times
*   more for the same headroom. Each mirror reference carries a resistor of the same drop
*   (R_ref = ratio x R), so the ratios hold; the references of the cascode biases (MPC, MNC)
*   carry a resistor of that drop too, so that the cascodes' source nodes (fa, ka) sit a fixed
*   Vds above the resistor drop at every corner (a replica). The source resistors of a pair
*   are unit segments in common centroid on the axis (A B B A ..., a dummy unit at each end).
*   Hand analysis (noise budget device by device, headroom per corner, offset with the
*   resistors' Pelgrom coefficient): blocks/gmc_int/sizing.py.
* gm tune: five binary-weighted trim segments between sa and sb, each split in two equal
*   res_high_po halves with an nfet switch at its centre (the differential virtual ground, so
*   the switch sees no signal swing). Pins t0..t4 (logic, VDD = on) are driven by the tune loop.
* CMFB: two resistively degenerated nfet_01v8_lvt pairs compare outp and outn with vocm; the
*   output-side current (cmx) is mirrored into cmn, which sets the variable part of the sinks.
*   CXP/CXN give the common-mode loop its dominant pole.
* Sizes: blocks/gmc_int/sizing.py (hand analysis). L, W in um (the kit's lib sets scale=1u);
* W is the total width of nf fingers. Every transistor line carries its junction geometry (ad,
* as, pd, ps: the source/drain strips of its fingers in the rows the layout draws them in,
* kiln.netlist.mos_junctions with blocks/gmc_int/layout.junction_parts), so the schematic holds
* the junction capacitance the layout has.
* Pins: supply, ground/substrate, inputs, outputs, output common-mode reference, bias reference
* current (25 uA, sunk by the block), tune code (t0 = LSB).
.subckt gmc_int vdd vss inp inn outp outn vocm ibias t0 t1 t2 t3 t4
* ---- bias from ibias (25 uA into the diode MB0); each reference 25 uA
XMB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMB1 pb ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMPB pb pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=30 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMPN vcn pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=30 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMPS ns pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=30 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMPT nt pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=30 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
*   cascode biases: diode + resistor of the fold's (resp. sink's) drop, so fa (ka) tracks
XMB2 vcp ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMPC vcp vcp epc vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRPC vdd epc vss sky130_fd_pr__res_high_po_0p69 L=20.61
XMNC vcn vcn enc vss sky130_fd_pr__nfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRNC enc vss vss sky130_fd_pr__res_high_po_0p69 L=18.74
*   degenerated mirror references: fold top (pf), follower feed (pp), fixed sink (ns), tail (nt)
XMB5 pf ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMPF pf pf epf vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=94 nf=4 ad=13.63 as=20.445 pd=95.16 ps=142.74
XRPF vdd epf vss sky130_fd_pr__res_high_po_0p69 L=20.61
XMB6 pp ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMPP pp pp epp vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=60 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
XRPP vdd epp vss sky130_fd_pr__res_high_po_0p69 L=15.87
XMNS ns ns ens vss sky130_fd_pr__nfet_01v8 L=2 W=40 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XRNS ens vss vss sky130_fd_pr__res_high_po_0p69 L=18.74
XMT0 nt nt et0 vss sky130_fd_pr__nfet_01v8 L=2 W=56 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74
XRT0 et0 vss vss sky130_fd_pr__res_high_po_0p69 L=17.99
* ---- input followers: deep n-well, body = source; dummies on the island's source/body net
XM1A xa inp sa sa sky130_fd_pr__nfet_01v8 L=1 W=180 nf=36 ad=26.1 as=29 pd=190.44 ps=211.6
XM1B xb inn sb sb sky130_fd_pr__nfet_01v8 L=1 W=180 nf=36 ad=26.1 as=29 pd=190.44 ps=211.6
XM1DA sa sa sa sa sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XM1DB sb sb sb sb sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
* ---- follower feeds, degenerated: RPA, RPB two units each (A B B A with end dummies)
XMP1A xa pp epa vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=480 nf=24 ad=69.6 as=81.2 pd=486.96 ps=568.12
XMP1B xb pp epb vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=480 nf=24 ad=69.6 as=81.2 pd=486.96 ps=568.12
XRPA1 vdd epa vss sky130_fd_pr__res_high_po_2p85 L=16.28
XRPA2 vdd epa vss sky130_fd_pr__res_high_po_2p85 L=16.28
XRPB1 vdd epb vss sky130_fd_pr__res_high_po_2p85 L=16.28
XRPB2 vdd epb vss sky130_fd_pr__res_high_po_2p85 L=16.28
XRDPL vss vss vss sky130_fd_pr__res_high_po_2p85 L=16.28
XRDPR vss vss vss sky130_fd_pr__res_high_po_2p85 L=16.28
* ---- loop amplifiers: common source, Miller capacitance (two 24 um MiM in parallel: the
*      generator's MiM is at most 30 um a side) with nulling resistor
XMAA ya xa vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=480 nf=24 ad=69.6 as=75.4 pd=486.96 ps=527.54
XMAB yb xb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=480 nf=24 ad=69.6 as=75.4 pd=486.96 ps=527.54
XMSA ya ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=180 nf=18 ad=29 as=29 pd=205.8 ps=205.8
XMSB yb ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=180 nf=18 ad=29 as=29 pd=205.8 ps=205.8
XRZA ya yza vss sky130_fd_pr__res_high_po_5p73 L=6
XRZB yb yzb vss sky130_fd_pr__res_high_po_5p73 L=6
XCCA yza xa sky130_fd_pr__cap_mim_m3_1 W=24 L=24
XCCA2 yza xa sky130_fd_pr__cap_mim_m3_1 W=24 L=24
XCCB yzb xb sky130_fd_pr__cap_mim_m3_1 W=24 L=24
XCCB2 yzb xb sky130_fd_pr__cap_mim_m3_1 W=24 L=24
* ---- current injectors and tails; tail resistors RTA, RTB four units each
XM2A fa ya sa vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=450 nf=30 ad=65.25 as=69.6 pd=458.7 ps=489.28
XM2B fb yb sb vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=450 nf=30 ad=65.25 as=69.6 pd=458.7 ps=489.28
XMTA sa nt eta vss sky130_fd_pr__nfet_01v8 L=2 W=1800 nf=90 ad=261 as=290 pd=1826.1 ps=2029
XMTB sb nt etb vss sky130_fd_pr__nfet_01v8 L=2 W=1800 nf=90 ad=261 as=290 pd=1826.1 ps=2029
XRTA1 eta vss vss sky130_fd_pr__res_high_po_5p73 L=18.46
XRTA2 eta vss vss sky130_fd_pr__res_high_po_5p73 L=18.46
XRTA3 eta vss vss sky130_fd_pr__res_high_po_5p73 L=18.46
XRTA4 eta vss vss sky130_fd_pr__res_high_po_5p73 L=18.46
XRTB1 etb vss vss sky130_fd_pr__res_high_po_5p73 L=18.46
XRTB2 etb vss vss sky130_fd_pr__res_high_po_5p73 L=18.46
XRTB3 etb vss vss sky130_fd_pr__res_high_po_5p73 L=18.46
XRTB4 etb vss vss sky130_fd_pr__res_high_po_5p73 L=18.46
XRDTL vss vss vss sky130_fd_pr__res_high_po_5p73 L=18.46
XRDTR vss vss vss sky130_fd_pr__res_high_po_5p73 L=18.46
* ---- degeneration: RA, RB to the centre node mid, each two matched unit segments in parallel
*   (RA1 RB1 .. RB2 RA2: common centroid about the axis in the layout), a dummy unit at each end
*   of the row (all terminals on vss); and the trim segments (halves + switch)
XRA1 sa mid vss sky130_fd_pr__res_high_po_5p73 L=26.2
XRA2 sa mid vss sky130_fd_pr__res_high_po_5p73 L=26.2
XRB1 sb mid vss sky130_fd_pr__res_high_po_5p73 L=26.2
XRB2 sb mid vss sky130_fd_pr__res_high_po_5p73 L=26.2
XRDL vss vss vss sky130_fd_pr__res_high_po_5p73 L=26.2
XRDR vss vss vss sky130_fd_pr__res_high_po_5p73 L=26.2
XR0A sa c0a vss sky130_fd_pr__res_high_po_0p35 L=32
XR0B sb c0b vss sky130_fd_pr__res_high_po_0p35 L=32
XS0 c0a t0 c0b vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR1A sa c1a vss sky130_fd_pr__res_high_po_0p69 L=32
XR1B sb c1b vss sky130_fd_pr__res_high_po_0p69 L=32
XS1 c1a t1 c1b vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2A sa c2a vss sky130_fd_pr__res_high_po_1p41 L=32
XR2B sb c2b vss sky130_fd_pr__res_high_po_1p41 L=32
XS2 c2a t2 c2b vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR3A sa c3a vss sky130_fd_pr__res_high_po_2p85 L=32
XR3B sb c3b vss sky130_fd_pr__res_high_po_2p85 L=32
XS3 c3a t3 c3b vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR4A sa c4a vss sky130_fd_pr__res_high_po_5p73 L=32
XR4B sb c4b vss sky130_fd_pr__res_high_po_5p73 L=32
XS4 c4a t4 c4b vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ---- fold: tops (six source units a side) and cascodes
XMFA fa pf efa vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4320 nf=180 ad=640.32 as=640.32 pd=4469.36 ps=4469.36
XMFB fb pf efb vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=4320 nf=180 ad=640.32 as=640.32 pd=4469.36 ps=4469.36
XRFA1 vdd efa vss sky130_fd_pr__res_high_po_5p73 L=22.28
XRFA2 vdd efa vss sky130_fd_pr__res_high_po_5p73 L=22.28
XRFA3 vdd efa vss sky130_fd_pr__res_high_po_5p73 L=22.28
XRFA4 vdd efa vss sky130_fd_pr__res_high_po_5p73 L=22.28
XRFA5 vdd efa vss sky130_fd_pr__res_high_po_5p73 L=22.28
XRFA6 vdd efa vss sky130_fd_pr__res_high_po_5p73 L=22.28
XRFB1 vdd efb vss sky130_fd_pr__res_high_po_5p73 L=22.28
XRFB2 vdd efb vss sky130_fd_pr__res_high_po_5p73 L=22.28
XRFB3 vdd efb vss sky130_fd_pr__res_high_po_5p73 L=22.28
XRFB4 vdd efb vss sky130_fd_pr__res_high_po_5p73 L=22.28
XRFB5 vdd efb vss sky130_fd_pr__res_high_po_5p73 L=22.28
XRFB6 vdd efb vss sky130_fd_pr__res_high_po_5p73 L=22.28
XRDFL vss vss vss sky130_fd_pr__res_high_po_5p73 L=22.28
XRDFR vss vss vss sky130_fd_pr__res_high_po_5p73 L=22.28
XMCA outn vcp fa vdd sky130_fd_pr__pfet_01v8_lvt L=1.5 W=1350 nf=54 ad=195.75 as=203 pd=1365.66 ps=1416.24
XMCB outp vcp fb vdd sky130_fd_pr__pfet_01v8_lvt L=1.5 W=1350 nf=54 ad=195.75 as=203 pd=1365.66 ps=1416.24
* ---- output sinks: fixed (ns) + CMFB-controlled (cmn), degenerated, cascoded
XMNCA outn vcn ka vss sky130_fd_pr__nfet_01v8 L=2 W=360 nf=18 ad=52.2 as=58 pd=365.22 ps=405.8
XMNCB outp vcn kb vss sky130_fd_pr__nfet_01v8 L=2 W=360 nf=18 ad=52.2 as=58 pd=365.22 ps=405.8
XMNA ka ns ena vss sky130_fd_pr__nfet_01v8 L=2 W=720 nf=36 ad=104.4 as=116 pd=730.44 ps=811.6
XMNB kb ns enb vss sky130_fd_pr__nfet_01v8 L=2 W=720 nf=36 ad=104.4 as=116 pd=730.44 ps=811.6
XRNA1 ena vss vss sky130_fd_pr__res_high_po_5p73 L=17.05
XRNA2 ena vss vss sky130_fd_pr__res_high_po_5p73 L=17.05
XRNB1 enb vss vss sky130_fd_pr__res_high_po_5p73 L=17.05
XRNB2 enb vss vss sky130_fd_pr__res_high_po_5p73 L=17.05
XRDNL vss vss vss sky130_fd_pr__res_high_po_5p73 L=17.05
XRDNR vss vss vss sky130_fd_pr__res_high_po_5p73 L=17.05
XMNVA ka cmn eva vss sky130_fd_pr__nfet_01v8 L=1 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XMNVB kb cmn evb vss sky130_fd_pr__nfet_01v8 L=1 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XRVA1 eva vss vss sky130_fd_pr__res_high_po_2p85 L=26.08
XRVA2 eva vss vss sky130_fd_pr__res_high_po_2p85 L=26.08
XRVB1 evb vss vss sky130_fd_pr__res_high_po_2p85 L=26.08
XRVB2 evb vss vss sky130_fd_pr__res_high_po_2p85 L=26.08
XRDVL vss vss vss sky130_fd_pr__res_high_po_2p85 L=26.08
XRDVR vss vss vss sky130_fd_pr__res_high_po_2p85 L=26.08
* ---- CMFB: degenerated pairs against vocm; its mirror into the sinks degenerated alike
XMCT1 ct1 ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMCT2 ct2 ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMC1A cmx outp e1a vss sky130_fd_pr__nfet_01v8_lvt L=1 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMC1B cmy vocm e1b vss sky130_fd_pr__nfet_01v8_lvt L=1 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMC2A cmx outn e2a vss sky130_fd_pr__nfet_01v8_lvt L=1 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMC2B cmy vocm e2b vss sky130_fd_pr__nfet_01v8_lvt L=1 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XRE1A e1a ct1 vss sky130_fd_pr__res_high_po_0p69 L=1.5
XRE1B e1b ct1 vss sky130_fd_pr__res_high_po_0p69 L=1.5
XRE2A e2a ct2 vss sky130_fd_pr__res_high_po_0p69 L=1.5
XRE2B e2b ct2 vss sky130_fd_pr__res_high_po_0p69 L=1.5
XMCX cmx cmx vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMCY cmy cmy vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMCX2 cmn cmx vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMCN cmn cmn ecn vss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XRCN ecn vss vss sky130_fd_pr__res_high_po_2p85 L=19.25
XCXP outp vss sky130_fd_pr__cap_mim_m3_1 W=28 L=28
XCXN outn vss sky130_fd_pr__cap_mim_m3_1 W=28 L=28
* ---- integrating capacitance: 4 MiM, two antiparallel halves; with the CMFB capacitors, devices and wiring on the outputs they make the loop's C1 = 7.3 pF (sizing.py)
XC1A outp outn sky130_fd_pr__cap_mim_m3_1 W=25.83 L=25.83
XC1B outp outn sky130_fd_pr__cap_mim_m3_1 W=25.83 L=25.83
XC2A outn outp sky130_fd_pr__cap_mim_m3_1 W=25.83 L=25.83
XC2B outn outp sky130_fd_pr__cap_mim_m3_1 W=25.83 L=25.83
.ends gmc_int
