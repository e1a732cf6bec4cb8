* ctdsm: second-order CT delta-sigma modulator with 3-bit quantizer
.include integrator2.spice
.include quantizer.spice
.include dac_direct.spice
.include dwa.spice

.subckt ctdsm avdd avss dvdd dvss inp inn vref clk rst_n trim0 trim1 trim2
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 params: dwa_delay=7.28n

* BIAS
xbias avdd avss vref vbn vbnc vbp vbpc vcmo ib1 ib2 bias

* LOOP FILTER
xint1 inp inn x1p x1n x1p x1n vg1p vg1n trim0 trim1 trim2 u0 u1 u2 u3 u4 u5 u6 ck
+ vcmo ib1 vbp vbpc vbn vbnc avdd avss dvdd dvss integrator1_dac
xint2 x1p x1n x2p x2n trim0 trim1 trim2 vcmo ib2 avdd avss integrator2
xsum inp inn x1p x1n x2p x2n sump sumn vbn vbnc avss summer

* QUANTIZER AND CLOCK
xclk clk ck ckb dvdd dvss clkbuf
xquant sump sumn ckb inp inn vcmo vbp vbpc vbn vbnc avdd avss t0 t1 t2 t3 t4 t5 t6 quantizer

* FEEDBACK
* dwa_delay is the slowest path of the routed DWA at the slow corner, thermometer input to output
* (7.28 ns, make dwa-flow, doc/runs/dwa_flow.log)
xdwa t0 t1 t2 t3 t4 t5 t6 ck rst_n u0 u1 u2 u3 u4 u5 u6 dvdd dvss dwa clk_to_out={dwa_delay}
xdirect sump sumn t0 t1 t2 t3 t4 t5 t6 ck dout0 dout1 dout2 dout3 dout4 dout5 dout6
+ vbn vbnc dvdd dvss avss dac_direct
.ends ctdsm
