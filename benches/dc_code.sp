dc_code: whole modulator, mean output code at a DC input
.param vin_dc=0.4 cm_in=0.70 vref_dc=0.400 trim_code=3 dwa_delay=3n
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

* TRIM REPLICA
* integrator1 with its own bias, its integrator2 and summer loads, and three DAC units on each side.
* Units with both switches on would short the virtual grounds together, so the replica carries 3 units
* a side where the running loop averages 3.5, and its VG1 sits about 60 mV higher.
* The 10 Mohm bench resistors only give the replica a DC point; their pole is near 10 kHz.
vavdd_rep avdd_rep 0 {vdd}
vrep_p rep_source_p 0 dc {cm_in} ac 0.5
vrep_n rep_source_n 0 dc {cm_in} ac 0.5 180
rrep_p rep_source_p rep_inp 25
rrep_n rep_source_n rep_inn 25
xrep_bias avdd_rep 0 vref rep_vbn rep_vbnc rep_vbp rep_vbpc rep_vcmo rep_ib1 rep_ib2 bias
xrep_int1 rep_inp rep_inn rep_vgp rep_vgn rep_x1p rep_x1n trim0 trim1 trim2 rep_vcmo rep_ib1 rep_vbp rep_vbpc
+ avdd_rep 0 integrator1
xrep_int2 rep_x1p rep_x1n rep_x2p rep_x2n trim0 trim1 trim2 rep_vcmo rep_ib2 avdd_rep 0 integrator2
xrep_sum rep_inp rep_inn rep_x1p rep_x1n rep_x2p rep_x2n rep_sump rep_sumn rep_vbn rep_vbnc 0 summer
xrep_dac0 rep_vgp rep_vgn dvdd 0 rep_vbn rep_vbnc 0 dac_cell
xrep_dac1 rep_vgp rep_vgn dvdd 0 rep_vbn rep_vbnc 0 dac_cell
xrep_dac2 rep_vgp rep_vgn dvdd 0 rep_vbn rep_vbnc 0 dac_cell
xrep_dac3 rep_vgp rep_vgn 0 dvdd rep_vbn rep_vbnc 0 dac_cell
xrep_dac4 rep_vgp rep_vgn 0 dvdd rep_vbn rep_vbnc 0 dac_cell
xrep_dac5 rep_vgp rep_vgn 0 dvdd rep_vbn rep_vbnc 0 dac_cell
rrep_fbp rep_x1n rep_vgp 10meg
rrep_fbn rep_x1p rep_vgn 10meg

* SETTLED START
.ic v(xdut.x1p)=0.55 v(xdut.x1n)=0.55 v(xdut.x2p)=0.55 v(xdut.x2n)=0.55

.control
* XSPICE would cut trtol to 1 for the whole circuit; the analog parts keep the usual 7
set xtrtol=7
option klu
set wr_singlescale
set wr_vecnames
option numdgt=9

* trim: the code whose replica unity-gain frequency lands nearest fs/2pi
let target = 32e6/(2*pi)
ac dec 40 1meg 40meg
let gain = db(v(rep_x1p) - v(rep_x1n))
meas ac ugf_code3 when gain=0
let best = 0
let best_error = 1e9
let code = 0
while code < 8
  let guess = abs(ugf_code3/(0.7 + 0.1*code)/target - 1)
  if guess < best_error
    let best_error = guess
    let best = code
  end
  let code = code + 1
end
* vectors live in the current plot, so the code is carried across the reset as a variable
set trim_best = $&best
alterparam trim_code = $trim_best
reset
ac dec 40 1meg 40meg
let gain = db(v(rep_x1p) - v(rep_x1n))
meas ac ugf_trimmed when gain=0
let trim_code = $trim_best
let ugf_error_pct = (ugf_trimmed/target - 1)*100
print trim_code ugf_error_pct

* loop transient from the settled start: 20 cycles to settle, then the 200-cycle window
* (first clock edge at 5 ns, 31.25 ns period; the window runs from 630 ns to 6.91125 us)
save v(clk) v(inp_source) v(inn_source) v(avdd) i(vavdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
option reltol=1e-3
tran 1n 6.91125u
let vin = v(inp_source) - v(inn_source)
let supply_power = -v(avdd)*i(vavdd)
meas tran power_avg avg supply_power from=630n to=6.91125u
let avdd_power_mw = power_avg*1e3
print avdd_power_mw
wrdata dc_code.dat v(clk) vin v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
