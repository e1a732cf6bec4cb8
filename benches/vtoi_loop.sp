V-to-I loop gain of the bias cell
* The loop's only input is vref at the error amplifier, so T = v(vr) / (v(vref) - v(vr)) with vref driven.

* SUPPLIES
vavdd avdd 0 {vdd}
vavss avss 0 0
vref vref 0 dc 0.4 ac 1

xbias avdd avss vref vbn vbnc vbp vbpc vcmo ib1 ib2 bias

* LOADS
* Op-amp bias diodes sit near 0.6 V below avdd.
vib1 ib1 0 {vdd - 0.6}
vib2 ib2 0 {vdd - 0.6}
* CM source of integrator1 on vbp and vbpc.
vvg vg 0 0.55
xm1p cmp vbp avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=17.6 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xm2p vg vbpc cmp avdd sky130_fd_pr__pfet_01v8 L=0.5 W=17.6 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xm1n cmn vbp avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=17.6 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xm2n vg vbpc cmn avdd sky130_fd_pr__pfet_01v8 L=0.5 W=17.6 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.control
set units=degrees
op
print v(xbias.vr) v(vbp) v(vbpc) v(vbn) v(vbnc) v(vcmo)
ac dec 40 1 1e9
let t = v(xbias.vr) / (v(vref) - v(xbias.vr))
let tdb = db(t)
let tph = cph(t)
meas ac ugf when tdb=0 fall=last
meas ac phase_at_ugf find tph at=ugf
let pm_deg = 180 + phase_at_ugf
let ugf_mhz = ugf / 1e6
let dc_gain_db = tdb[0]
print ugf_mhz dc_gain_db pm_deg
.endc
.end
