opamp1 loop gain in the integrator1 load
.include spice/integrator2.spice

* SUPPLIES AND BIAS
vavdd avdd 0 {vdd}
vavss avss 0 0
vref vref 0 0.4
xbias avdd avss vref vbn vbnc vbp vbpc vcmo ib1 ib2 bias

* TRIM CODE 3
vt0 t0 0 {dvdd}
vt1 t1 0 {dvdd}
vt2 t2 0 0

* INPUT SOURCE, 25 OHM A SIDE
vin incm 0 0.7
rinp incm inp 25
rinn incm inn 25

* CORE WITH INJECTION BETWEEN THE OP-AMP OUTPUTS AND THE INTEGRATOR OUTPUT NET
* The CMFB loop closes inside the op-amp, so its loop gain is taken at the error amplifier by driving vcmo through vcm.
vcm vcmoa vcmo dc 0 ac 0
xcore inp inn ap an bp bn vgp vgn t0 t1 t2 u0 u1 u2 u3 u4 u5 u6 ck
+ vcmoa ib1 vbp vbpc vbn vbnc avdd avss avss avss integrator1_dac
vxp bp ap dc 0 ac 0.5
vxn bn an dc 0 ac 0.5 180
ixp 0 bp dc 0 ac 0
ixn 0 bn dc 0 ac 0

* MAIN DAC LOAD
* A retime latch has no defined DC state, so the core's retimes are left unpowered and every unit
* switch is off. Copies of the NMOS unit load each virtual ground with the running loop's mean of 3.5 I_u.
vck ck 0 0
vu0 u0 0 0
vu1 u1 0 0
vu2 u2 0 0
vu3 u3 0 0
vu4 u4 0 0
vu5 u5 0 0
vu6 u6 0 0
xdacp1 ndacp vbn avss avss sky130_fd_pr__nfet_01v8 L=10 W=70 nf=7 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xdacp2 vgp vbnc ndacp avss sky130_fd_pr__nfet_01v8 L=0.5 W=70 nf=7 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xdacn1 ndacn vbn avss avss sky130_fd_pr__nfet_01v8 L=10 W=70 nf=7 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xdacn2 vgn vbnc ndacn avss sky130_fd_pr__nfet_01v8 L=0.5 W=70 nf=7 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* Holds the DC point, far below the loop's bandwidth.
rdcp bn vgp 100meg
rdcn bp vgn 100meg

* NEXT STAGE
xint2 bp bn x2p x2n t0 t1 t2 vcmo ib2 avdd avss integrator2
xsum inp inn bp bn x2p x2n sump sumn vbn vbnc avss summer
* Direct DAC at mid code, 3.5 I_u a side.
xdirp1 ndirp vbn avss avss sky130_fd_pr__nfet_01v8 L=10 W=70 nf=7 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xdirp2 sump vbnc ndirp avss sky130_fd_pr__nfet_01v8 L=0.5 W=70 nf=7 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xdirn1 ndirn vbn avss avss sky130_fd_pr__nfet_01v8 L=10 W=70 nf=7 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xdirn2 sumn vbnc ndirn avss sky130_fd_pr__nfet_01v8 L=0.5 W=70 nf=7 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.control
set units=degrees
op
let out_cm_v = (v(ap) + v(an))/2
let out_diff_mv = 1000*(v(ap) - v(an))
let vg_cm_v = (v(vgp) + v(vgn))/2
print out_cm_v out_diff_mv vg_cm_v

ac dec 40 1e4 3e9
let tv = -(v(ap) - v(an)) / (v(bp) - v(bn))
alter @vxp[acmag] = 0
alter @vxn[acmag] = 0
alter @ixp[acmag] = 0.5
alter @ixn[acmag] = 0.5
alter @ixn[acphase] = 180
ac dec 40 1e4 3e9
let ia = i(vxp) - i(vxn)
let ti = ia / (1 - ia)
let tvd = ac1.tv
let t = (tvd * ti - 1) / (tvd + ti + 2)
let tdb = db(t)
let tph = cph(t)
meas ac ugf when tdb=0 fall=last
meas ac phase_at_ugf find tph at=ugf
let pm_deg = 180 + phase_at_ugf
let ugf_mhz = ugf / 1e6
print ugf_mhz pm_deg

alter @ixp[acmag] = 0
alter @ixn[acmag] = 0
alter @vcm[acmag] = 1
ac dec 40 1e4 3e9
let tc = v(xcore.xamp.cms) / (v(vcmoa) - v(xcore.xamp.cms))
let tcdb = db(tc)
let tcph = cph(tc)
meas ac cm_ugf when tcdb=0 fall=last
meas ac cm_phase find tcph at=cm_ugf
let cm_pm_deg = 180 + cm_phase
print cm_pm_deg tcdb[0]
.endc
.end
