* gridos_ring: Schmitt-trigger ring on the core rail, current-starved timing stage
.subckt gridos_ring VDDL VSS VBN VBP ENL ENLB OUTA OUTB SP SN
* Three inversions: Schmitt trigger OUTA -> SX, driver SX -> SY, timing stage SY -> OUTA.
* OUTA ramps up on a copy of the timing NMOS current until the trigger's rising trip V_M+ (an
* NMOS input against an NMOS feedback device); SY then resets OUTA to VSS through an NMOS.
* So both edges of the timing charge are NMOS-defined, and the PMOS only switch logic nodes.
* Core NMOS bodies on VBN (p-well in deep n-well), core PMOS bodies on VBP.

* Schmitt trigger, six transistors
* P1, P2: W = 2 so SX rises in tens of ns after the reset, even at sf. P1 at L = 1 cuts the
* pair's leakage at fs (25 nA/um at L = 0.5 with VSG = 0), which held SX at 0.18 V there
XP1 YP OUTA VDDL VBP sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XP2 SX OUTA YP VBP sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* P3: feedback against P1, sets V_M- (sigma); weak, so it cannot stall SX after the reset
XP3 VSS SX YP VBP sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
* N1, N2: input pair; lvt carries about 25 times less than lvt PMOS per um here
XN2 SX OUTA XN VBN sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
XN1 XN OUTA NF VBN sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
* N3: feedback against N1, sets V_M+ (rho)
XN3 VDDL SX XN VBN sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
* enable footer, wide so it adds little to the input pair
XNE NF ENL VSS VBN sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
* disable: holds SX high, long for low leakage at fs
XPE SX ENL VDDL VBP sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42

* driver SX -> SY, into the reset gate (12 um2)
XPY SY SX VDDL VBP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XNY SY SX VSS VBN sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* timing stage
* timing NMOS: DC-gated on ENL (VDDL when enabled), W*L = 64 um2 for matching; the
* generators hold its current, about 50 nA at tt
XNT1 MB ENL VSS VBN sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
XNT2 MB ENL VSS VBN sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
* 1:1 mirror onto OUTA; W = 32 keeps the diode's VSG under 0.28 V at sf, so the timing NMOS
* keeps 70 mV of drain headroom there (45 mV at W = 16, and the current falls)
XPMD MB MB VDDL VBP sky130_fd_pr__pfet_01v8_lvt w=32 l=1 as=9.28 ad=9.28 ps=64.58 pd=64.58
XPMO OUTA MB VDDL VBP sky130_fd_pr__pfet_01v8_lvt w=32 l=1 as=9.28 ad=9.28 ps=64.58 pd=64.58
* reset: pulls the timing charge to VSS within the loop's delay; the mirror current it sinks
* meanwhile is the stage's only crowbar
XNR OUTA SY VSS VBN sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 as=6.96 ad=6.96 ps=48.58 pd=48.58
* disabled: OUTA to VSS, standard Vt for low leakage when enabled
XNO OUTA ENLB VSS VBN sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* buffers off SY: varactor B in antiphase to OUTA's reset edge, and the level-shifter pair.
* SY is high only for the reset (about a fifth of the period), so the NMOS are wide enough
* to pass that pulse at full swing through two stages
XPS1 S1 SY VDDL VBP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNS1 S1 SY VSS VBN sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
XPB OUTB S1 VDDL VBP sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XNB OUTB S1 VSS VBN sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* output pair: SN in SY polarity, SP its complement
XPN SN S1 VDDL VBP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNN SN S1 VSS VBN sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XPP SP SN VDDL VBP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNP SP SN VSS VBN sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends gridos_ring
