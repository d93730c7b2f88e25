* gridos_pdbb: PMOS-only body bias for the core n-wells, a three-stage chain
.subckt gridos_pdbb VDDL VSS ENL VBP

* stage 1, process sensor: X high when the lvt PMOS is slow or cold.
* The gate-on-source load moves 50 to 100 times more than the on device between sf and fs
* (measured at 0.35 V), so X swings to a rail at sf, ss_cold and fs, ff_hot.
* Fed from VDDL: the enable buffer's ENL sags 23 mV under 0.9 nA
* long and narrow: 0.8 nA at tt, 17 nA at ff_hot
XT1 X VSS VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* gate-on-source sensor, width sets X at tt
XB1 VSS X X X sky130_fd_pr__pfet_01v8_lvt w=1.28 l=0.35 as=0.3712 ad=0.3712 ps=3.14 pd=3.14

* stage 2: Y low at the slow corners
* pull-up, off at slow
XT2 Y X VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* long load, gate on VSS
XB2 VSS VSS Y Y sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* stage 3: Q, a lower copy of Y, pulled down through a gate on Y
* weak pull-up, off at slow
XTQ Q X VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* pull-down on Y, body on Q
XBQ VSS Y Q Q sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* output
* pull-up on X: weak, low leakage at slow
XT3 VBP X VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* pull-down on Q, body on Q: sinks the forward junctions at sf; its leakage is the fast-corner current
XB3 VSS Q VBP Q sky130_fd_pr__pfet_01v8_lvt w=10 l=0.4 as=2.9 ad=2.9 ps=20.58 pd=20.58

* disable: Y, Q and VBP to VDDL, so XBQ and XB3 are off; small, they leak like XT2
XEY Y ENL VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XEQ Q ENL VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XEV VBP ENL VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends gridos_pdbb
