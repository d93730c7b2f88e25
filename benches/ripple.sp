gridos ripple: 100 mV pp, 20 MHz square ripple with 1 ns edges on the output rail
* Converter xr runs on the rippled rail, xc on a clean copy; both start settled at mid-scale.
* gridos.post compares their frequencies and counts FOUT edges against the core's edges.
.param vin=0.45
.include $ROOT/cells/gridos.spice
.include $ROOT/cells/wires.spice

* rippled rail: the logic's square wave in series with the supply, through 1 Ohm of source resistance
vddhsrc vddhs 0 {vdd}
vripple vddhr1 vddhs pulse(-0.05 0.05 0 1n 1n 24n 50n)
rsource vddhr1 vddhr 1
vddhc vddhc 0 {vdd}
vddl vddl 0 {vcore}
vsensor sensor 0 {vin}
rsensorr sensor vinr 100k
rsensorc sensor vinc 100k
venr enr 0 {vdd}
venc enc 0 {vdd}

xr vddhr vddl 0 vinr enr foutr gridos
xc vddhc vddl 0 vinc enc foutc gridos

xffr foutr vddhr vddhr 0 0 vddhr vddhr qr sky130_fd_sc_hd__dfrtp_1
xffc foutc vddhc vddhc 0 0 vddhc vddhc qc sky130_fd_sc_hd__dfrtp_1
cfoutr foutr 0 10f
cfoutc foutc 0 10f
cqr qr 0 1f
cqc qc 0 1f

.ic v(xr.outa)=0 v(xc.outa)=0
.control
* run in 2 us pieces until both outputs have 14 rising edges after the first 16 us (the
* generators settle from their operating point under the ring's load), at most 100 us, which
* ss_cold (about 175 kHz) needs for 11 whole periods
let piece = 2u
let tnext = piece
let enough = -1
stop when time > $&tnext
tran 1n 100u
while enough < 0
  let enough_r = -1
  meas tran enough_r when v(foutr)=0.9 rise=14 td=16u
  meas tran enough when v(foutc)=0.9 rise=14 td=16u
  let tlast = time[length(time) - 1]
  if enough_r < 0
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
wrdata ripple_ref.txt v(foutc)
wrdata ripple_fout.txt v(foutr) v(xr.sp)
.endc
.end
