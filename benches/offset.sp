Input-referred offset of integrator1_dac from mismatch, one sample
.include spice/integrator2.spice

* SUPPLIES AND BIAS
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref vref 0 0.4
xbias avdd 0 vref vbn vbnc vbp vbpc vcmo ib1 ib2 bias
vt0 t0 0 {dvdd}
vt1 t1 0 {dvdd}
vt2 t2 0 0

* INPUT SERVO THROUGH 25 OHM
* The bench drives the input against the integrator's output, so at rest the input carries exactly
* what balances the DAC at the code held. Its loop crosses unity near 5 MHz.
vcm cm 0 0.7
einp inp_source cm x1p x1n -0.5
einn inn_source cm x1p x1n 0.5
rinp inp_source inp 25
rinn inn_source inn 25

* CORE
xcore inp inn x1p x1n x1p x1n vgp vgn t0 t1 t2 u0 u1 u2 u3 u4 u5 u6 ck
+ vcmo ib1 vbp vbpc vbn vbnc avdd 0 dvdd 0 integrator1_dac

* NEXT STAGE
* integrator2 takes x1 through 1 kOhm so that its own 100 kOhm feedback can hold it.
xint2 x2inp x2inn x2p x2n t0 t1 t2 vcmo ib2 avdd 0 integrator2
xsum inp inn x1p x1n x2p x2n sump sumn vbn vbnc 0 summer
risop x1p x2inp 1k
rison x1n x2inn 1k
rfb2p x2n x2inp 100k
rfb2n x2p x2inn 100k

* CODES 3 AND 4 WITH COMPLEMENTARY UNITS
* Units 0 to 2 steer to the p side first and units 3 to 6 after 1.2 us, so every unit sits once on each
* side and the mean of the two readings holds no unit mismatch, as the running loop's rotation does.
* The clock falls once to load each code and then rests high.
vck ck 0 pwl(0 {dvdd} 15n {dvdd} 15.2n 0 30n 0 30.2n {dvdd} 1215n {dvdd} 1215.2n 0 1230n 0 1230.2n {dvdd})
vu0 u0 0 pwl(0 {dvdd} 1200n {dvdd} 1200.2n 0)
vu1 u1 0 pwl(0 {dvdd} 1200n {dvdd} 1200.2n 0)
vu2 u2 0 pwl(0 {dvdd} 1200n {dvdd} 1200.2n 0)
vu3 u3 0 pwl(0 0 1200n 0 1200.2n {dvdd})
vu4 u4 0 pwl(0 0 1200n 0 1200.2n {dvdd})
vu5 u5 0 pwl(0 0 1200n 0 1200.2n {dvdd})
vu6 u6 0 pwl(0 0 1200n 0 1200.2n {dvdd})

.control
set num_threads=1
save v(inp) v(inn) v(x1p) v(x1n)
tran 0.5n 2.4u 0 10n
let vin = v(inp) - v(inn)
let code3_v = 1
let code4_v = 1
meas tran code3_v avg vin from=1.0u to=1.2u
meas tran code4_v avg vin from=2.2u to=2.4u
let offset_mv = (code3_v + code4_v)/2*1000
let unit_step_mv = (code4_v - code3_v)/2*1000
let x1_diff_mv = (v(x1p)[length(v(x1p)) - 1] - v(x1n)[length(v(x1n)) - 1])*1000
print offset_mv unit_step_mv x1_diff_mv
.endc
.end
