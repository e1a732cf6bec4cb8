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
* integrator2 in its two parts, so that a bench can reach its virtual grounds
xamp2 vg2p vg2n x2p x2n vcmo ib2 avdd 0 opamp2
xnet2 x1p x1n vg2p vg2n x2p x2n t0 t1 t2 0 integrator2_network
xsum sum_inp sum_inn x1p x1n x2p x2n sump sumn vbn vbnc 0 summer

