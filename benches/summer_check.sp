summer operating point, attenuation and node pole

.include spice/quantizer.spice
.param vcm=0.70

* SUPPLIES
Vavdd avdd 0 {vdd}
Vavss avss 0 0

* BIAS
* I_ref = vref / R_ref is copied into every reference with F sources, so I_u tracks the resistor corner.
Vref vref 0 0.4
Vsense vref rref 0
XRREF1 rref 0 0 sky130_fd_pr__res_high_po W=1 L=60.4 mult=1 m=1
XRREF2 rref 0 0 sky130_fd_pr__res_high_po W=1 L=60.4 mult=1 m=1
Fbn 0 vbn Vsense 0.142857
XMBC vbn vbnc nref 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5
XMBU nref vbn 0 0 sky130_fd_pr__nfet_01v8 W=20 L=10
Fbnc 0 vbnc Vsense 0.142857
XMBNC vbnc vbnc vdrain 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5
Vdrain vdrain 0 0.2
Fbp vbp 0 Vsense 0.142857
XMPU pref vbp avdd avdd sky130_fd_pr__pfet_01v8 W=8 L=4
XMPC vbp vbpc pref avdd sky130_fd_pr__pfet_01v8 W=8 L=0.5
Fbpc vbpc 0 Vsense 0.142857
XMPPC vbpc vbpc vsrc avdd sky130_fd_pr__pfet_01v8 W=8 L=0.5
Vsrc vsrc 0 {vdd-0.2}
Vcmo vcmo 0 0.55

* INPUTS
* 25 ohm source per pin, integrator outputs held at vcmo
Vip ip 0 {vcm} ac 0.5
Vin in 0 {vcm} ac -0.5
Rsp ip inp 25
Rsn in inn 25
Vx1p x1p 0 0.55
Vx1n x1n 0 0.55
Vx2p x2p 0 0.55
Vx2n x2n 0 0.55

* DIRECT DAC
* The seven units load the node with their cascode drains. Four steer to the p side and three to the
* n side, the nearest the seven come to balance.
Vhigh high 0 {vdd}
Vlow low 0 0
Xd0 sump sumn high low vbn vbnc 0 dac_cell_direct
Xd1 sump sumn high low vbn vbnc 0 dac_cell_direct
Xd2 sump sumn high low vbn vbnc 0 dac_cell_direct
Xd3 sump sumn high low vbn vbnc 0 dac_cell_direct
Xd4 sump sumn low high vbn vbnc 0 dac_cell_direct
Xd5 sump sumn low high vbn vbnc 0 dac_cell_direct
Xd6 sump sumn low high vbn vbnc 0 dac_cell_direct

* DUT
Xsum inp inn x1p x1n x2p x2n sump sumn vbn vbnc avss summer
Vckb ckb 0 {vdd}
Xq sump sumn ckb inp inn vcmo vbp vbpc vbn vbnc avdd avss d0 d1 d2 d3 d4 d5 d6 quantizer
* wire-load estimate of the summing-node route
Cwp sump 0 50f
Cwn sumn 0 50f

.control
op
let sum_cm_v = (v(sump) + v(sumn)) / 2
let ladder_cm_v = v(xq.tap3)
let cm_diff_mv = 1000 * (ladder_cm_v - sum_cm_v)
let sink_drain_v = v(xsum.cmp)
print sum_cm_v ladder_cm_v cm_diff_mv sink_drain_v
ac dec 40 1e6 1e11
let g = mag(v(sump) - v(sumn))
meas ac gain_dc find g at=1e6
let g3 = gain_dc / sqrt(2)
meas ac f3db when g = g3 fall=1
let attenuation = gain_dc / 1.38193
let swing_mv = 1000 * attenuation * 0.8 * 0.7943 / 2
let pole_ns = 1e9 / (2 * pi * f3db)
print attenuation swing_mv pole_ns
.endc
.end
