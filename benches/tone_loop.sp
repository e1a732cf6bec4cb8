tone loop: whole modulator with a -6 dBFS tone, one record of codes and loop-filter nodes
.include ../spice/ctdsm.spice
.include tone_clock.inc
.include loop_dut.inc

.control
set num_threads=1
* XSPICE would cut trtol to 1 for the whole circuit; the analog parts keep the usual 7
set xtrtol=7
option klu
set wr_singlescale
set wr_vecnames
option numdgt=9

* 64 periods to settle, then the 2048-period record (first clock edge at 5 ns, 31.25 ns period)
save v(clk) v(inp_source) v(inn_source) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.sump) v(xdut.sumn) v(xdut.vg1p) v(xdut.vg1n)
* reltol 1e-4 without device bypass: with dc_code's settings (reltol 1e-3 and bypass) a tone record at
* ff_hot read 6 dB low; make tone-settings sets those and reltol 1e-5 in their place (doc/runs/tone_settings.log).
option reltol=1e-4
option bypass=0
tran 1n 66.015u 0 5n
let vin = v(inp_source) - v(inn_source)
let x1 = v(xdut.x1p) - v(xdut.x1n)
let x2 = v(xdut.x2p) - v(xdut.x2n)
let y = v(xdut.sump) - v(xdut.sumn)
let vg1 = v(xdut.vg1p) - v(xdut.vg1n)
let vg1_cm = (v(xdut.vg1p) + v(xdut.vg1n))/2
wrdata tone.dat v(clk) vin v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) x1 x2 y vg1 vg1_cm
.endc
.end
