* gridos input follower
.subckt gridos_follower VDDH VSS VIN EN VCTRL

* input divider
* 22 equal high_po units of ~203 kOhm (4.5 MOhm) load the 100 kOhm sensor by a fixed 2.2%,
* 2.4% at low resistance. The tap 10 units above VSS gives a gain of 0.445 from the sensor, which
* puts 0..0.9 V on about 0.36 V of the varactor onset (VCTRL about 0.92 to 1.32 V at tt).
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
XR21 RD19 RD20 VSS sky130_fd_pr__res_high_po w=0.35 l=200
XR22 RD20 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=200

* source follower at the varactors' L, so its threshold tracks theirs; W = 4 puts VCTRL about
* 60 mV lower than a 1/2 pair would, off the saturating top of the onset. Body on VCTRL, in
* the varactor well.
XMF1 SW GATE VCTRL VCTRL sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
* enable switch in the drain path, long L for low off leakage
XMS SW EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* bias source: 12 x 0.42/20 in series (L = 240 um) with the gate on VSS, in strong inversion,
* so the current follows (VDDH - Vth)^2: ~44 nA at tt, ~23 nA at ss_cold (1.62 V, 0 C)
XMB1 BS1 VSS VDDH VDDH sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMB2 BS2 VSS BS1 VDDH sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMB3 BS3 VSS BS2 VDDH sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMB4 BS4 VSS BS3 VDDH sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMB5 BS5 VSS BS4 VDDH sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMB6 BS6 VSS BS5 VDDH sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMB7 BS7 VSS BS6 VDDH sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMB8 BS8 VSS BS7 VDDH sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMB9 BS9 VSS BS8 VDDH sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMB10 BS10 VSS BS9 VDDH sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMB11 BS11 VSS BS10 VDDH sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMB12 VCTRL VSS BS11 VDDH sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42

* precharge to VDDH while disabled; long L because EN high (1.8 V) may sit 0.18 V below VDDH
XMP VCTRL EN VDDH VDDH sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* decap, 2 x 30 x 25 um (~3.2 pF): <= 2 mV pp with the antiphase pair, <= 10 mV if one side is
* left uncancelled. Not larger, because the tail from the precharge must reach 1 mV in < 50 us
* (46 us at ss, 70 C).
XC1 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=25
XC2 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=25
.ends gridos_follower
