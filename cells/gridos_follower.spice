* gridos input follower
.subckt gridos_follower VDDH VSS VIN EN VCTRL

* input divider
* 21 equal high_po units of ~203 kOhm (4.3 MOhm) load the 100 kOhm sensor by a fixed 2.3%,
* 2.6% at low resistance. The tap 9 units above VSS gives a gain of 0.419 from the sensor, which
* puts 0..0.9 V on 0.38 V of the varactor onset. One unit fewer than 10 of 22 keeps both ends of
* the window off the onset's flat parts, at 0 C and at fs.
XR1 VIN RD1 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XR2 RD1 RD2 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XR3 RD2 RD3 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XR4 RD3 RD4 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XR5 RD4 RD5 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XR6 RD5 RD6 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XR7 RD6 RD7 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XR8 RD7 RD8 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XR9 RD8 RD9 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XR10 RD9 RD10 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XR11 RD10 RD11 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XR12 RD11 GATE VSS sky130_fd_pr__res_high_po w=0.35 l=200
XR13 GATE RD12 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XR14 RD12 RD13 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XR15 RD13 RD14 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XR16 RD14 RD15 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XR17 RD15 RD16 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XR18 RD16 RD17 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XR19 RD17 RD18 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XR20 RD18 RD19 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XR21 RD19 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=200

* source follower near the varactors' L, so its threshold tracks theirs. W = 1.5, L = 3 on the
* 26 nA tail puts VCTRL at 0.94 to 1.31 V at tt; L = 2 sat 24 mV lower, where the window's foot
* went flat at fs. Body on VCTRL, in the varactor well.
XMF1 SW GATE VCTRL VCTRL sky130_fd_pr__pfet_01v8 w=1.5 l=3 as=0.435 ad=0.435 ps=3.58 pd=3.58
* enable switch in the drain path, long L for low off leakage
XMS SW EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* tail bias: a beta multiplier, so the tail is 2 n UT ln 4 / R (26 nA at tt, 21 at ss_cold,
* 33 at ff_hot) and does not follow VDDH. A strong-inversion source on VDDH lifted VCTRL by
* 46 mV from 1.62 to 1.98 V at ss, 0 C and broke linearity at 0 C.
* enable: local inverter, header switch, and PG held at VSS while disabled, so the loop starts
* from full current at EN instead of creeping out of its zero-current state (40 us)
* inverter near minimum size: it switches once a reading and only leaks
XIP ENB EN VDDH VDDH sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
XIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
* header W = 1: well under a mV of drop at the branches' 34 nA
XMH VDDB ENB VDDH VDDH sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* PG hold: only discharges the mirror's gates, so minimum width
XPD PG ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
* mirror at L = 8, for output resistance with 0.26 V of headroom at ss_cold
XMR1 NL PG VDDB VDDH sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMR2 PG PG VDDB VDDH sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
* tail, two copies of a branch, on VDDH itself: behind the header, the precharged VCTRL would feed
* back through them into PG while disabled
XMO1 VCTRL PG VDDH VDDH sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMO2 VCTRL PG VDDH VDDH sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
* weak-inversion pair 1:4, four separate units; L = 4 so the branches' unequal drains barely move it
XNR1 NL NL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XNR2 PG NL RS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XNR3 PG NL RS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XNR4 PG NL RS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XNR5 PG NL RS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 18 high_po units of about 203 kOhm in series (3.7 MOhm)
XRB1 RS RB1 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRB2 RB1 RB2 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRB3 RB2 RB3 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRB4 RB3 RB4 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRB5 RB4 RB5 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRB6 RB5 RB6 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRB7 RB6 RB7 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRB8 RB7 RB8 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRB9 RB8 RB9 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRB10 RB9 RB10 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRB11 RB10 RB11 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRB12 RB11 RB12 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRB13 RB12 RB13 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRB14 RB13 RB14 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRB15 RB14 RB15 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRB16 RB15 RB16 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRB17 RB16 RB17 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRB18 RB17 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=200

* start-up for the operating point: with no current PG sits at VDDH and the stack pulls NL up.
* Running, it has 0.3 to 0.7 V across three long devices and passes at most a few pA.
XNK1 PG PG SK1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
XNK2 SK1 SK1 SK2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
XNK3 SK2 SK2 NL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42

* precharge to VDDH while disabled; long L because EN high (1.8 V) may sit 0.18 V below VDDH
XMP VCTRL EN VDDH VDDH sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* decap, 2 x 30 x 25 um (~3.2 pF): <= 2 mV pp with the antiphase pair, <= 10 mV if one side is
* left uncancelled. Not larger, because the tail from the precharge must reach 1 mV in < 50 us
* (39 us at ss, 70 C).
XC1 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=25
XC2 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=25
.ends gridos_follower
