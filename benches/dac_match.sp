DAC unit current mismatch through the core's retimes, one sample
.include core_bias.inc

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* BIAS FROM BENCH SOURCES
* The values that the bias cell gives at this corner (make core-bias), so that the bench holds the
* drawn core alone. A unit's error against the array's mean does not depend on the bias cell's own
* mismatch, which moves every unit alike.
xsrc vbn vbnc vbp vbpc vcmo ib1 vg2 vsum found 0 core_bias

* CORE WITH ITS NODES HELD
* vgp and vgn are held at VG1 and every other current into vgp stays the same across the run, so each
* unit's current is the step in i(vgpin) when that unit alone steers to the p side.
vinp inp 0 0.7
vinn inn 0 0.7
vgpin vgp 0 0.55
vgnin vgn 0 0.55
voutp outp 0 0.55
voutn outn 0 0.55
xcore inp inn aop aon outp outn vgp vgn dvdd dvdd 0 u0 u1 u2 u3 u4 u5 u6 ck
+ vcmo ib1 vbp vbpc vbn vbnc avdd 0 dvdd 0 integrator1_dac

* CLOCK AND CODES
* The clock falls at 15.675 ns plus whole periods. Period 1 has no unit on the p side, period k + 2 has
* unit k alone there, each code set 2 ns after the rising edge and switched at the falling one.
vck ck 0 pulse(0 {dvdd} 0 0.1n 0.1n 15.525n 31.25n)
vu0 u0 0 pwl(0 0 64.5n 0 64.6n {dvdd} 95.75n {dvdd} 95.85n 0)
vu1 u1 0 pwl(0 0 95.75n 0 95.85n {dvdd} 127n {dvdd} 127.1n 0)
vu2 u2 0 pwl(0 0 127n 0 127.1n {dvdd} 158.25n {dvdd} 158.35n 0)
vu3 u3 0 pwl(0 0 158.25n 0 158.35n {dvdd} 189.5n {dvdd} 189.6n 0)
vu4 u4 0 pwl(0 0 189.5n 0 189.6n {dvdd} 220.75n {dvdd} 220.85n 0)
vu5 u5 0 pwl(0 0 220.75n 0 220.85n {dvdd} 252n {dvdd} 252.1n 0)
vu6 u6 0 pwl(0 0 252n 0 252.1n {dvdd} 283.25n {dvdd} 283.35n 0)

.control
save i(vgpin) v(found)
tran 0.5n 300n 0 0.5n
* window of each code: 10 ns after its falling edge to 1.5 ns before the next
* A failed measure would leave i_unit at 1 A, which no row can pass.
meas tran i_none avg i(vgpin) from=56.25n to=77.5n
let units = vector(7)
let k = 0
while k < 7
  let start = 56.25n + (k + 1)*31.25n
  let stop = start + 21.25n
  let i_unit = 1
  meas tran i_unit avg i(vgpin) from=$&start to=$&stop
  let units[k] = i_none - i_unit
  let k = k + 1
end
* A corner missing from the table leaves found at 0, and the division voids the run.
let table_found = 1 / v(found)[0]
let average = mean(units)
let unit_error_pct = (units[0] - average) / average * 100
let unit_current_ua = units[0] * 1e6
let spread_pct = (vecmax(units) - vecmin(units)) / average * 100
print unit_error_pct unit_current_ua spread_pct
.endc
.end
