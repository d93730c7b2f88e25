gridos mid: output swing, frequency and duty at mid-scale input
* Starts settled: operating point with EN high, OUTA held at VSS so the ring starts a ramp.
* FOUT is written out and measured by gridos.post over the last ten whole periods; the run
* ends once it has enough edges, so a slow corner runs longer than a fast one.
.param vin=0.45
.include $ROOT/cells/gridos.spice
.include $ROOT/cells/wires.spice

vddh vddh 0 {vdd}
vddl vddl 0 {vcore}
vsensor sensor 0 {vin}
rsensor sensor vin 100k
ven en 0 {vdd}
xdut vddh vddl 0 vin en fout gridos

* the counter's first flip-flop and 10 fF
xff fout vddh vddh 0 0 vddh vddh q sky130_fd_sc_hd__dfrtp_1
cfout fout 0 10f
cq q 0 1f

.ic v(xdut.outa)=0
.control
* run in 2 us pieces until FOUT has 14 rising edges after the first 16 us (the generators and
* VCTRL settle from their operating point under the ring's load), at most 200 us
let piece = 2u
let tnext = piece
let enough = -1
stop when time > $&tnext
tran 2n 200u
while enough < 0
  meas tran enough when v(fout)=0.9 rise=14 td=16u
  let tlast = time[length(time) - 1]
  if enough < 0 and tlast < 199.9u
    delete all
    let tnext = tnext + piece
    stop when time > $&tnext
    resume
  else
    let enough = 1
  end
end
wrdata mid_fout.txt v(fout)
wrdata mid_outa.txt v(xdut.outa)
.endc
.end
