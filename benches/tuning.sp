gridos tuning: frequency against input, staircase from 0.9 V down to 0
* Each step starts settled from the operating point at its input, with OUTA held at VSS.
* gridos.post reads the eleven FOUT records and prints span, reversals and INL.
.param vin=0.9
.include $ROOT/cells/gridos.spice
.include $ROOT/cells/wires.spice

vddh vddh 0 {vdd}
vddl vddl 0 {vcore}
vsensor sensor 0 {vin}
rsensor sensor vin 100k
ven en 0 {vdd}
xdut vddh vddl 0 vin en fout gridos

xff fout vddh vddh 0 0 vddh vddh q sky130_fd_sc_hd__dfrtp_1
cfout fout 0 10f
cq q 0 1f

.ic v(xdut.outa)=0
.control
* each step runs in 2 us pieces until FOUT has 13 rising edges after the first 16 us
* (the generators and VCTRL settle from their operating point under the ring's load), at most
* 100 us, which ss_cold (about 175 kHz) needs for 13 edges after 16 us
let piece = 2u
foreach step 900 810 720 630 540 450 360 270 180 090 000
  let volts = $step / 1000
  alterparam vin = $&volts
  reset
  delete all
  let tnext = piece
  let enough = -1
  stop when time > $&tnext
  tran 2n 100u
  while enough < 0
    meas tran enough when v(fout)=0.9 rise=13 td=16u
    let tlast = time[length(time) - 1]
    if enough < 0 and tlast < 99.9u
      delete all
      let tnext = tnext + piece
      stop when time > $&tnext
      resume
    else
      let enough = 1
    end
  end
  set outfile = "tuning_{$step}.txt"
  wrdata $outfile v(fout)
  destroy all
end
.endc
.end
