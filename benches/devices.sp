gridos device study: subthreshold current against forward body bias
* Each device at |VGS| = |VDS| = VDDL, body swept over the forward range 0..VDDL;
* the curves go to devices_n.txt and devices_p.txt for gridos.devices.
* NMOS bodies rise from VSS, PMOS bodies fall from VDDL (forward bias only).

vdl vdl 0 {vcore}
* body sources follow the sweep fraction, so the range is 0..VDDL at every corner
vfrac frac 0 0
ebn vbn 0 frac 0 {vcore}
ebp vbp 0 frac 0 {vcore}

* candidate timing NMOS, W = 4 um
xn1 dn1 vdl 0 vbn sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn2 dn2 vdl 0 vbn sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn3 dn3 vdl 0 vbn sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn4 dn4 vdl 0 vbn sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn5 dn5 vdl 0 vbn sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
vn1 vdl dn1 0
vn2 vdl dn2 0
vn3 vdl dn3 0
vn4 vdl dn4 0
vn5 vdl dn5 0

* candidate PMOS, W = 4 um
xp1 dp1 0 vdl vbp sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp2 dp2 0 vdl vbp sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp3 dp3 0 vdl vbp sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp4 dp4 0 vdl vbp sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
vp1 dp1 0 0
vp2 dp2 0 0
vp3 dp3 0 0
vp4 dp4 0 0

.control
dc vfrac 0 1 0.01
wrdata devices_n.txt v(vbn) i(vn1) i(vn2) i(vn3) i(vn4) i(vn5)
let last = length(v(frac)) - 1
let n_l05_nobias_na = i(vn1)[0] * 1e9
let n_l05_full_na = i(vn1)[last] * 1e9
let n_l1_nobias_na = i(vn2)[0] * 1e9
let n_l1_full_na = i(vn2)[last] * 1e9
echo "n_l05_nobias_na = $&n_l05_nobias_na"
echo "n_l05_full_na = $&n_l05_full_na"
echo "n_l1_nobias_na = $&n_l1_nobias_na"
echo "n_l1_full_na = $&n_l1_full_na"
dc vfrac 1 0 -0.01
wrdata devices_p.txt v(vbp) i(vp1) i(vp2) i(vp3) i(vp4)
let last = length(v(frac)) - 1
let p_l05_nobias_na = i(vp2)[0] * 1e9
let p_l05_full_na = i(vp2)[last] * 1e9
echo "p_l05_nobias_na = $&p_l05_nobias_na"
echo "p_l05_full_na = $&p_l05_full_na"
.endc
.end
