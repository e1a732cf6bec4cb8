dc_code loop: whole modulator, mean output code at a DC input
.include ../spice/ctdsm.spice
.include clock_32mhz.inc

* no tone on the DC input
.param vin_amp=0 vin_hz=46875
.include loop_dut.inc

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
