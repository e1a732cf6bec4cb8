model transitions: charge of a main DAC unit at its rising and falling transitions
* The extracted core with its virtual grounds and outputs held, unit 0 stepped through the retime in
* the pattern n p p p n n n p n p n p (one letter a period), every other unit on the n side. Each
* window runs from 2 ns before a falling edge, where the DAC switches, to 2 ns before the next.

* SUPPLIES AND BIAS
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref vref 0 0.4
vib2 ib2 0 0.9
xbias avdd 0 vref vbn vbnc vbp vbpc vcmo ib1 ib2 bias

* CORE WITH ITS NODES HELD
vinp inp 0 0.7
vinn inn 0 0.7
vgpin vgp 0 0.55
vgnin vgn 0 0.55
voutp outp 0 0.55
voutn outn 0 0.55
xcore inp inn aop aon outp outn vgp vgn dvdd dvdd 0 u0 u1 u2 u3 u4 u5 u6 ck
+ vcmo ib1 vbp vbpc vbn vbnc avdd 0 dvdd 0 integrator1_dac

* CLOCK AND CODES
* The clock falls at 15.675 ns plus whole periods; each code is set 2 ns after a rising edge.
vck ck 0 pulse(0 {dvdd} 0 0.1n 0.1n 15.525n 31.25n)
vu0 u0 0 pwl(0 0 33.35n 0 33.45n {dvdd} 127.1n {dvdd} 127.2n 0 220.85n 0 220.95n {dvdd} 252.1n {dvdd} 252.2n 0
+ 283.35n 0 283.45n {dvdd} 314.6n {dvdd} 314.7n 0 345.85n 0 345.95n {dvdd} 377.1n {dvdd} 377.2n 0)
vu1 u1 0 0
vu2 u2 0 0
vu3 u3 0 0
vu4 u4 0 0
vu5 u5 0 0
vu6 u6 0 0

.control
set num_threads=1
save i(vgpin) i(vgnin)
tran 5p 420n 0 20p
let idiff = i(vgpin) - i(vgnin)
* Q in fC of each window; a failed measure leaves q at 1e6 fC, which puts main_transition_error far
* outside the small fraction that model_blocks.py accepts.
let q = vector(12)
let k = 0
while k < 12
  let start = 15.675n + k*31.25n - 2n
  let stop = start + 31.25n
  let qk = 1e-9
  meas tran qk integ idiff from=$&start to=$&stop
  let q[k] = qk*1e15
  let k = k + 1
end
* steady p: windows 2 and 3; steady n: 5 and 6; rising (n to p): 1, 7, 9, 11; falling: 4, 8, 10
let q_p = (q[2] + q[3])/2
let q_n = (q[5] + q[6])/2
let e_rise = (q[1] + q[7] + q[9] + q[11])/4 - q_p
let e_fall = (q[4] + q[8] + q[10])/3 - q_n
* The p side's current flows out of vgpin, so charge to the p side is -Q; full scale is 7 I_u T.
let full_scale_fc = 3.5*(q_n - q_p)
let main_transition_error = -(e_rise + e_fall)/2/full_scale_fc
* the centroid of a unit's step after the falling edge, from the linear part
let main_step_delay_ps = 1e3*31.25*(e_rise - e_fall)/2/(q_n - q_p) - 2000
let steady_spread_fc = abs(q[2] - q[3]) + abs(q[5] - q[6])
print full_scale_fc main_transition_error main_step_delay_ps steady_spread_fc
.endc
.end
