opamp1 loop gain in the integrator1 load
.include spice/integrator2.spice
.include core_bias.inc

* SUPPLIES AND BIAS
vavdd avdd 0 {vdd}
vavss avss 0 0
vref vref 0 0.4
xbias avdd avss vref vbn vbnc vbp vbpc vcmo ib1s ib2 bias
* opamp1's bias current, read for the core's own bench
vib1 ib1 ib1s 0

* THE CORE'S OWN BENCH SOURCES, BESIDE THE BIAS CELL
* The drawn core's configuration feeds the core from these table values. Here they are read against
* the bias cell and the next stage at the same corner, so that the table cannot drift unseen.
vtab_ib tab_ib 0 {vdd - 0.6}
xtab tab_vbn tab_vbnc tab_vbp tab_vbpc tab_vcmo tab_ib tab_vg2 tab_sum tab_found 0 core_bias


.include opamp1_loop_core.inc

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
* Values of the table's generator (make core-bias): the bias cell's outputs, opamp1's bias current,
* and the common modes of the two resistors that x1 drives.
let bias_vbn_v = v(vbn)
let bias_vbnc_v = v(vbnc)
let bias_vbp_v = v(vbp)
let bias_vbpc_v = v(vbpc)
let bias_vcmo_v = v(vcmo)
let bias_ib1_ua = 1e6*i(vib1)
let vg2_cm_v = (v(xint2.vgp) + v(xint2.vgn))/2
let sum_cm_v = (v(sump) + v(sumn))/2
print bias_vbn_v bias_vbnc_v bias_vbp_v bias_vbpc_v bias_vcmo_v bias_ib1_ua vg2_cm_v sum_cm_v
* A corner missing from the table leaves tab_found at 0, and the division voids the run.
let table_found = 1 / v(tab_found)
let d = vector(7)
let d[0] = abs(v(tab_vbn) - v(vbn))
let d[1] = abs(v(tab_vbnc) - v(vbnc))
let d[2] = abs(v(tab_vbp) - v(vbp))
let d[3] = abs(v(tab_vbpc) - v(vbpc))
let d[4] = abs(v(tab_vcmo) - v(vcmo))
let d[5] = abs(v(tab_vg2) - vg2_cm_v)
let d[6] = abs(v(tab_sum) - sum_cm_v)
let bias_table_error_mv = 1000*vecmax(d)
let bias_table_ib_error_pct = 100*abs(-i(vtab_ib)*1e6 - bias_ib1_ua)/bias_ib1_ua
print bias_table_error_mv bias_table_ib_error_pct
.include opamp1_loop_measure.inc
.endc
.end
