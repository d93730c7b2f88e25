gridos st_dc: Schmitt trigger trip levels of the ring from a slow transient ramp, both ways
* Starts from the operating point, enabled, with OUTA at VSS; the generators bias the wells.
* OUTA is forced by a triangle that rises to VDDL in 20 us and falls back in 20 us, which
* breaks the ring's loop. SX falls when OUTA passes V_M+ and rises when it passes V_M-.
.include $ROOT/cells/wires.spice

vddl vddl 0 {vcore}
venl enl 0 {vcore}
venlb enlb 0 0
vsweep outa 0 pwl(0 0 1u 0 21u {vcore} 41u 0)
xring vddl 0 vbn vbp enl enlb outa outb sp sn gridos_ring
xndbb vddl 0 enlb vbn gridos_ndbb
xpdbb vddl 0 enl vbp gridos_pdbb
xwires vddl 0 outa outb vctrl sp sn vbn vbp enl enlb enb 0 gridos_wires
vctrl vctrl 0 1.15
venb enb 0 0

.control
save v(outa) v(xring.sx) v(vbn) v(vbp) v(vddl)
tran 10n 41u

* sentinels: a failed measure keeps the old value
let vm_plus = -1
let vm_minus = -1
let half = v(vddl)[0] / 2
meas tran vm_plus find v(outa) when v(xring.sx)=$&half fall=1
meas tran vm_minus find v(outa) when v(xring.sx)=$&half rise=1 td=21u
meas tran vbn_avg avg v(vbn) from=1u to=41u
meas tran vbp_avg avg v(vbp) from=1u to=41u
if vm_plus < 0 or vm_minus < 0
  echo "ERROR: the trigger did not switch both ways on the ramp"
  quit 1
end

let vm_plus_mv = vm_plus * 1000
let vm_minus_mv = vm_minus * 1000
let top_margin_mv = 1000 * v(vddl)[0] - vm_plus_mv
let hyst_mv = vm_plus_mv - vm_minus_mv
let vbn_mv = vbn_avg * 1000
let vbp_mv = vbp_avg * 1000
if hyst_mv <= 0
  echo "ERROR: no hysteresis: V_M- at or above V_M+"
  quit 1
end
echo "vm_plus_mv = $&vm_plus_mv"
echo "vm_minus_mv = $&vm_minus_mv"
echo "top_margin_mv = $&top_margin_mv"
echo "hyst_mv = $&hyst_mv"
echo "vbn_mv = $&vbn_mv"
echo "vbp_mv = $&vbp_mv"
.endc
.end
