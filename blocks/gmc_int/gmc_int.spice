* Front-end Gm-C integrator of kiln-sigma, full form.
* Each half (A shown; B mirrors it) is a source follower held at constant current by a loop:
*   M1A (nfet_01v8 in deep n-well, body = source) follows inp at sa; MP1A feeds it I1 = 200 uA.
*   The loop amplifier (PMOS common source MAA with sink MSA, Miller capacitance CCA with its
*   nulling resistor RZA) senses M1A's drain xa and drives the gate of the current injector
*   M2A (nfet_01v8_lvt, source on sa), so M1A's current - and its Vgs - stays constant and sa
*   copies inp. The differential input therefore appears across the degeneration network
*   between sa and sb (RA + RB, each two parallel units, and the switched trim segments), and M2A delivers the network's
*   current, i = vid / R, to the fold node fa. Tail MTA sinks I1 + I2 = 800 uA from sa.
*   Fold: MFA sources 1.1 mA into fa; cascode MCA carries it, less M2A's current, to outn;
*   cascoded sinks (MNCA over MNA + the CMFB-controlled MNVA) take 500 uA from outn. Input inp
*   therefore drives outp up through side B's mirror image: the integrator is non-inverting.
* gm tune: five binary-weighted trim segments between sa and sb, each split in two equal
*   res_high_po halves with an nfet switch at its centre (the differential virtual ground, so
*   the switch sees no signal swing). Pins t0..t4 (logic, VDD = on) are driven by the tune loop.
* CMFB: two resistively degenerated nfet_01v8_lvt pairs compare outp and outn with vocm; the
*   output-side current (cmx) is mirrored into cmn, which sets the variable part of the sinks.
*   CXP/CXN give the common-mode loop its dominant pole.
* Headroom under signal (1.71 V corner): at the positive peak M2A carries I2 + 256 uA, so the
*   loop amplifier's output ya = sa + 0.15 V + Vgs2 must stay a margin below VDD - Vdsat(MAA);
*   MAA (W 360) and M2A (W 300) are wide for a low Vdsat and a low Vgs2 (hand margin 165 mV
*   at ss_hot_low; at W 120 / 200 it was 55 mV and the transient HD3 fell to -72.9 dBc there,
*   -65.4 dBc at 1.65 V). The tail MTA (W 800, same 800 uA: MT0 W 25) is wide for a low
*   Vdsat at the negative peak of sa: its channel-length modulation under the 0.3 V swing of
*   sa is the largest single third-order term of the output current.
* Sizes: blocks/gmc_int/sizing.py (hand analysis). L, W in um (the kit's lib sets scale=1u);
* W is the total width of nf fingers.
* Pins: supply, ground/substrate, inputs, outputs, output common-mode reference, bias reference
* current (25 uA, sunk by the block), tune code (t0 = LSB).
.subckt gmc_int vdd vss inp inn outp outn vocm ibias t0 t1 t2 t3 t4
* ---- bias from ibias (25 uA into the diode MB0)
XMB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=10 nf=2
XMB1 pb ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=10 nf=2
XMPB pb pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=30 nf=3
XMB2 vcp ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=10 nf=2
XMPC vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1
XMPN vcn pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=30 nf=3
XMNC vcn vcn vss vss sky130_fd_pr__nfet_01v8 L=4 W=2.5 nf=1
XMB5 pf ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=10 nf=2
XMPF pf pf vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=60 nf=3
XMPS ns pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=30 nf=3
XMNS ns ns vss vss sky130_fd_pr__nfet_01v8 L=4 W=40 nf=2
XMPT nt pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=30 nf=3
XMT0 nt nt vss vss sky130_fd_pr__nfet_01v8 L=4 W=25 nf=2
* ---- input followers: deep n-well, body = source; dummies on the island's source/body net
XM1A xa inp sa sa sky130_fd_pr__nfet_01v8 L=1 W=80 nf=16
XM1B xb inn sb sb sky130_fd_pr__nfet_01v8 L=1 W=80 nf=16
XM1DA sa sa sa sa sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4
XM1DB sb sb sb sb sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4
XMP1A xa pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=240 nf=24
XMP1B xb pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=240 nf=24
* ---- loop amplifiers: common source, Miller capacitance with nulling resistor
XMAA ya xa vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=360 nf=36
XMAB yb xb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=360 nf=36
*   Sized for the extracted view: the layout's wiring C on xa, ya and sa cost the loop 14-21
*   deg of phase margin (measured); a larger Cc (25 um MiM), a smaller Rz and the amplifier at
*   450 uA (MSA W 180) give it back (extracted proxy: 60-69 deg at the CI corners, T(3 MHz)
*   34-36 dB against 37-39)
XMSA ya ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=180 nf=36
XMSB yb ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=180 nf=36
XRZA ya yza vss sky130_fd_pr__res_high_po_5p73 L=8.5
XRZB yb yzb vss sky130_fd_pr__res_high_po_5p73 L=8.5
XCCA yza xa sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCCB yzb xb sky130_fd_pr__cap_mim_m3_1 W=25 L=25
* ---- current injectors and tails
XM2A fa ya sa vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=300 nf=30
XM2B fb yb sb vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=300 nf=30
XMTA sa nt vss vss sky130_fd_pr__nfet_01v8 L=4 W=800 nf=80
XMTB sb nt vss vss sky130_fd_pr__nfet_01v8 L=4 W=800 nf=80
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
XS0 c0a t0 c0b vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
XR1A sa c1a vss sky130_fd_pr__res_high_po_0p69 L=32
XR1B sb c1b vss sky130_fd_pr__res_high_po_0p69 L=32
XS1 c1a t1 c1b vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XR2A sa c2a vss sky130_fd_pr__res_high_po_1p41 L=32
XR2B sb c2b vss sky130_fd_pr__res_high_po_1p41 L=32
XS2 c2a t2 c2b vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
XR3A sa c3a vss sky130_fd_pr__res_high_po_2p85 L=32
XR3B sb c3b vss sky130_fd_pr__res_high_po_2p85 L=32
XS3 c3a t3 c3b vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1
XR4A sa c4a vss sky130_fd_pr__res_high_po_5p73 L=32
XR4B sb c4b vss sky130_fd_pr__res_high_po_5p73 L=32
XS4 c4a t4 c4b vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1
* ---- fold: tops and cascodes
XMFA fa pf vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2640 nf=132
XMFB fb pf vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2640 nf=132
XMCA outn vcp fa vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=600 nf=30
XMCB outp vcp fb vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=600 nf=30
* ---- output sinks: fixed (ns) + CMFB-controlled (cmn), cascoded
XMNCA outn vcn ka vss sky130_fd_pr__nfet_01v8 L=2 W=240 nf=12
XMNCB outp vcn kb vss sky130_fd_pr__nfet_01v8 L=2 W=240 nf=12
XMNA ka ns vss vss sky130_fd_pr__nfet_01v8 L=4 W=620 nf=31
XMNB kb ns vss vss sky130_fd_pr__nfet_01v8 L=4 W=620 nf=31
XMNVA ka cmn vss vss sky130_fd_pr__nfet_01v8 L=2 W=60 nf=12
XMNVB kb cmn vss vss sky130_fd_pr__nfet_01v8 L=2 W=60 nf=12
* ---- CMFB: degenerated pairs against vocm
XMCT1 ct1 ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=40 nf=8
XMCT2 ct2 ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=40 nf=8
XMC1A cmx outp e1a vss sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=2
XMC1B cmy vocm e1b vss sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=2
XMC2A cmx outn e2a vss sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=2
XMC2B cmy vocm e2b vss sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=2
XRE1A e1a ct1 vss sky130_fd_pr__res_high_po_0p69 L=3.13
XRE1B e1b ct1 vss sky130_fd_pr__res_high_po_0p69 L=3.13
XRE2A e2a ct2 vss sky130_fd_pr__res_high_po_0p69 L=3.13
XRE2B e2b ct2 vss sky130_fd_pr__res_high_po_0p69 L=3.13
XMCX cmx cmx vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=2
XMCY cmy cmy vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=2
XMCX2 cmn cmx vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=2
XMCN cmn cmn vss vss sky130_fd_pr__nfet_01v8 L=2 W=40 nf=8
XCXP outp vss sky130_fd_pr__cap_mim_m3_1 W=28 L=28
XCXN outn vss sky130_fd_pr__cap_mim_m3_1 W=28 L=28
* ---- integrating capacitance: 4 MiM, two antiparallel halves; with the CMFB capacitors, devices and wiring on the outputs they make the loop's C1 = 7.3 pF (sizing.py)
XC1A outp outn sky130_fd_pr__cap_mim_m3_1 W=26.5 L=26.5
XC1B outp outn sky130_fd_pr__cap_mim_m3_1 W=26.5 L=26.5
XC2A outn outp sky130_fd_pr__cap_mim_m3_1 W=26.5 L=26.5
XC2B outn outp sky130_fd_pr__cap_mim_m3_1 W=26.5 L=26.5
.ends gmc_int
