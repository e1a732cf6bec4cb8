dc_code trim: replica integrator1 unity-gain frequency against the trim code
.include ../spice/integrator2.spice

* SUPPLY AND BIAS
vavdd avdd 0 {vdd}
vvref vref 0 {vref_dc}
xbias avdd 0 vref vbn vbnc vbp vbpc vcmo ib1 ib2 bias
vtrim0 t0 0 {dvdd*(trim_code - 2*floor(trim_code/2))}
vtrim1 t1 0 {dvdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
vtrim2 t2 0 {dvdd*floor(trim_code/4)}

* INPUT THROUGH 25 OHM
vinp inp_source 0 dc {cm_in} ac 0.5
vinn inn_source 0 dc {cm_in} ac 0.5 180
rinp inp_source inp 25
rinn inn_source inn 25

* REPLICA
* The core's retimes stay unpowered, so every unit switch is off, and copies of the NMOS unit sink the
* running loop's mean of 3.5 I_u from each virtual ground. The 10 Mohm resistors only give the
* replica a DC point; their pole is near 10 kHz.
xcore inp inn x1p x1n x1p x1n vgp vgn t0 t1 t2 0 0 0 0 0 0 0 0
+ vcmo ib1 vbp vbpc vbn vbnc avdd 0 0 0 integrator1_dac
xdacp1 ndacp vbn 0 0 sky130_fd_pr__nfet_01v8 L=10 W=70 nf=7 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xdacp2 vgp vbnc ndacp 0 sky130_fd_pr__nfet_01v8 L=0.5 W=70 nf=7 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xdacn1 ndacn vbn 0 0 sky130_fd_pr__nfet_01v8 L=10 W=70 nf=7 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xdacn2 vgn vbnc ndacn 0 sky130_fd_pr__nfet_01v8 L=0.5 W=70 nf=7 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
rfbp x1n vgp 10meg
rfbn x1p vgn 10meg

* NEXT-STAGE LOADS
xint2 x1p x1n x2p x2n t0 t1 t2 vcmo ib2 avdd 0 integrator2
xsum inp inn x1p x1n x2p x2n sump sumn vbn vbnc 0 summer

.control
set num_threads=1

* the code whose unity-gain frequency lands nearest fs/2pi, from one run at code 3
let target = 32e6/(2*pi)
ac dec 40 1meg 40meg
let gain = db(v(x1p) - v(x1n))
meas ac ugf_code3 when gain=0
let best = 0
let best_error = 1e9
let code = 0
while code < 8
  let guess = abs(ugf_code3/(0.7 + 0.1*code)/target - 1)
  if guess < best_error
    let best_error = guess
    let best = code
  end
  let code = code + 1
end
* vectors live in the current plot, so the code is carried across the reset as a variable
set trim_best = $&best
alterparam trim_code = $trim_best
reset
ac dec 40 1meg 40meg
let gain = db(v(x1p) - v(x1n))
meas ac ugf_trimmed when gain=0
let trim_code = $trim_best
let ugf_error_pct = (ugf_trimmed/target - 1)*100
print trim_code ugf_error_pct
.endc
.end
