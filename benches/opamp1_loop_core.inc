* The core with the loop broken between the op-amp outputs and the integrator's output net, shared by
* the loop gain benches of ctdsm and of the drawn core. The bias nodes, the supplies and the next stage
* come from the deck that includes it.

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

