gridos railstep: frequency shift for a 10 mV step of the core rail, at mid-scale
* Two converters, one at vcore and one 10 mV above, both settled from the operating point.
.param vin=0.45
.include $ROOT/cells/gridos.spice
.include $ROOT/cells/wires.spice

vddh vddh 0 {vdd}
vddll vddll 0 {vcore}
vddlh vddlh 0 {vcore + 0.01}
vsensor sensor 0 {vin}
rsensorl sensor vinl 100k
rsensorh sensor vinh 100k
ven en 0 {vdd}
xl vddh vddll 0 vinl en foutl gridos
xh vddh vddlh 0 vinh en fouth gridos

xffl foutl vddh vddh 0 0 vddh vddh ql sky130_fd_sc_hd__dfrtp_1
xffh fouth vddh vddh 0 0 vddh vddh qh sky130_fd_sc_hd__dfrtp_1
cfoutl foutl 0 10f
cfouth fouth 0 10f
cql ql 0 1f
cqh qh 0 1f

.ic v(xl.outa)=0 v(xh.outa)=0
.control
* run in 2 us pieces until both outputs have 14 rising edges after the first 16 us (the
* generators settle from their operating point under the ring's load), at most 100 us, which
* ss_cold (about 175 kHz) needs for 11 whole periods
let piece = 2u
let tnext = piece
let enough = -1
stop when time > $&tnext
tran 2n 100u
while enough < 0
  let enough_l = -1
  meas tran enough_l when v(foutl)=0.9 rise=14 td=16u
  meas tran enough when v(fouth)=0.9 rise=14 td=16u
  let tlast = time[length(time) - 1]
  if enough_l < 0
    let enough = -1
  end
  if enough < 0 and tlast < 99.9u
    delete all
    let tnext = tnext + piece
    stop when time > $&tnext
    resume
  else
    let enough = 1
  end
end
wrdata railstep_low.txt v(foutl)
wrdata railstep_high.txt v(fouth)
.endc
.end
