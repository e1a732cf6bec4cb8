* Whole modulator between its bench sources, shared by the loop transients of dc_code and tone.
* The input is vin_dc plus a tone of vin_amp peak differential at vin_hz; dc_code sets no tone.

* SUPPLIES AND REFERENCE
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvref vref 0 {vref_dc}

* INPUT THROUGH 25 OHM
vinp inp_source 0 sin({cm_in + vin_dc/2} {vin_amp/2} {vin_hz})
vinn inn_source 0 sin({cm_in - vin_dc/2} {-vin_amp/2} {vin_hz})
rinp inp_source inp 25
rinn inn_source inn 25

* CLOCK THROUGH 50 OHM, RESET, TRIM
rclk clk_source clk 50
vrst rst_n 0 PWL(0 0 20n 0 20.2n {dvdd})
vtrim0 trim0 0 {dvdd*(trim_code - 2*floor(trim_code/2))}
vtrim1 trim1 0 {dvdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
vtrim2 trim2 0 {dvdd*floor(trim_code/4)}

* MODULATOR
xdut avdd 0 dvdd 0 inp inn vref clk rst_n trim0 trim1 trim2
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 ctdsm dwa_delay={dwa_delay}
cout0 dout0 0 20f
cout1 dout1 0 20f
cout2 dout2 0 20f
cout3 dout3 0 20f
cout4 dout4 0 20f
cout5 dout5 0 20f
cout6 dout6 0 20f

* SETTLED START
.ic v(xdut.x1p)=0.55 v(xdut.x1n)=0.55 v(xdut.x2p)=0.55 v(xdut.x2n)=0.55
