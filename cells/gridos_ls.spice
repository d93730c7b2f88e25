* gridos_ls: core-to-VDDH level shifter, Wilson mirror with lvt inputs, Schmitt buffer, output taper
.subckt gridos_ls VDDH VSS INA INB OUT VBN
* The lvt inputs sit in the core p-well on VBN. At ss, 0 C and 0.34 V of gate drive they carry
* 1.2 nA/um with the body on VSS and 12 nA/um with it at VDDL.

* Wilson mirror
* INA, the ring's short pulse, pulls A down and MPX charges X at a multiple of INA's current.
* INB pulls X down once MPA has lifted A and cut MPX. Each state ends with the conducting input's
* path cut, so neither draws more than leakage. The mirror ratio is fixed: a ratio switched by
* the output state sped up the falling edge but made the mirror oscillate while both inputs
* were high, as they are around a slow ring edge.
* INA input: 1.5x INB's for the short pulse; two fingers, shared drain
XMNA A INA VSS VBN sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 as=1.74 ad=1.5 ps=13.16 pd=7
* INB input: L = 0.5 gives 2.4x L = 0.15 at ss, 0 C; two fingers, shared drain
XMNX X INB VSS VBN sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1 ps=9.16 pd=5
* mirror 1:6 in width (MPA sees the larger drain voltage): at 1:4 the slow PMOS at sf lost
* whole 59 ns pulses under VDDH ripple
XMPA A M VDDH VDDH sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMPM M M VDDH VDDH sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.5 as=0.73 ad=0.73 ps=5.62 pd=5.62
* output device: lvt, X tops out 0.3 V under VDDH; minimum gate on A
XMPX X A M VDDH sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* Schmitt buffer X -> S
* Each side is starved by a diode while it takes S over, so the crowbar as X ramps stays near
* the Wilson's current. T shorts the diode of the side that holds S, and the P diode's drop
* is the hysteresis (0.9 to 1.1 V). Starving by long L was dropped: see the design notes.
* input pair: minimum gates on X; hvt P keeps the rising trip under X's top at fs
XP1 S X PS VDDH sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XN1 S X NS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* P diode: lvt, so S still rises at ss, 0 C and 1.62 V
XPH PS PS VDDH VDDH sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.12 ad=0.12 ps=1.42 pd=1.42
* P short
XPSW PS T VDDH VDDH sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* N diode: lvt, X reaches only 1.25 V at ss, 0 C
XNH NS NS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* N path following INA's current
XNG NS INA VSS VBN sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
* N short
XNSW NS T VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* feedback stage S -> T: L = 0.5 for a small crowbar while S ramps
XP2 T S VDDH VDDH sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
XN2 T S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* taper T -> U -> OUT
* minimum inverter
XP3 U T VDDH VDDH sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XN3 U T VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* output: 10 fF and a dfrtp_1 clock pin in under 1 ns
XPO OUT U VDDH VDDH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XNO OUT U VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends gridos_ls
