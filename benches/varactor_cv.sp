gridos varactor pair on the follower: timing charge against input
* Each point starts from its own operating point, enabled. OUTA ramps from VSS to the
* trigger's rising trip as in the ring, while OUTB falls at the ramp's start.
.param tramp=900n
.param vtrip=0.28
.param tper=1200n

vvddh vddh 0 {vdd}
ven en 0 {vdd}

* charge: OUTA ramps from VSS to the trip level, OUTB falls at the ramp's start
vsrc src 0 0
rsensor src vin 100k
xfol vddh 0 vin en vctrl gridos_follower
xvar outa outb vctrl gridos_varactor
vouta outa 0 pwl(0 0 1u 0 {1u+tramp} {vtrip})
voutb outb 0 pwl(0 {vcore} 1u {vcore} 1.02u 0)

* ripple: mid-scale input, OUTA's sawtooth and OUTB's reset pulse at about the mid-scale
* ring frequency (the reset takes a fifth of the period)
vsrc2 src2 0 0.45
rsensor2 src2 vin2 100k
xfol2 vddh 0 vin2 en vctrl2 gridos_follower
xvar2 outa2 outb2 vctrl2 gridos_varactor
vouta2 outa2 0 pulse({vtrip} 0 200n 50n {0.8*tper-60n} 10n {tper})
voutb2 outb2 0 pulse({vcore} 0 250n 10n 10n {0.8*tper-70n} {tper})

* ripple with OUTA alone, the decap's share without cancellation
xfol3 vddh 0 vin2 en vctrl3 gridos_follower
xvar3 outa3 0 vctrl3 gridos_varactor
vouta3 outa3 0 pulse({vtrip} 0 200n 50n {0.8*tper-60n} 10n {tper})

.control
save v(vctrl) v(outa) i(vouta) v(vctrl2) v(vctrl3)
let npts = 19
let vinv = 0.9*vector(npts)/(npts - 1)
let dqv = vector(npts)*0
let vcv = vector(npts)*0
let swing = 0
let k = 0
while k < npts
  let vs = vinv[k]
  alter vsrc dc = $&vs
  * each point starts from its own operating point, enabled
  tran 5n 2u
  meas tran qa integ i(vouta) from=1u to=1.9u
  meas tran vcm find v(vctrl) at=0.99u
  meas tran vg0 find v(outa) at=1.9u
  meas tran vg1 find v(outa) at=0.5u
  if length(qa) = 0
    echo "Error: no charge measured at point $&k"
  end
  let qfc = abs(qa)*1e15
  let sw = vg0 - vg1
  set qs = "$&qfc"
  set vcs = "$&vcm"
  set sws = "$&sw"
  unlet qa
  unlet vcm
  unlet vg0
  unlet vg1
  setplot const
  let dqv[k] = $qs
  let vcv[k] = $vcs
  let swing = $sws
  let k = k + 1
end

* predicted frequency, up to the ramp current: f ~ 1/(dq + qpar + I x t_logic), with the
* ring's own 60 fF on OUTA and 400 ns of loop delay at 50 nA (ring_load at tt, schematic)
let qpar = 60*swing + 20
let qtot = dqv + qpar
let f = 1/qtot
let n = length(f)
let lin = f[0] + (f[n-1] - f[0])*vector(n)/(n - 1)
let predicted_inl_pct = 100*vecmax(abs(f - lin))/abs(f[n-1] - f[0])
let df = f[1,n-1] - f[0,n-2]
let s = (f[n-1] - f[0])/abs(f[n-1] - f[0])
let predicted_reversals = 0
let j = 0
while j < n - 1
  if df[j]*s <= 0
    let predicted_reversals = predicted_reversals + 1
  end
  let j = j + 1
end
let dq_0_fc = dqv[0]
let dq_mid_fc = dqv[(n-1)/2]
let dq_0p9_fc = dqv[n-1]
let ratio = qtot[n-1]/qtot[0]
let vctrl_0_v = vcv[0]
let vctrl_0p9_v = vcv[n-1]
* period at the nominal 50 nA ramp current
let qtot_mid_fc = qtot[(n-1)/2]
let tfall_mid_ns = qtot_mid_fc*1e-15/50e-9*1e9
let span_24na_khz = 50e-9*abs(f[n-1] - f[0])*1e15/1e3

* ripple run
tran 2n 12u
meas tran rmax max v(vctrl2) from=9.5u to=12u
meas tran rmin min v(vctrl2) from=9.5u to=12u
meas tran ravg avg v(vctrl2) from=9.5u to=11.9u
meas tran r0 find v(vctrl2) at=150n
meas tran smax max v(vctrl3) from=9.5u to=12u
meas tran smin min v(vctrl3) from=9.5u to=12u
if length(rmax) = 0
  echo "Error: ripple not measured"
end
let vctrl_ripple_mv = 1000*(rmax - rmin)
let vctrl_shift_mv = 1000*(ravg - r0)
let vctrl_ripple_single_mv = 1000*(smax - smin)

if dq_0p9_fc <= dq_0_fc
  echo "Error: charge does not rise with the input"
end
echo "dq_0_fc = $&dq_0_fc"
echo "dq_mid_fc = $&dq_mid_fc"
echo "dq_0p9_fc = $&dq_0p9_fc"
echo "ratio = $&ratio"
echo "predicted_inl_pct = $&predicted_inl_pct"
echo "predicted_reversals = $&predicted_reversals"
echo "vctrl_0_v = $&vctrl_0_v"
echo "vctrl_0p9_v = $&vctrl_0p9_v"
echo "qtot_mid_fc = $&qtot_mid_fc"
echo "period_mid_ns = $&tfall_mid_ns"
echo "span_50na_khz = $&span_24na_khz"
echo "vctrl_ripple_mv = $&vctrl_ripple_mv"
echo "vctrl_shift_mv = $&vctrl_shift_mv"
echo "vctrl_ripple_single_mv = $&vctrl_ripple_single_mv"
.endc
.end
