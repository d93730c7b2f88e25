gridos level shifter and enable buffer: edges, power, static current, crowbar, VDDH ripple
* Starts at the operating point with INA low and INB high in every shifter copy (X low, OUT low),
* the NDBB enabled, and EN low (D) or high (E) for the enable buffers.
.param tedge=20n vrip=0.1 rsrc=10

* Copies: A INA high 25 % of the period (the ring's SP duty at tt) on a clean rail, then parked
* high and low; B the same with VDDH ripple; C a short pulse (INA high 10 %) on a clean rail; F the
* short pulse with ripple; G the 25 % clock with both inputs high for a tenth of the period around
* each edge, as a slow ring edge leaves them; H a 50 % clock; D the enable buffer on the rippled
* rail; E the enable buffer on clean rails. The
* clock runs at the ring's planned frequency for the corner's temperature (0.5 MHz at 0 C, 1.7 MHz
* at 27 C, 4 MHz at 70 C); the control section sets the sources. Every shifter is driven by two
* core inverters, loaded by a dfrtp_1 clock pin (D and RESET_B high) and 10 fF, and has 1 fF of
* wire on each inner net.
vdl vdl 0 {vcore}

* VBN from the NDBB, into the core p-well (the junction of an off NMOS with the well's area)
xdbb vdl 0 0 vbn gridos_ndbb
xwell vdl vdl vdl vbn sky130_fd_pr__nfet_01v8 w=1 l=1 as=82 ad=82 ps=40 pd=40

.subckt coreinv in out vdl vbn
* Stand-in for the ring's output pair, NMOS on VBN and PMOS at the forward end of the VBP range.
* Sized for edges near 50 ns into one shifter input (about 14 fF) at ss, 0 C; 5 to 40 ns elsewhere.
xp out in vdl 0 sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 as=3.48 ad=3.48 ps=24.58 pd=24.58
xn out in 0 vbn sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58
.ends coreinv

* A: clock pulses (the control section sets their number), then parked high, then low
vha vha 0 {vdd}
vsa sa1 0 pulse(0 {vcore} 100n {tedge} {tedge} 274n 588n 6)
vpa sa sa1 pulse(0 {vcore} 3.6u {tedge} {tedge} 3u 10u 1)
vsab sab1 0 pulse({vcore} 0 100n {tedge} {tedge} 274n 588n 6)
vpab sab sab1 pulse(0 {-vcore} 3.6u {tedge} {tedge} 3u 10u 1)
xda1 sa inba vdl vbn coreinv
xda2 sab ina vdl vbn coreinv
xlsa vha 0 ina inba outa vbn gridos_ls
X_ffa outa vha vha 0 0 vha vha qa sky130_fd_sc_hd__dfrtp_1
cla outa 0 10f

* B: 50 % clock with 100 mV pp, 20 MHz square ripple (1 ns edges) on VDDH through rsrc
vrb rb 0 pulse({vdd-vrip/2} {vdd+vrip/2} 13n 1n 1n 24n 50n)
rb rb vhb {rsrc}
vsb sb 0 pulse(0 {vcore} 100n {tedge} {tedge} 274n 588n)
vsbb sbb 0 pulse({vcore} 0 100n {tedge} {tedge} 274n 588n)
xdb1 sb inbb vdl vbn coreinv
xdb2 sbb inb vdl vbn coreinv
xlsb vhb 0 inb inbb outb vbn gridos_ls
X_ffb outb vhb vhb 0 0 vhb vhb qb sky130_fd_sc_hd__dfrtp_1
clb outb 0 10f

* C: short pulse, clean rail
vhc vhc 0 {vdd}
vsc sc 0 pulse(0 {vcore} 100n {tedge} {tedge} 39n 588n)
vscb scb 0 pulse({vcore} 0 100n {tedge} {tedge} 39n 588n)
xdc1 sc inbc vdl vbn coreinv
xdc2 scb inc vdl vbn coreinv
xlsc vhc 0 inc inbc outc vbn gridos_ls
X_ffc outc vhc vhc 0 0 vhc vhc qc sky130_fd_sc_hd__dfrtp_1
clc outc 0 10f

* F: short pulse with ripple
vrf rf 0 pulse({vdd-vrip/2} {vdd+vrip/2} 13n 1n 1n 24n 50n)
rf rf vhf {rsrc}
vsf sf 0 pulse(0 {vcore} 100n {tedge} {tedge} 39n 588n)
vsfb sfb 0 pulse({vcore} 0 100n {tedge} {tedge} 39n 588n)
xdf1 sf inbf vdl vbn coreinv
xdf2 sfb inf vdl vbn coreinv
xlsf vhf 0 inf inbf outf vbn gridos_ls
X_fff outf vhf vhf 0 0 vhf vhf qf sky130_fd_sc_hd__dfrtp_1
clf outf 0 10f

* G: both inputs high around each edge, clean rail
vhg vhg 0 {vdd}
vsg sg 0 pulse(0 {vcore} 159n {tedge} {tedge} 156n 588n)
vsgb sgb 0 pulse({vcore} 0 100n {tedge} {tedge} 274n 588n)
xdg1 sg inbg vdl vbn coreinv
xdg2 sgb ing vdl vbn coreinv
xlsg vhg 0 ing inbg outg vbn gridos_ls
X_ffg outg vhg vhg 0 0 vhg vhg qg sky130_fd_sc_hd__dfrtp_1
clg outg 0 10f

* H: 50 % clock, clean rail
vhh vhh 0 {vdd}
vsh sh 0 pulse(0 {vcore} 100n {tedge} {tedge} 274n 588n)
vshb shb 0 pulse({vcore} 0 100n {tedge} {tedge} 274n 588n)
xdh1 sh inbh vdl vbn coreinv
xdh2 shb inh vdl vbn coreinv
xlsh vhh 0 inh inbh outh vbn gridos_ls
X_ffh outh vhh vhh 0 0 vhh vhh qh sky130_fd_sc_hd__dfrtp_1
clh outh 0 10f

* D: enable buffer on its own rippled rail, EN from a kit inverter on that rail
vrd rd 0 pulse({vdd-vrip/2} {vdd+vrip/2} 13n 1n 1n 24n 50n)
rd rd vhd {rsrc}
vld vld 0 {vcore}
vend end 0 pwl(0 0 3u 0 3.02u {vdd})
X_inv end 0 0 vhd vhd en sky130_fd_sc_hd__inv_1
xeb vhd vld 0 en enb enl enlb gridos_enbuf
celb enb 0 5f
cell enl 0 25f
celk enlb 0 10f

* E: enable buffer on clean rails for its leakage
vhe vhe 0 {vdd}
vle vle 0 {vcore}
vene ene 0 pwl(0 {vdd} 3u {vdd} 3.02u 0)
xee vhe vle 0 ene enbe enle enlbe gridos_enbuf
celbe enbe 0 5f
celle enle 0 25f
celke enlbe 0 10f

* wire loads, 1 fF on the inputs and on every inner net of each shifter
cwa1 ina 0 1f
cwa2 inba 0 1f
cwa3 xlsa.a 0 1f
cwa4 xlsa.m 0 1f
cwa5 xlsa.x 0 1f
cwa6 xlsa.s 0 1f
cwa7 xlsa.ps 0 1f
cwa8 xlsa.ns 0 1f
cwa9 xlsa.t 0 1f
cwa10 xlsa.u 0 1f
cwb1 inb 0 1f
cwb2 inbb 0 1f
cwb3 xlsb.a 0 1f
cwb4 xlsb.m 0 1f
cwb5 xlsb.x 0 1f
cwb6 xlsb.s 0 1f
cwb7 xlsb.ps 0 1f
cwb8 xlsb.ns 0 1f
cwb9 xlsb.t 0 1f
cwb10 xlsb.u 0 1f
cwc1 inc 0 1f
cwc2 inbc 0 1f
cwc3 xlsc.a 0 1f
cwc4 xlsc.m 0 1f
cwc5 xlsc.x 0 1f
cwc6 xlsc.s 0 1f
cwc7 xlsc.ps 0 1f
cwc8 xlsc.ns 0 1f
cwc9 xlsc.t 0 1f
cwc10 xlsc.u 0 1f
cwf1 inf 0 1f
cwf2 inbf 0 1f
cwf3 xlsf.a 0 1f
cwf4 xlsf.m 0 1f
cwf5 xlsf.x 0 1f
cwf6 xlsf.s 0 1f
cwf7 xlsf.ps 0 1f
cwf8 xlsf.ns 0 1f
cwf9 xlsf.t 0 1f
cwf10 xlsf.u 0 1f
cwg1 ing 0 1f
cwg2 inbg 0 1f
cwg3 xlsg.a 0 1f
cwg4 xlsg.m 0 1f
cwg5 xlsg.x 0 1f
cwg6 xlsg.s 0 1f
cwg7 xlsg.ps 0 1f
cwg8 xlsg.ns 0 1f
cwg9 xlsg.t 0 1f
cwg10 xlsg.u 0 1f
cwh1 inh 0 1f
cwh2 inbh 0 1f
cwh3 xlsh.a 0 1f
cwh4 xlsh.m 0 1f
cwh5 xlsh.x 0 1f
cwh6 xlsh.s 0 1f
cwh7 xlsh.ps 0 1f
cwh8 xlsh.ns 0 1f
cwh9 xlsh.t 0 1f
cwh10 xlsh.u 0 1f

.control
* clock for the corner: the ring's planned frequency at this temperature
let fclk = 1.7e6
if $temp < 10
  let fclk = 0.5e6
end
if $temp > 50
  let fclk = 4e6
end
let per = 1/fclk
let vc = @vdl[dc]
let t0 = 100n
let te = 20n
let thi = per/4 - te
let thh = per/2 - te
let tsh = per/10 - te
let tpark = t0 + 6*per
let tpk = 3u
let tend = tpark + 2*tpk
if tend < t0 + 15*per
  let tend = t0 + 15*per
end
if tend < 8.6u
  let tend = 8.6u
end
let mvc = -vc
let tov = per/10
let tg0 = t0 + tov
let tghi = per/4 - 2*tov - te
alter @vsa[pulse] = [ 0 $&vc $&t0 $&te $&te $&thi $&per 6 ]
alter @vsab[pulse] = [ $&vc 0 $&t0 $&te $&te $&thi $&per 6 ]
alter @vpa[pulse] = [ 0 $&vc $&tpark $&te $&te $&tpk 1 1 ]
alter @vpab[pulse] = [ 0 $&mvc $&tpark $&te $&te $&tpk 1 1 ]
alter @vsb[pulse] = [ 0 $&vc $&t0 $&te $&te $&thi $&per ]
alter @vsbb[pulse] = [ $&vc 0 $&t0 $&te $&te $&thi $&per ]
alter @vsc[pulse] = [ 0 $&vc $&t0 $&te $&te $&tsh $&per ]
alter @vscb[pulse] = [ $&vc 0 $&t0 $&te $&te $&tsh $&per ]
alter @vsf[pulse] = [ 0 $&vc $&t0 $&te $&te $&tsh $&per ]
alter @vsfb[pulse] = [ $&vc 0 $&t0 $&te $&te $&tsh $&per ]
alter @vsg[pulse] = [ 0 $&vc $&tg0 $&te $&te $&tghi $&per ]
alter @vsgb[pulse] = [ $&vc 0 $&t0 $&te $&te $&thi $&per ]
alter @vsh[pulse] = [ 0 $&vc $&t0 $&te $&te $&thh $&per ]
alter @vshb[pulse] = [ $&vc 0 $&t0 $&te $&te $&thh $&per ]

save v(vdl) v(vbn) v(ina) v(inba) v(outa) v(vha) i(vha) v(xlsa.x) v(xlsa.s)
save v(inb) v(outb) v(vhb) v(inc) v(outc) v(inf) v(outf) v(vhf) v(ing) v(outg) v(inh) v(outh)
save v(enb) v(enl) v(enlb) i(vhe) i(vle)
save @m.xlsa.xmpa.msky130_fd_pr__pfet_01v8_lvt[id] @m.xlsa.xmna.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xlsa.xmpx.msky130_fd_pr__pfet_01v8_lvt[id] @m.xlsa.xmnx.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xlsa.xp1.msky130_fd_pr__pfet_01v8_hvt[id] @m.xlsa.xn1.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xlsa.xp2.msky130_fd_pr__pfet_01v8[id] @m.xlsa.xn2.msky130_fd_pr__nfet_01v8[id]
save @m.xlsa.xp3.msky130_fd_pr__pfet_01v8[id] @m.xlsa.xn3.msky130_fd_pr__nfet_01v8[id]
save @m.xlsa.xpo.msky130_fd_pr__pfet_01v8[id] @m.xlsa.xno.msky130_fd_pr__nfet_01v8[id]
* maximum step 0.5 ns: at 0.05 ns the edge counts are the same and the delays move under 1 ns
let tmax = 0.5n
tran $&tmax $&tend 0 $&tmax

* sentinels: a failed measure keeps the old value
let trin = -1
let tfin = -1
let trout = -1
let tfout = -1
let tin10 = -1
let tin90 = -1
let vmp = -1
let vmm = -1
let vbnavg = -1
let vhi = -99
let vlo = -99
let ia = 99
let qcr = -99
let qcf = -99
let ihi = 99
let ilo = 99
let park_high_v = -99
let park_low_v = -99
let vh = v(vha)[0]
let half = vh/2
let vm = vc/2
let fkhz = fclk/1e3

* A: delays in the fourth period, from the input that causes each edge (INA rising for the
* rising edge, INB rising for the falling edge), both crossing VDDL/2
let tw = t0 + 3*per - te
meas tran trin when v(ina)=$&vm rise=1 td=$&tw
meas tran tfin when v(inba)=$&vm rise=1 td=$&tw
meas tran trout when v(outa)=$&half rise=1 td=$&trin
meas tran tfout when v(outa)=$&half fall=1 td=$&tfin
let v10 = 0.1*vc
let v90 = 0.9*vc
meas tran tin10 when v(ina)=$&v10 rise=1 td=$&tw
meas tran tin90 when v(ina)=$&v90 rise=1 td=$&tw
meas tran vmp find v(xlsa.x) when v(xlsa.s)=$&half fall=1 td=$&trin
meas tran vmm find v(xlsa.x) when v(xlsa.s)=$&half rise=1 td=$&tfin
meas tran vbnavg avg v(vbn) from=$&t0 to=$&tend
if trin < 0 or tfin < 0 or trout < 0 or tfout < 0 or tin10 < 0 or tin90 < 0 or vmp < 0 or vmm < 0 or vbnavg < 0
  echo "Error: an edge of copy A was not found"
  quit 1
end
if trout > tfin or tfout > trin + per
  echo "Error: copy A's output missed an edge in the fourth period"
  quit 1
end
let delay_rise_ns = (trout - trin)*1e9
let delay_fall_ns = (tfout - tfin)*1e9
let input_edge_ns = (tin90 - tin10)*1e9
let hysteresis_mv = (vmp - vmm)*1e3
let vm_plus_v = vmp
let vm_minus_v = vmm
let vbn_mv = vbnavg*1e3
let tn = trin + per
let th1 = (trout + tfin)/2
let tl1 = (tfout + tn)/2
meas tran vhi avg v(outa) from=$&th1 to=$&tfin
meas tran vlo avg v(outa) from=$&tl1 to=$&tn
let swing_pct = 100*(vhi - vlo)/vh

* A: VDDH power over periods 2 to 5, shifter and flip-flop
let tp1 = t0 + per
let tp2 = t0 + 5*per
meas tran ia avg i(vha) from=$&tp1 to=$&tp2
let power_nw = -ia*vh*1e9

* A: crowbar charge, the current that a node's pull-up and pull-down pass together, summed over
* the Wilson's two nodes and the four stages, over the fourth period's rising and falling edges
let ipa = abs(@m.xlsa.xmpa.msky130_fd_pr__pfet_01v8_lvt[id])
let ina_ = abs(@m.xlsa.xmna.msky130_fd_pr__nfet_01v8_lvt[id])
let ipx = abs(@m.xlsa.xmpx.msky130_fd_pr__pfet_01v8_lvt[id])
let inx = abs(@m.xlsa.xmnx.msky130_fd_pr__nfet_01v8_lvt[id])
let ip1 = abs(@m.xlsa.xp1.msky130_fd_pr__pfet_01v8_hvt[id])
let in1 = abs(@m.xlsa.xn1.msky130_fd_pr__nfet_01v8_lvt[id])
let ip2 = abs(@m.xlsa.xp2.msky130_fd_pr__pfet_01v8[id])
let in2 = abs(@m.xlsa.xn2.msky130_fd_pr__nfet_01v8[id])
let ip3 = abs(@m.xlsa.xp3.msky130_fd_pr__pfet_01v8[id])
let in3 = abs(@m.xlsa.xn3.msky130_fd_pr__nfet_01v8[id])
let ipo = abs(@m.xlsa.xpo.msky130_fd_pr__pfet_01v8[id])
let ino = abs(@m.xlsa.xno.msky130_fd_pr__nfet_01v8[id])
let cbw = (ipa + ina_ - abs(ipa - ina_))/2 + (ipx + inx - abs(ipx - inx))/2
let cbs = (ip1 + in1 - abs(ip1 - in1))/2 + (ip2 + in2 - abs(ip2 - in2))/2
let cbo = (ip3 + in3 - abs(ip3 - in3))/2 + (ipo + ino - abs(ipo - ino))/2
let cb = cbw + cbs + cbo
let tc0 = t0 + 3*per
let tc1 = tc0 + per/4
let tc2 = tc0 + per
meas tran qcr integ cb from=$&tc0 to=$&tc1
meas tran qcf integ cb from=$&tc1 to=$&tc2
let crowbar_rise_fc = qcr*1e15
let crowbar_fall_fc = qcf*1e15
let crowbar_fc = crowbar_rise_fc
if crowbar_fall_fc > crowbar_rise_fc
  let crowbar_fc = crowbar_fall_fc
end

* A: static current over the last 1 us of each park, and the parked output levels
let ts1 = tpark + tpk - 1u
let ts2 = tpark + tpk
let ts3 = tend - 1u
meas tran ihi avg i(vha) from=$&ts1 to=$&ts2
meas tran ilo avg i(vha) from=$&ts3 to=$&tend
meas tran park_high_v find v(outa) at=$&ts2
let ts4 = tend - 10n
meas tran park_low_v find v(outa) at=$&ts4
if vhi < -50 or vlo < -50 or ia > 50 or qcr < -50 or qcf < -50 or ihi > 50 or ilo > 50 or park_high_v < -50 or park_low_v < -50
  echo "Error: a level, power, crowbar or park figure of copy A was not measured"
  quit 1
end
let static_high_na = -ihi*1e9
let static_low_na = -ilo*1e9
let static_na = static_high_na
if static_low_na > static_high_na
  let static_na = static_low_na
end
print fkhz vbn_mv input_edge_ns delay_rise_ns delay_fall_ns swing_pct power_nw
print crowbar_rise_fc crowbar_fall_fc crowbar_fc vm_plus_v vm_minus_v hysteresis_mv
print static_high_na static_low_na static_na park_high_v park_low_v

* B, C, F, G, H: output crossings of half the local rail from just before the third to just before
* the fifteenth rising input edge, where the source schedules 12 rising and 12 falling edges; an
* error is any crossing more or less. The input check counts crossings of 0.8 VDDL on INA the same way, so that a runt
* input pulse from the stand-in is reported as an input fault and not as the shifter's.
let n = length(time)
let tw1 = t0 + 2*per - te/2
let tw2 = tw1 + 12*per
let tt = time[1,n-1]
let win = (tt ge tw1) * (tt le tw2)
let ob = (v(outb) - 0.5*v(vhb)) gt 0
let oc = v(outc) gt $&half
let of = (v(outf) - 0.5*v(vhf)) gt 0
let og = v(outg) gt $&half
let oh = v(outh) gt $&half
let vq = 0.8*vc
let ib = v(inb) gt $&vq
let ic = v(inc) gt $&vq
let if_ = v(inf) gt $&vq
let ig = v(ing) gt $&vq
let ih = v(inh) gt $&vq
let dob = ob[1,n-1] - ob[0,n-2]
let doc = oc[1,n-1] - oc[0,n-2]
let dof = of[1,n-1] - of[0,n-2]
let dog = og[1,n-1] - og[0,n-2]
let doh = oh[1,n-1] - oh[0,n-2]
let dib = ib[1,n-1] - ib[0,n-2]
let dic = ic[1,n-1] - ic[0,n-2]
let dif = if_[1,n-1] - if_[0,n-2]
let dig = ig[1,n-1] - ig[0,n-2]
let dih = ih[1,n-1] - ih[0,n-2]
let nrb = floor(mean((dob gt 0.5) * win)*length(win) + 0.5)
let nfb = floor(mean((dob lt -0.5) * win)*length(win) + 0.5)
let nrc = floor(mean((doc gt 0.5) * win)*length(win) + 0.5)
let nfc = floor(mean((doc lt -0.5) * win)*length(win) + 0.5)
let nrf = floor(mean((dof gt 0.5) * win)*length(win) + 0.5)
let nff = floor(mean((dof lt -0.5) * win)*length(win) + 0.5)
let nrg = floor(mean((dog gt 0.5) * win)*length(win) + 0.5)
let nfg = floor(mean((dog lt -0.5) * win)*length(win) + 0.5)
let nrh = floor(mean((doh gt 0.5) * win)*length(win) + 0.5)
let nfh = floor(mean((doh lt -0.5) * win)*length(win) + 0.5)
let nib = floor(mean((dib gt 0.5) * win)*length(win) + mean((dib lt -0.5) * win)*length(win) + 0.5)
let nic = floor(mean((dic gt 0.5) * win)*length(win) + mean((dic lt -0.5) * win)*length(win) + 0.5)
let nif = floor(mean((dif gt 0.5) * win)*length(win) + mean((dif lt -0.5) * win)*length(win) + 0.5)
let nig = floor(mean((dig gt 0.5) * win)*length(win) + mean((dig lt -0.5) * win)*length(win) + 0.5)
let nih = floor(mean((dih gt 0.5) * win)*length(win) + mean((dih lt -0.5) * win)*length(win) + 0.5)
let edge_errors = abs(nrb - 12) + abs(nfb - 12)
let short_edge_errors = abs(nrc - 12) + abs(nfc - 12)
let ripple_short_edge_errors = abs(nrf - 12) + abs(nff - 12)
let overlap_edge_errors = abs(nrg - 12) + abs(nfg - 12)
let half_duty_edge_errors = abs(nrh - 12) + abs(nfh - 12)
let input_edge_errors = abs(nib - 24) + abs(nic - 24) + abs(nif - 24) + abs(nig - 24) + abs(nih - 24)
let all_edge_errors = edge_errors + short_edge_errors + ripple_short_edge_errors + overlap_edge_errors + half_duty_edge_errors
print edge_errors short_edge_errors ripple_short_edge_errors overlap_edge_errors half_duty_edge_errors
print input_edge_errors
print all_edge_errors

* D: enable levels averaged over ten ripple periods with EN high, then low, and the ripple
* left on the core-rail outputs; E: leakage on clean rails in both states
meas tran enl_on_v avg v(enl) from=2.413u to=2.913u
meas tran enlb_on_v avg v(enlb) from=2.413u to=2.913u
meas tran enb_on_v avg v(enb) from=2.413u to=2.913u
meas tran enl_off_v avg v(enl) from=7.913u to=8.413u
meas tran enlb_off_v avg v(enlb) from=7.913u to=8.413u
meas tran enb_off_v avg v(enb) from=7.913u to=8.413u
meas tran enl_pp pp v(enl) from=2.413u to=2.913u
meas tran enlb_pp pp v(enlb) from=7.913u to=8.413u
let enl_ripple_mv = enl_pp*1e3
let enlb_ripple_mv = enlb_pp*1e3
meas tran ieh1 avg i(vhe) from=2.4u to=2.9u
meas tran iel1 avg i(vle) from=2.4u to=2.9u
meas tran ieh0 avg i(vhe) from=7.9u to=8.4u
meas tran iel0 avg i(vle) from=7.9u to=8.4u
let enbuf_leak_on_na = -(ieh1 + iel1)*1e9
let enbuf_leak_off_na = -(ieh0 + iel0)*1e9
print enl_on_v enlb_on_v enb_on_v enl_off_v enlb_off_v enb_off_v
print enbuf_leak_on_na enbuf_leak_off_na enl_ripple_mv enlb_ripple_mv
.endc
.end
