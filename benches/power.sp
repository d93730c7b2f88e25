gridos power: both rails, both input ends, enabled over whole periods and disabled
* e0 and e9 run enabled from their operating point with OUTA held at VSS; d0 and d9 sit disabled.
* Each converter has its own rail sources, so every supply current is its own.
.include $ROOT/cells/gridos.spice
.include $ROOT/cells/wires.spice

vddhe0 vddhe0 0 {vdd}
vddle0 vddle0 0 {vcore}
vddhe9 vddhe9 0 {vdd}
vddle9 vddle9 0 {vcore}
vddhd0 vddhd0 0 {vdd}
vddld0 vddld0 0 {vcore}
vddhd9 vddhd9 0 {vdd}
vddld9 vddld9 0 {vcore}
vsensor0 sensor0 0 0
vsensor9 sensor9 0 0.9
rsensore0 sensor0 vine0 100k
rsensore9 sensor9 vine9 100k
rsensord0 sensor0 vind0 100k
rsensord9 sensor9 vind9 100k
ven en 0 {vdd}
vdis dis 0 0

xe0 vddhe0 vddle0 0 vine0 en foute0 gridos
xe9 vddhe9 vddle9 0 vine9 en foute9 gridos
xd0 vddhd0 vddld0 0 vind0 dis foutd0 gridos
xd9 vddhd9 vddld9 0 vind9 dis foutd9 gridos

xffe0 foute0 vddhe0 vddhe0 0 0 vddhe0 vddhe0 qe0 sky130_fd_sc_hd__dfrtp_1
xffe9 foute9 vddhe9 vddhe9 0 0 vddhe9 vddhe9 qe9 sky130_fd_sc_hd__dfrtp_1
xffd0 foutd0 vddhd0 vddhd0 0 0 vddhd0 vddhd0 qd0 sky130_fd_sc_hd__dfrtp_1
xffd9 foutd9 vddhd9 vddhd9 0 0 vddhd9 vddhd9 qd9 sky130_fd_sc_hd__dfrtp_1
cfoute0 foute0 0 10f
cfoute9 foute9 0 10f
cfoutd0 foutd0 0 10f
cfoutd9 foutd9 0 10f
cqe0 qe0 0 1f
cqe9 qe9 0 1f
cqd0 qd0 0 1f
cqd9 qd9 0 1f

.ic v(xe0.outa)=0 v(xe9.outa)=0
.control
tran 2n 22u
* instantaneous power of each rail
let ph0w = -i(vddhe0) * v(vddhe0)
let pl0w = -i(vddle0) * v(vddle0)
let ph9w = -i(vddhe9) * v(vddhe9)
let pl9w = -i(vddle9) * v(vddle9)
let qh0w = -i(vddhd0) * v(vddhd0)
let ql0w = -i(vddld0) * v(vddld0)
let qh9w = -i(vddhd9) * v(vddhd9)
let ql9w = -i(vddld9) * v(vddld9)
* whole periods: from the 3rd to the 11th rising edge of each output
meas tran ta0 when v(foute0)=0.9 rise=3
meas tran tb0 when v(foute0)=0.9 rise=11
meas tran ta9 when v(foute9)=0.9 rise=3
meas tran tb9 when v(foute9)=0.9 rise=11
meas tran ph0 avg ph0w from=ta0 to=tb0
meas tran pl0 avg pl0w from=ta0 to=tb0
meas tran ph9 avg ph9w from=ta9 to=tb9
meas tran pl9 avg pl9w from=ta9 to=tb9
* disabled: the last 8 us, after the operating point's start
meas tran qh0 avg qh0w from=14u to=22u
meas tran ql0 avg ql0w from=14u to=22u
meas tran qh9 avg qh9w from=14u to=22u
meas tran ql9 avg ql9w from=14u to=22u
let p0 = (ph0 + pl0) * 1e6
let p9 = (ph9 + pl9) * 1e6
let uw = p0
if p9 > p0
  let uw = p9
end
let off0 = (qh0 + ql0) * 1e6
let off9 = (qh9 + ql9) * 1e6
let off_uw = off0
if off9 > off0
  let off_uw = off9
end
let core0 = pl0 * 1e6
let core9 = pl9 * 1e6
echo "uw_vin0 = $&p0"
echo "uw_vin0p9 = $&p9"
echo "core_uw_vin0 = $&core0"
echo "core_uw_vin0p9 = $&core9"
echo "uw = $&uw"
echo "off_uw_vin0 = $&off0"
echo "off_uw_vin0p9 = $&off9"
echo "off_uw = $&off_uw"
.endc
.end
