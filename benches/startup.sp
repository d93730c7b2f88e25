gridos startup: time from enable to within 3% of the settled frequency, both input ends
* Converters u0 and u9 start disabled (VCTRL precharged, wells at rest) and see EN rise at 10 us.
* Converters r0 and r9 start at their operating point with EN high and OUTA held at VSS.
* gridos.post compares u with r period by period, to the end of the run. The run ends 80 us
* after enable: a converter not settled by then reads as a miss, short of the 200 us limit,
* since four converters over 200 us would take far longer than the other benches.
.include $ROOT/cells/gridos.spice
.include $ROOT/cells/wires.spice

vddh vddh 0 {vdd}
vddl vddl 0 {vcore}
vsensor0 sensor0 0 0
vsensor9 sensor9 0 0.9
rsensoru0 sensor0 vinu0 100k
rsensoru9 sensor9 vinu9 100k
rsensorr0 sensor0 vinr0 100k
rsensorr9 sensor9 vinr9 100k

* enable with a 5 ns edge at 10 us
venu enu 0 pwl(0 0 10u 0 10.005u {vdd})
venr enr 0 {vdd}

xu0 vddh vddl 0 vinu0 enu foutu0 gridos
xu9 vddh vddl 0 vinu9 enu foutu9 gridos
xr0 vddh vddl 0 vinr0 enr foutr0 gridos
xr9 vddh vddl 0 vinr9 enr foutr9 gridos

xffu0 foutu0 vddh vddh 0 0 vddh vddh qu0 sky130_fd_sc_hd__dfrtp_1
xffu9 foutu9 vddh vddh 0 0 vddh vddh qu9 sky130_fd_sc_hd__dfrtp_1
xffr0 foutr0 vddh vddh 0 0 vddh vddh qr0 sky130_fd_sc_hd__dfrtp_1
xffr9 foutr9 vddh vddh 0 0 vddh vddh qr9 sky130_fd_sc_hd__dfrtp_1
cfoutu0 foutu0 0 10f
cfoutu9 foutu9 0 10f
cfoutr0 foutr0 0 10f
cfoutr9 foutr9 0 10f
cqu0 qu0 0 1f
cqu9 qu9 0 1f
cqr0 qr0 0 1f
cqr9 qr9 0 1f

.ic v(xr0.outa)=0 v(xr9.outa)=0
.control
tran 10n 90u
wrdata startup_0.txt v(foutu0)
wrdata startup_0p9.txt v(foutu9)
wrdata startup_ref_0.txt v(foutr0)
wrdata startup_ref_0p9.txt v(foutr9)
.endc
.end
