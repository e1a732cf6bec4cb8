dc_code loop: whole modulator, mean output code at a DC input
.include ../spice/ctdsm.spice
.include clock_32mhz.inc

* SUPPLIES AND REFERENCE
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvref vref 0 {vref_dc}

* INPUT THROUGH 25 OHM
vinp inp_source 0 {cm_in + vin_dc/2}
vinn inn_source 0 {cm_in - vin_dc/2}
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

.control
set num_threads=1
* XSPICE would cut trtol to 1 for the whole circuit; the analog parts keep the usual 7
set xtrtol=7
option klu
set wr_singlescale
set wr_vecnames
option numdgt=9

* 20 cycles to settle, then the 200-cycle window
* (first clock edge at 5 ns, 31.25 ns period; the window runs from 630 ns to 6.91125 us)
save v(clk) v(inp_source) v(inn_source) v(avdd) i(vavdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
option reltol=1e-3
* A 5 ns step limit leaves the step between the clock edges to the truncation error control.
* Device bypass skips re-evaluating devices whose terminals have not moved; at ss_cold it gave the same
* mean code over the 200 cycles as a run without it, with the loop delay within 16 ps.
option bypass=1
tran 1n 6.91125u 0 5n
let vin = v(inp_source) - v(inn_source)
let supply_power = -v(avdd)*i(vavdd)
meas tran power_avg avg supply_power from=630n to=6.91125u
let avdd_power_mw = power_avg*1e3
print avdd_power_mw
wrdata dc_code.dat v(clk) vin v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
.endc
.end
