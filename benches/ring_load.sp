gridos ring_load: the ring on the real varactor pair and follower, both input ends
* Starts from the operating point, enabled, with OUTA at VSS so each ring starts a ramp, and
* ends once both rings have eight periods after the first 16 us (the wells' equilibrium moves
* under the rings' switching, and the converter's benches wait as long).
* Prints frequency, the shares of the period, OUTA's top, the timing NMOS's drain headroom,
* and the ripple and mean shift of VCTRL against a follower whose varactors are held still.
.include $ROOT/cells/wires.spice

vddh vddh 0 {vdd}
vddl vddl 0 {vcore}
ven en 0 {vdd}
venl enl 0 {vcore}
venlb enlb 0 0
vsensor0 sensor0 0 0
vsensor9 sensor9 0 0.9
rsensor0 sensor0 vin0 100k
rsensor9 sensor9 vin9 100k
rsensors sensor0 vins 100k

* input end 0
xf0 vddh 0 vin0 en vctrl0 gridos_follower
xv0 outa0 outb0 vctrl0 gridos_varactor
xr0 vddl 0 vbn vbp enl enlb outa0 outb0 sp0 sn0 gridos_ring
* input end 0.9 V
xf9 vddh 0 vin9 en vctrl9 gridos_follower
xv9 outa9 outb9 vctrl9 gridos_varactor
xr9 vddl 0 vbn vbp enl enlb outa9 outb9 sp9 sn9 gridos_ring
* static reference at input 0: varactor gates held at OUTA's mean level
xfs vddh 0 vins en vctrls gridos_follower
xvs vmid vmid vctrls gridos_varactor
vmid vmid 0 {vcore / 3}

xndbb vddl 0 enlb vbn gridos_ndbb
xpdbb vddl 0 enl vbp gridos_pdbb
* wire and well loads of each ring; the generators see both rings' wells
xwires0 vddl 0 outa0 outb0 vctrl0 sp0 sn0 vbn vbp enl enlb enb 0 gridos_wires
xwires9 vddl 0 outa9 outb9 vctrl9 sp9 sn9 vbn vbp enl enlb enb 0 gridos_wires
venb enb 0 0
* level-shifter inputs, about 2 fF each
csp0 sp0 0 2f
csn0 sn0 0 2f
csp9 sp9 0 2f
csn9 sn9 0 2f

.ic v(outa0)=0 v(outa9)=0
.control
save v(outa0) v(outa9) v(xr0.sx) v(xr0.sy) v(xr0.mb) v(xr9.sx) v(xr9.sy) v(vctrl0) v(vctrl9) v(vctrls) v(vddl)

* run in 2 us pieces until both rings have eight periods after 16 us, at most 200 us
let piece = 2u
let tnext = piece
let enough = -1
stop when time > $&tnext
tran 2n 200u
while enough < 0
  let half = v(vddl)[0] / 2
  let enough0 = -1
  meas tran enough0 when v(xr0.sy)=$&half fall=9 td=16u
  meas tran enough when v(xr9.sy)=$&half fall=9 td=16u
  let tlast = time[length(time) - 1]
  if enough0 < 0
    let enough = -1
  end
  if enough < 0 and tlast < 199.9u
    delete all
    let tnext = tnext + piece
    stop when time > $&tnext
    resume
  else
    let enough = 1
  end
end

* sentinels: a failed measure keeps the old value
let ta0 = -1
let tb0 = -1
let ta9 = -1
let tb9 = -1
meas tran ta0 when v(xr0.sy)=$&half fall=3 td=16u
meas tran tb0 when v(xr0.sy)=$&half fall=8 td=16u
meas tran ta9 when v(xr9.sy)=$&half fall=3 td=16u
meas tran tb9 when v(xr9.sy)=$&half fall=8 td=16u
if ta0 < 0 or tb0 < 0 or ta9 < 0 or tb9 < 0
  echo "ERROR: fewer than eight ring periods in 200 us"
  quit 1
end
let period0 = (tb0 - ta0) / 5
let f_khz_0 = 1e-3 / period0
let f_khz_0p9 = 5e-3 / (tb9 - ta9)

* one period of the ring at input 0: ramp from SY falling to SX falling (the trip), the
* driver's rising SY, the reset down to 0.1 V, the trigger's rising SX, the driver's falling SY
meas tran t_trip when v(xr0.sx)=$&half fall=1 td=$&ta0
meas tran t_reset when v(xr0.sy)=$&half rise=1 td=$&ta0
meas tran t_low when v(outa0)=0.1 fall=1 td=$&ta0
meas tran t_back when v(xr0.sx)=$&half rise=1 td=$&t_reset
let t_next = ta0 + period0
let ramp_share_pct = 100 * (t_trip - ta0) / period0
let driver_rise_pct = 100 * (t_reset - t_trip) / period0
let reset_share_pct = 100 * (t_low - t_reset) / period0
let trigger_rise_pct = 100 * (t_back - t_low) / period0
let driver_fall_pct = 100 * (t_next - t_back) / period0
let pmos_share_pct = driver_rise_pct + trigger_rise_pct

* charge phase of each input end: SY falling (the reset lets go) to SX falling (the trigger's
* rising trip), and OUTA's levels at both ends
meas tran t_trip9 when v(xr9.sx)=$&half fall=1 td=$&ta9
let charge_ns_0 = 1e9 * (t_trip - ta0)
let charge_ns_0p9 = 1e9 * (t_trip9 - ta9)
meas tran v_top0 find v(outa0) at=$&t_trip
meas tran v_top9 find v(outa9) at=$&t_trip9
let v_top_mv_0 = 1000 * v_top0
let v_top_mv_0p9 = 1000 * v_top9
meas tran v_start0 find v(outa0) at=$&ta0
meas tran v_start9 find v(outa9) at=$&ta9
let v_start_mv_0 = 1000 * v_start0
let v_start_mv_0p9 = 1000 * v_start9
let rest_ns_0 = 1e9 * period0 - charge_ns_0

meas tran vc0max max v(vctrl0) from=$&ta0 to=$&tb0
meas tran vc0min min v(vctrl0) from=$&ta0 to=$&tb0
meas tran vc0avg avg v(vctrl0) from=$&ta0 to=$&tb0
meas tran vc9max max v(vctrl9) from=$&ta9 to=$&tb9
meas tran vc9min min v(vctrl9) from=$&ta9 to=$&tb9
meas tran vcsavg avg v(vctrls) from=$&ta0 to=$&tb0
meas tran oa0max max v(outa0) from=$&ta0 to=$&tb0
meas tran mbmin min v(xr0.mb) from=$&ta0 to=$&tb0
let vctrl_ripple_mv = 1000 * (vc0max - vc0min)
let ripple9 = 1000 * (vc9max - vc9min)
if ripple9 > vctrl_ripple_mv
  let vctrl_ripple_mv = ripple9
end
let vctrl_shift_mv = 1000 * (vc0avg - vcsavg)
let outa_top_mv = 1000 * oa0max
let timing_headroom_mv = 1000 * mbmin
echo "f_khz_0 = $&f_khz_0"
echo "f_khz_0p9 = $&f_khz_0p9"
echo "ramp_share_pct = $&ramp_share_pct"
echo "driver_rise_pct = $&driver_rise_pct"
echo "reset_share_pct = $&reset_share_pct"
echo "trigger_rise_pct = $&trigger_rise_pct"
echo "driver_fall_pct = $&driver_fall_pct"
echo "pmos_share_pct = $&pmos_share_pct"
echo "charge_ns_0 = $&charge_ns_0"
echo "charge_ns_0p9 = $&charge_ns_0p9"
echo "v_top_mv_0 = $&v_top_mv_0"
echo "v_top_mv_0p9 = $&v_top_mv_0p9"
echo "v_start_mv_0 = $&v_start_mv_0"
echo "v_start_mv_0p9 = $&v_start_mv_0p9"
echo "rest_ns_0 = $&rest_ns_0"
echo "outa_top_mv = $&outa_top_mv"
echo "timing_headroom_mv = $&timing_headroom_mv"
echo "vctrl_ripple_mv = $&vctrl_ripple_mv"
echo "vctrl_shift_mv = $&vctrl_shift_mv"
.endc
.end
