model timing: comparator clock and DAC switching against the rising clock edge
.include ../spice/quantizer.spice
.include ../spice/dac_direct.spice
.param cm_in=0.70 vref_dc=0.400 period=31.25n tfall0=2n trise={tfall0 + 3n} tcode={trise + 1n}

* SUPPLIES, REFERENCE, BIAS
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvref vref 0 {vref_dc}
xbias avdd 0 vref vbn vbnc vbp vbpc vcmo ib1 ib2 bias

* CLOCK THROUGH 50 OHM
* The clock starts high, so the retime masters follow their codes at the operating point, and the first
* falling edge sets every retime before the step.
vclk clk_source 0 pwl(0 {dvdd} {tfall0-0.1n} {dvdd} {tfall0+0.1n} 0 {trise-0.1n} 0 {trise+0.1n} {dvdd}
+ {trise+0.5*period-0.1n} {dvdd} {trise+0.5*period+0.1n} 0)
rclk clk_source clk 50
xclk clk ck ckb dvdd 0 clkbuf

* CODES
* Unit 0 of each DAC steps 1 ns after the rising edge and switches on the falling one.
vstep step 0 pwl(0 0 {tcode} 0 {tcode+0.1n} {dvdd})
vlow low 0 0

* MAIN DAC UNITS, OUTPUTS HELD AT THE VIRTUAL GROUND
* Seven retimes load ck as in the core, each with the core's wire estimate on its outputs.
vmain_p mp 0 0.55
vmain_n mn 0 0.55
xrm0 step ck qm0 qbm0 dvdd 0 retime
xum0 mp mn qm0 qbm0 vbn vbnc 0 dac_cell
cqm0 qm0 0 5f
cqbm0 qbm0 0 5f
xrm1 low ck qm1 qbm1 dvdd 0 retime
xrm2 low ck qm2 qbm2 dvdd 0 retime
xrm3 low ck qm3 qbm3 dvdd 0 retime
xrm4 low ck qm4 qbm4 dvdd 0 retime
xrm5 low ck qm5 qbm5 dvdd 0 retime
xrm6 low ck qm6 qbm6 dvdd 0 retime

* DIRECT DAC, OUTPUTS HELD AT THE SUMMING NODE
vdirect_p dp 0 0.52
vdirect_n dn 0 0.52
xdirect dp dn step low low low low low low ck q0 q1 q2 q3 q4 q5 q6 vbn vbnc dvdd 0 0 dac_direct

* COMPARATORS ON CKB
vsump sump 0 0.53
vsumn sumn 0 0.51
vinp inp 0 {cm_in}
vinn inn 0 {cm_in}
xq sump sumn ckb inp inn vcmo vbp vbpc vbn vbnc avdd 0 d0 d1 d2 d3 d4 d5 d6 quantizer

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
* Newton iteration alone does not converge on the bias, so the operating point starts with gmin stepping.
option noopiter klu
save v(clk_source) v(ckb) i(vmain_p) i(vdirect_p)
tran 20p 22.7n 0 200p
wrdata model_timing.dat v(clk_source) v(ckb) i(vmain_p) i(vdirect_p)
.endc
.end
