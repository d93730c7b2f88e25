gridos PDBB: VBP from disabled into the core n-well load, supply current, core PMOS current
* Starts disabled (operating point with ENL low, VBP at VDDL); ENL rises at 5 us.

* rails; the core PMOS has its own source so that VDDL carries the generator alone
vdl vdl 0 {vcore}
vring vr 0 {vcore}

* ENL from the enable buffer: low (disabled) from the start, rises at 5 us with a 20 ns edge
venl enl_src 0 pwl(0 0 5u 0 5.02u {vcore})
renl enl_src enl 10k

xdbb vdl 0 enl vbp gridos_pdbb

* core n-well to substrate, about 0.2 pF. The kit's stand-alone well diodes misbehave in DC
* here, so the junction is the p+/n-well diode of an off PMOS whose diffusions sit on VSS
* (0.74 fF/um2 at zero bias).
xwell 0 vdl 0 vbp sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=135 ad=135 ps=60 pd=60
* core PMOS source/drain junctions into that n-well, 40 um in all, every terminal on VDDL
xjunc vdl vdl vdl vbp sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58
* core PMOS of the ring: L = 1, VSG = VSD = vcore, body on VBP
xcore 0 0 vr vbp sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

.control
save v(vbp) v(enl) v(vdl) i(vdl) i(vring) i(venl)
* the slowest corner, ss at 0 C, gets a 300 us final window
tran 1u 6000u 0 5u

* core PMOS current at tt with this generator, nA, from
* signoff sim signoff/gridos.toml pdbb_dc --corner tt --schematic (i_core_na of that run)
let itt_na = 127.14

* sentinels: a failed measure keeps the old value
let ten = -1
let vfin = -1
let vprev = -1
let ifin = 1
let ioff = 1
let voff = -1
let iring = 1
let ienl = 1

let half = v(vdl)[0] / 2
meas tran ten when v(enl)=$&half rise=1
meas tran vfin avg v(vbp) from=5700u to=6000u
meas tran vprev avg v(vbp) from=5400u to=5700u
meas tran ifin avg i(vdl) from=5700u to=6000u
meas tran ioff avg i(vdl) from=1u to=4u
meas tran voff avg v(vbp) from=1u to=4u
meas tran iring avg i(vring) from=5700u to=6000u
* any current drawn from ENL counts as supply
meas tran ienl avg i(venl) from=5700u to=6000u
if ten < 0 or vfin < 0 or vprev < 0 or voff < 0 or ifin > 0 or ioff > 0 or iring > 0 or ienl > 1n
  echo "Error: enable edge, final VBP or a current was not measured"
  quit 1
end
if abs(vfin - vprev) > 1m
  echo "Error: VBP still drifting at the end of the run"
  quit 1
end

* settling: the last time point outside a 5 mV band around the final value
let outside = abs(v(vbp) - vfin) gt 5m
let tlast = vecmax(time * outside)
if tlast < ten
  let tlast = ten
end
if tlast > 5690u
  echo "Error: VBP not within 5 mV of its final value before the final window"
  quit 1
end

let vbp_mv = vfin * 1e3
let settle_us = (tlast - ten) * 1e6
let i_enl_na = -ienl * 1e9
let i_supply_na = -(ifin + ienl) * 1e9
let i_off_na = -ioff * 1e9
let i_core_na = -iring * 1e9
let residual_pct = 100 * (i_core_na / itt_na - 1)
echo "vbp_mv = $&vbp_mv"
echo "settle_us = $&settle_us"
echo "i_supply_na = $&i_supply_na"
echo "i_off_na = $&i_off_na"
echo "i_enl_na = $&i_enl_na"
let vbp_off_mv = voff * 1e3
echo "vbp_off_mv = $&vbp_off_mv"
echo "i_core_na = $&i_core_na"
echo "residual_pct = $&residual_pct"
.endc
.end
