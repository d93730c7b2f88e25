gridos NDBB: VBN from disabled into the core p-well load, supply current, timing NMOS current
* Starts disabled (operating point with ENLB high, VBN at VSS); ENLB falls at 5 us.

* rails; the timing NMOS has its own supply so that VDDL carries the generator alone
vdl vdl 0 {vcore}
vring vr 0 {vcore}

* ENLB from the enable buffer: high (disabled) from the start, falls at 5 us with a 20 ns edge
venlb enlb_src 0 pwl(0 {vcore} 5u {vcore} 5.02u 0)
renlb enlb_src enlb 10k

xdbb vdl 0 enlb vbn gridos_ndbb

* core p-well inside the deep n-well on VDDL, about 0.2 pF. The kit's stand-alone well diodes
* do not converge here, so the junction is the n+/p-well diode of an off NMOS whose diffusions
* sit on VDDL (1.35 fF/um2 at zero bias).
xwell vdl 0 vdl vbn sky130_fd_pr__nfet_01v8 w=1 l=1 as=82 ad=82 ps=40 pd=40
* core NMOS source/drain junctions into that p-well, 40 um in all, every terminal on VSS
xjunc 0 0 0 vbn sky130_fd_pr__nfet_01v8 w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58
* timing NMOS of the ring: gate on VDDL, VDS = vcore, body on VBN
xtiming vr vr 0 vbn sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

.control
save v(vbn) v(enlb) v(vdl) i(vdl) i(vring)
* fs and ss at 0 C settle slowest (milliseconds, natives at a tenth of tt): the run covers
* them with a 300 us final window
tran 1u 6000u 0 5u

* sentinels: a failed measure keeps the old value
let ten = -1
let vfin = -1
let vprev = -1
let ifin = 1
let ioff = 1
let voff = -1
let iring = 1

* timing NMOS current at tt with this generator, nA, from
* signoff sim signoff/gridos.toml ndbb_dc --corner tt (i_timing_na of that run);
* run ndbb3: the generator written in its drawn fingers and re-balanced (was 21.80)
let itt_na = 20.57

let half = v(vdl)[0] / 2
meas tran ten when v(enlb)=$&half fall=1
meas tran vfin avg v(vbn) from=5700u to=6000u
meas tran vprev avg v(vbn) from=5400u to=5700u
meas tran ifin avg i(vdl) from=5700u to=6000u
meas tran ioff avg i(vdl) from=1u to=4u
meas tran voff avg v(vbn) from=1u to=4u
meas tran iring avg i(vring) from=5700u to=6000u
if ten < 0 or vfin < 0 or vprev < 0 or voff < 0 or ifin > 0 or ioff > 0 or iring > 0
  echo "Error: enable edge, final VBN or a current was not measured"
  quit 1
end
if abs(vfin - vprev) > 1m
  echo "Error: VBN still drifting at the end of the run"
  quit 1
end

* settling: the last time point outside a 5 mV band around the final value
let outside = abs(v(vbn) - vfin) gt 5m
let tlast = vecmax(time * outside)
if tlast < ten
  let tlast = ten
end
if tlast > 5690u
  echo "Error: VBN not within 5 mV of its final value before the final window"
  quit 1
end

let vbn_mv = vfin * 1e3
let settle_us = (tlast - ten) * 1e6
let i_supply_na = -ifin * 1e9
let i_off_na = -ioff * 1e9
let i_timing_na = -iring * 1e9
let residual_pct = 100 * (i_timing_na / itt_na - 1)
echo "vbn_mv = $&vbn_mv"
echo "settle_us = $&settle_us"
echo "i_supply_na = $&i_supply_na"
echo "i_off_na = $&i_off_na"
let vbn_off_mv = voff * 1e3
echo "vbn_off_mv = $&vbn_off_mv"
echo "i_timing_na = $&i_timing_na"
echo "residual_pct = $&residual_pct"
.endc
.end
