* gridos_ring: Schmitt-trigger ring on the core rail, current-starved timing stage
.subckt gridos_ring VDDL VSS VBN VBP ENL ENLB OUTA OUTB SP SN
* Three inversions: Schmitt trigger OUTA -> SX, driver SX -> SY, timing stage SY -> OUTA.
* OUTA ramps up on a copy of the timing NMOS current until the trigger's rising trip V_M+;
* SY then resets OUTA to VSS through an NMOS. Core NMOS bodies on VBN, core PMOS bodies on VBP.
* Per um at the generators' points (27 C), lvt PMOS L = 0.5 carries 308 nA at tt and 23 nA at sf,
* lvt NMOS L = 0.5 21 nA at tt, 14 at ss and 12 at fs: the PMOS edges are what spread.

* Schmitt trigger, six transistors
* P1, P2: L = 0.5, five times L = 1 at sf, so SX rises after the reset within the period
XP1 YP OUTA VDDL VBP sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XP2 SX OUTA YP VBP sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* P3: feedback against P1 (sigma); wider lowers V_M- at fs, so the reset there ends lower
XP3 VSS SX YP VBP sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1 as=0.35 ad=0.35 ps=2.98 pd=2.98
* N1, N2: input pair, three times the PMOS pair against its leakage at fs
XN2 SX OUTA XN VBN sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
XN1 XN OUTA NF VBN sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
* N3: feedback against N1 (rho), scaled with the pair
XN3 VDDL SX XN VBN sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
* enable footer, wide so it adds little to the input pair
XNE NF ENL VSS VBN sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
* disable: holds SX high, long for low leakage at fs
XPE SX ENL VDDL VBP sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42

* driver SX -> SY, into the reset gate
* PY: 2 um, its leakage at fs (25 nA/um) stays under NY's pull
XPY SY SX VDDL VBP sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* NY: ends the reset; three times PY so SY stays low at fs
XNY SY SX VSS VBN sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58

* timing stage
* timing NMOS: DC-gated on ENL, W*L = 48 um2 for matching; one device of the generators'
* L = 2, about 33 nA at tt, so the ramp is two thirds of the period
XNT1 MB ENL VSS VBN sky130_fd_pr__nfet_01v8 w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58
* 1:1 mirror onto OUTA; W = 64 keeps the diode's VSG low enough at sf to leave the timing
* NMOS about 30 mV of drain (14 mV at W = 32 and 44 nA)
XPMD MB MB VDDL VBP sky130_fd_pr__pfet_01v8_lvt w=64 l=1 as=18.56 ad=18.56 ps=128.58 pd=128.58
XPMO OUTA MB VDDL VBP sky130_fd_pr__pfet_01v8_lvt w=64 l=1 as=18.56 ad=18.56 ps=128.58 pd=128.58
* reset: pulls the timing charge to VSS before SY falls; narrower leaves OUTA high at fs
XNR OUTA SY VSS VBN sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 as=6.96 ad=6.96 ps=48.58 pd=48.58
* disabled: OUTA to VSS, standard Vt for low leakage when enabled
XNO OUTA ENLB VSS VBN sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* buffers off SY: varactor B in antiphase to OUTA's reset edge, and the level-shifter pair
* S1: the driver's ratio, which follows SY at every corner: PS1 at 2 lifts S1 within SY's low
* time at sf (0.5 left FOUT high), NS1 at three times PS1 beats its fs leakage (3 left FOUT low);
* their 4 um2 of gate stays small beside the reset gate's 12
XPS1 S1 SY VDDL VBP sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XNS1 S1 SY VSS VBN sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58
* OUTB: varactor B's gate
XPB OUTB S1 VDDL VBP sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XNB OUTB S1 VSS VBN sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* output pair: SN in SY polarity, SP its complement; wide NMOS pass the short SY pulse
XPN SN S1 VDDL VBP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNN SN S1 VSS VBN sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XPP SP SN VDDL VBP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNP SP SN VSS VBN sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends gridos_ring
