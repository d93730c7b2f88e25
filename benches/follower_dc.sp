gridos follower: control window, bias headroom and disabled current

vvddh vddh 0 {vdd}
ven en 0 {vdd}
vsrc src 0 0
rsensor src vin 100k
xdut vddh 0 vin en vctrl gridos_follower

.control
* op1: enabled, input at 0 V
alter vsrc dc = 0
op
let vc = v(vctrl)
let ib = -i(vvddh)
let iin = abs(i(vsrc))

* op2: enabled, input at 0.9 V
alter vsrc dc = 0.9
op
let vc = v(vctrl)
let ib = -i(vvddh)
let iin = abs(i(vsrc))
let vsd = v(vddh) - v(vctrl)
let itail = @m.xdut.xmo1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmo2.msky130_fd_pr__pfet_01v8[id]
let vsgref = v(vddh) - v(xdut.pg)
let istart = @m.xdut.xnk2.msky130_fd_pr__nfet_01v8[id]

* op3: disabled, input at 0.9 V
alter ven dc = 0
op
let ioff = -i(vvddh)
let vc = v(vctrl)

* op4: disabled, input at 0 V
alter vsrc dc = 0
op
let ioff = -i(vvddh)
let vc = v(vctrl)

* tran1, tran2: start-up from the precharge, EN rising at 1 us, both input ends
let vh = op1.vddh
alter ven pulse = [ 0 $&vh 1u 1n 1n 1 2 ]
tran 20n 61u
let vt = op1.vc + 1e-3
meas tran tset0 when v(vctrl)=$&vt fall=1
* PG is held at VSS while disabled and rises to its running level at EN
let vpgt = op1.vddh - 1.1*op2.vsgref
meas tran tref0 when v(xdut.pg)=$&vpgt rise=1
meas tran vmin0 min v(vctrl) from=1u to=61u
meas tran vend0 find v(vctrl) at=61u
set tset0 = "$&tset0"
set vmin0 = "$&vmin0"
set vend0 = "$&vend0"
set tref0 = "$&tref0"
alter vsrc dc = 0.9
tran 20n 61u
let vt = op2.vc + 1e-3
meas tran tset9 when v(vctrl)=$&vt fall=1
meas tran vmin9 min v(vctrl) from=1u to=61u
meas tran vend9 find v(vctrl) at=61u
set tset9 = "$&tset9"
set vmin9 = "$&vmin9"
set vend9 = "$&vend9"

if length(op4.vc) = 0
  echo "Error: an operating point is missing"
end

let vctrl_0_v = op1.vc
let vctrl_0p9_v = op2.vc
let span_mv = 1000*(op2.vc - op1.vc)
let bias_vsd_mv = 1000*op2.vsd
let i_bias_na = 1e9*op2.ib
let i_bias_0_na = 1e9*op1.ib
let iin_na = 1e9*max(op1.iin, op2.iin)
let loading_pct = 100*op2.iin*100e3/0.9
let power_nw = 1e9*(op2.vsd + op2.vc)*max(op1.ib, op2.ib)
let i_off_0_na = 1e9*op4.ioff
let i_off_0p9_na = 1e9*op3.ioff
let vctrl_off_v = min(op3.vc, op4.vc)
let settle_us = 1e6*(max($tset0, $tset9) - 1e-6)
let i_tail_na = 1e9*abs(op2.itail)
let ref_vsg_mv = 1000*op2.vsgref
let ref_start_us = 1e6*($tref0 - 1e-6)
let i_start_pa = 1e12*abs(op2.istart)
let undershoot_mv = 1000*max(op1.vc - $vmin0, op2.vc - $vmin9)
let settle_err_mv = 1000*max(abs($vend0 - op1.vc), abs($vend9 - op2.vc))

if vctrl_0p9_v <= vctrl_0_v
  echo "Error: control voltage does not rise with the input"
end
if i_bias_na <= 0
  echo "Error: no bias current"
end
if ref_vsg_mv < 500
  echo "Error: the tail bias has not started"
end

echo "vctrl_0_v = $&vctrl_0_v"
echo "vctrl_0p9_v = $&vctrl_0p9_v"
echo "span_mv = $&span_mv"
echo "bias_vsd_mv = $&bias_vsd_mv"
echo "i_bias_na = $&i_bias_na"
echo "i_bias_0_na = $&i_bias_0_na"
echo "i_tail_na = $&i_tail_na"
echo "ref_vsg_mv = $&ref_vsg_mv"
echo "ref_start_us = $&ref_start_us"
echo "i_start_pa = $&i_start_pa"
echo "iin_na = $&iin_na"
echo "loading_pct = $&loading_pct"
echo "power_nw = $&power_nw"
echo "i_off_0_na = $&i_off_0_na"
echo "i_off_0p9_na = $&i_off_0p9_na"
echo "vctrl_off_v = $&vctrl_off_v"
echo "settle_us = $&settle_us"
echo "undershoot_mv = $&undershoot_mv"
echo "settle_err_mv = $&settle_err_mv"
.endc
.end
