clock buffer duty cycle into its loads

.include spice/quantizer.spice
.param period=31.25n

* SUPPLIES
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vdd}

* BIAS AND STATIC INPUTS
Ibn avdd vbn 5.714u
XMBC vbn vbnc nref 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5
XMBU nref vbn 0 0 sky130_fd_pr__nfet_01v8 W=20 L=10
Ibnc avdd vbnc 5.714u
XMBNC vbnc vbnc vdrain 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5
Vdrain vdrain 0 0.2
Ibp vbp 0 5.714u
XMPU pref vbp avdd avdd sky130_fd_pr__pfet_01v8 W=8 L=4
XMPC vbp vbpc pref avdd sky130_fd_pr__pfet_01v8 W=8 L=0.5
Ibpc vbpc 0 5.714u
XMPPC vbpc vbpc vsrc avdd sky130_fd_pr__pfet_01v8 W=8 L=0.5
Vsrc vsrc 0 {vdd-0.2}
Vcmo vcmo 0 0.55
Vinp inp 0 0.71
Vinn inn 0 0.69
Vsump sump 0 0.53
Vsumn sumn 0 0.51

* CLOCK
* 50 ohm source with 200 ps edges
Vclk clkin 0 pulse(0 {vdd} 4.9n 0.2n 0.2n {period/2-0.2n} {period})
Rclk clkin clk 50
* retime clock inputs on ck, estimate
Cretime ck 0 80f

Xbuf clk ck ckb dvdd 0 clkbuf
Xq sump sumn ckb inp inn vcmo vbp vbpc vbn vbnc avdd 0 d0 d1 d2 d3 d4 d5 d6 quantizer

.save v(clk) v(ck) v(ckb)
.option klu
.tran 10p 160n 0 50p
.meas tran ck_rise when v(ck)='vdd/2' rise=3
.meas tran ck_fall when v(ck)='vdd/2' fall=3
.meas tran ck_next when v(ck)='vdd/2' rise=4
.meas tran ckb_fall when v(ckb)='vdd/2' fall=3
.meas tran ckb_rise when v(ckb)='vdd/2' rise=3
.meas tran ckb_next when v(ckb)='vdd/2' fall=4
.meas tran ck_delay trig v(clk) val='vdd/2' rise=3 targ v(ck) val='vdd/2' rise=3
.meas tran ckb_delay trig v(clk) val='vdd/2' rise=3 targ v(ckb) val='vdd/2' fall=3
.meas tran ckb_edge trig v(ckb) val='0.9*vdd' fall=3 targ v(ckb) val='0.1*vdd' fall=3
.meas tran ck_delay_ns param='1e9 * ck_delay'
.meas tran ckb_delay_ns param='1e9 * ckb_delay'
.meas tran ckb_fall_ns param='1e9 * ckb_edge'
.meas tran ck_duty_pct param='100 * (ck_fall - ck_rise) / (ck_next - ck_rise)'
.meas tran ckb_duty_pct param='100 * (ckb_rise - ckb_fall) / (ckb_next - ckb_fall)'
.end
