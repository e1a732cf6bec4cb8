loop_delay: direct and main DAC paths at the comparator latch inputs, loop opened at the comparators
.param cm_in=0.70 vref_dc=0.400 trim_code=3
.param period=31.25n tfall0=2n tdecide={tfall0 + 1.5*period} tcode={tdecide + 1n}
.include ../spice/integrator1_dac.spice
.include ../spice/integrator2.spice
.include ../spice/quantizer.spice
.include ../spice/dac_direct.spice

* SUPPLIES AND REFERENCE
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvref vref 0 {vref_dc}

* INPUT THROUGH 25 OHM
* The input carries the output of code 4, so the main DAC at code 4 leaves integrator1 no net current
* and the summing node sits half an LSB above the threshold of comparator 3.
vinp inp_source 0 {cm_in + 0.4/7}
vinn inn_source 0 {cm_in - 0.4/7}
rinp inp_source inp 25
rinn inn_source inn 25

* CLOCK THROUGH 50 OHM
* The clock starts high so that the retime masters follow their codes at the operating point. It stops
* low after the falling edge that takes the step, so no latch kick-back lands on the step responses.
vclk clk_source 0 pwl(0 {dvdd}
+ {tfall0-0.1n} {dvdd} {tfall0+0.1n} 0 {tfall0+0.5*period-0.1n} 0 {tfall0+0.5*period+0.1n} {dvdd}
+ {tfall0+period-0.1n} {dvdd} {tfall0+period+0.1n} 0 {tdecide-0.1n} 0 {tdecide+0.1n} {dvdd}
+ {tdecide+0.5*period-0.1n} {dvdd} {tdecide+0.5*period+0.1n} 0)
rclk clk_source clk 50

* TRIM
vtrim0 trim0 0 {dvdd*(trim_code - 2*floor(trim_code/2))}
vtrim1 trim1 0 {dvdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
vtrim2 trim2 0 {dvdd*floor(trim_code/4)}

* CODES FROM THE BENCH
* Both DACs hold code 4. A step raises t4 or u4 1 ns after the deciding rising edge, where a
* comparator would decide, and the retimes take it on the next falling edge. Each step run raises the
* last PWL level of its code to dvdd.
vt0 t0 0 {dvdd}
vt1 t1 0 {dvdd}
vt2 t2 0 {dvdd}
vt3 t3 0 {dvdd}
vt4 t4 0 pwl(0 0 {tcode} 0 {tcode + 0.1n} 0)
vt5 t5 0 0
vt6 t6 0 0
vu0 u0 0 {dvdd}
vu1 u1 0 {dvdd}
vu2 u2 0 {dvdd}
vu3 u3 0 {dvdd}
vu4 u4 0 pwl(0 0 {tcode} 0 {tcode + 0.1n} 0)
vu5 u5 0 0
vu6 u6 0 0

* MODULATOR, LOOP OPENED AT THE COMPARATORS
xbias avdd 0 vref vbn vbnc vbp vbpc vcmo ib1 ib2 bias
xint1 inp inn x1p x1n x1p x1n vg1p vg1n trim0 trim1 trim2 u0 u1 u2 u3 u4 u5 u6 ck
+ vcmo ib1 vbp vbpc vbn vbnc avdd 0 dvdd 0 integrator1_dac
xint2 x1p x1n x2p x2n trim0 trim1 trim2 vcmo ib2 avdd 0 integrator2
xsum inp inn x1p x1n x2p x2n sump sumn vbn vbnc 0 summer
xclk clk ck ckb dvdd 0 clkbuf
xquant sump sumn ckb inp inn vcmo vbp vbpc vbn vbnc avdd 0 d0 d1 d2 d3 d4 d5 d6 quantizer
xdirect sump sumn t0 t1 t2 t3 t4 t5 t6 ck dout0 dout1 dout2 dout3 dout4 dout5 dout6
+ vbn vbnc dvdd 0 0 dac_direct

* LOADS
* wire-load estimate of the summing-node route
cwp sump 0 50f
cwn sumn 0 50f
* comparator outputs would drive a retime and the DWA input
cd0 d0 0 5f
cd1 d1 0 5f
cd2 d2 0 5f
cd3 d3 0 5f
cd4 d4 0 5f
cd5 d5 0 5f
cd6 d6 0 5f
cout0 dout0 0 20f
cout1 dout1 0 20f
cout2 dout2 0 20f
cout3 dout3 0 20f
cout4 dout4 0 20f
cout5 dout5 0 20f
cout6 dout6 0 20f

* TRIM REPLICA
* integrator1 with its own bias, its integrator2 and summer loads, and three DAC units on each side.
* The 10 Mohm bench resistors only give the replica a DC point; their pole is near 10 kHz.
vavdd_rep avdd_rep 0 {vdd}
vrep_p rep_source_p 0 dc {cm_in} ac 0.5
vrep_n rep_source_n 0 dc {cm_in} ac 0.5 180
rrep_p rep_source_p rep_inp 25
rrep_n rep_source_n rep_inn 25
xrep_bias avdd_rep 0 vref rep_vbn rep_vbnc rep_vbp rep_vbpc rep_vcmo rep_ib1 rep_ib2 bias
xrep_amp rep_vgp rep_vgn rep_x1p rep_x1n rep_vcmo rep_ib1 avdd_rep 0 opamp1
xrep_net rep_inp rep_inn rep_vgp rep_vgn rep_x1p rep_x1n trim0 trim1 trim2 rep_vbp rep_vbpc avdd_rep 0
+ integrator1_network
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
* Integrators at vcmo, and every retime slave holding code 4 until the first falling edge
.ic v(x1p)=0.55 v(x1n)=0.55 v(x2p)=0.55 v(x2n)=0.55
.ic v(xint1.d0)={dvdd} v(xint1.d1)={dvdd} v(xint1.d2)={dvdd} v(xint1.d3)={dvdd}
+ v(xint1.d4)=0 v(xint1.d5)=0 v(xint1.d6)=0
+ v(xint1.db0)=0 v(xint1.db1)=0 v(xint1.db2)=0 v(xint1.db3)=0
+ v(xint1.db4)={dvdd} v(xint1.db5)={dvdd} v(xint1.db6)={dvdd}
.ic v(dout0)={dvdd} v(dout1)={dvdd} v(dout2)={dvdd} v(dout3)={dvdd}
+ v(dout4)=0 v(dout5)=0 v(dout6)=0
+ v(xdirect.qb0)=0 v(xdirect.qb1)=0 v(xdirect.qb2)=0 v(xdirect.qb3)=0
+ v(xdirect.qb4)={dvdd} v(xdirect.qb5)={dvdd} v(xdirect.qb6)={dvdd}

.control
set num_threads=1
option noinit klu
set wr_singlescale
set wr_vecnames
option numdgt=9

* TRIM
* the code whose replica unity-gain frequency lands nearest fs/2pi
let target = 32e6/(2*pi)
ac dec 40 1meg 40meg
let gain = db(v(rep_x1p) - v(rep_x1n))
let ugf_code3 = -1
meas ac ugf_code3 when gain=0
if ugf_code3 < 0
  echo "loop_delay: the trim replica never reaches unity gain"
  quit 1
end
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
set trim_best = $&best
echo "trim_code = $trim_best"

* The code reaches the trim sources through alter, because a reset would parse the kit's models again
* and lose the solver choice.
let level = @vdvdd[dc]
alter vtrim0 dc = level*(best - 2*floor(best/2))
alter vtrim1 dc = level*(floor(best/2) - 2*floor(best/4))
alter vtrim2 dc = level*floor(best/4)

* THREE TRANSIENTS
* The run without a step is subtracted from each step run in the post script.
* tstop is tdecide + 2 periods.
save v(clk) v(t4) v(u4) v(xquant.xcomp3.ox) v(xquant.xcomp3.oy)
tran 0.1n 111.375n 0 0.5n
let latch = v(xquant.xcomp3.ox) - v(xquant.xcomp3.oy)
wrdata loop_delay_none.dat v(clk) v(t4) v(u4) latch

let code_step = @vt4[pwl]
let code_step[5] = @vdvdd[dc]
alter @vt4[pwl] = code_step
tran 0.1n 111.375n 0 0.5n
let latch = v(xquant.xcomp3.ox) - v(xquant.xcomp3.oy)
wrdata loop_delay_direct.dat v(clk) v(t4) v(u4) latch

let code_step = @vt4[pwl]
let code_step[5] = 0
alter @vt4[pwl] = code_step
let code_step = @vu4[pwl]
let code_step[5] = @vdvdd[dc]
alter @vu4[pwl] = code_step
tran 0.1n 111.375n 0 0.5n
let latch = v(xquant.xcomp3.ox) - v(xquant.xcomp3.oy)
wrdata loop_delay_main.dat v(clk) v(t4) v(u4) latch
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
