DWA in d_cosim with the main DAC retimes, short clock-to-output

.include spice/dwa.spice

* SUPPLIES AND BIAS
vdvdd dvdd 0 {vdd}
vavdd avdd 0 {vdd}
vref vref 0 0.4
vib1 ib1 0 0.9
vib2 ib2 0 0.9
xbias avdd 0 vref vbn vbnc vbp vbpc vcmo ib1 ib2 bias

* CLOCK AND CODES
* The clock falls at 15.675 ns plus whole periods (50 % points), the codes change 2 ns after it rises.
vck ck 0 pulse(0 {vdd} 0 0.1n 0.1n 15.525n 31.25n)
vrst rst_n 0 pwl(0.000n 0 45.000n 0 45.100n {vdd} 317.500n {vdd} 317.600n 0 348.750n 0 348.850n {vdd})
vt0 t0 0 pwl(0.000n {vdd} 95.750n {vdd} 95.850n 0 127.000n 0 127.100n {vdd} 502.000n {vdd} 502.100n 0 533.250n 0 533.350n {vdd})
vt1 t1 0 pwl(0.000n {vdd} 95.750n {vdd} 95.850n 0 127.000n 0 127.100n {vdd} 158.250n {vdd} 158.350n 0 189.500n 0 189.600n {vdd} 408.250n {vdd} 408.350n 0 439.500n 0 439.600n {vdd} 502.000n {vdd} 502.100n 0 533.250n 0 533.350n {vdd})
vt2 t2 0 pwl(0.000n {vdd} 95.750n {vdd} 95.850n 0 127.000n 0 127.100n {vdd} 158.250n {vdd} 158.350n 0 189.500n 0 189.600n {vdd} 220.750n {vdd} 220.850n 0 252.000n 0 252.100n {vdd} 408.250n {vdd} 408.350n 0 470.750n 0 470.850n {vdd} 502.000n {vdd} 502.100n 0 533.250n 0 533.350n {vdd})
vt3 t3 0 pwl(0.000n 0 64.500n 0 64.600n {vdd} 95.750n {vdd} 95.850n 0 127.000n 0 127.100n {vdd} 158.250n {vdd} 158.350n 0 189.500n 0 189.600n {vdd} 220.750n {vdd} 220.850n 0 252.000n 0 252.100n {vdd} 314.500n {vdd} 314.600n 0 345.750n 0 345.850n {vdd} 408.250n {vdd} 408.350n 0 470.750n 0 470.850n {vdd} 502.000n {vdd} 502.100n 0 564.500n 0 564.600n {vdd})
vt4 t4 0 pwl(0.000n 0 64.500n 0 64.600n {vdd} 95.750n {vdd} 95.850n 0 127.000n 0 127.100n {vdd} 158.250n {vdd} 158.350n 0 189.500n 0 189.600n {vdd} 220.750n {vdd} 220.850n 0 345.750n 0 345.850n {vdd} 408.250n {vdd} 408.350n 0 470.750n 0 470.850n {vdd} 502.000n {vdd} 502.100n 0 564.500n 0 564.600n {vdd})
vt5 t5 0 pwl(0.000n 0 127.000n 0 127.100n {vdd} 158.250n {vdd} 158.350n 0 189.500n 0 189.600n {vdd} 220.750n {vdd} 220.850n 0 345.750n 0 345.850n {vdd} 377.000n {vdd} 377.100n 0 470.750n 0 470.850n {vdd} 502.000n {vdd} 502.100n 0 595.750n 0 595.850n {vdd})
vt6 t6 0 pwl(0.000n 0 127.000n 0 127.100n {vdd} 158.250n {vdd} 158.350n 0 470.750n 0 470.850n {vdd} 502.000n {vdd} 502.100n 0)

* DUT
* A 0.3 ns clock-to-output delay puts the pointer update right behind the retimes' capture.
xdwa t0 t1 t2 t3 t4 t5 t6 ck rst_n u0 u1 u2 u3 u4 u5 u6 dvdd 0 dwa clk_to_out=0.3n
voutp outp 0 0.55
voutn outn 0 0.55
* The core's CM source is off and its input resistors carry no current, so i(voutp) is the DAC alone.
vcore_in core_in 0 0.55
vcore_out core_out 0 0.55
xcore core_in core_in aop aon core_out core_out outp outn dvdd dvdd 0 u0 u1 u2 u3 u4 u5 u6 ck
+ vcmo ib1 avdd avdd vbn vbnc avdd 0 dvdd 0 integrator1_dac

* RETIME TIMING
* This retime sees a new bit at every edge, and its cell's outputs are held at VG1.
vdt dt 0 pulse(0 {vdd} 5n 0.1n 0.1n 31.150n 62.5n)
xtime dt ck qt qbt dvdd 0 retime
vtp tp 0 0.55
vtn tn 0 0.55
xtimecell tp tn qt qbt vbn vbnc 0 dac_cell

* RETIME HOLD
* Data leaves its captured level this far after the clock's falling 50 % point.
vhr0 hr0 0 pwl(0 0 46.775n 0 46.875n {vdd})
vhf0 hf0 0 pwl(0 {vdd} 46.775n {vdd} 46.875n 0)
xhr0 hr0 ck qhr0 qbhr0 dvdd 0 retime
xhf0 hf0 ck qhf0 qbhf0 dvdd 0 retime
vhr1 hr1 0 pwl(0 0 46.795n 0 46.895n {vdd})
vhf1 hf1 0 pwl(0 {vdd} 46.795n {vdd} 46.895n 0)
xhr1 hr1 ck qhr1 qbhr1 dvdd 0 retime
xhf1 hf1 ck qhf1 qbhf1 dvdd 0 retime
vhr2 hr2 0 pwl(0 0 46.815n 0 46.915n {vdd})
vhf2 hf2 0 pwl(0 {vdd} 46.815n {vdd} 46.915n 0)
xhr2 hr2 ck qhr2 qbhr2 dvdd 0 retime
xhf2 hf2 ck qhf2 qbhf2 dvdd 0 retime
vhr3 hr3 0 pwl(0 0 46.835n 0 46.935n {vdd})
vhf3 hf3 0 pwl(0 {vdd} 46.835n {vdd} 46.935n 0)
xhr3 hr3 ck qhr3 qbhr3 dvdd 0 retime
xhf3 hf3 ck qhf3 qbhf3 dvdd 0 retime
vhr4 hr4 0 pwl(0 0 46.855n 0 46.955n {vdd})
vhf4 hf4 0 pwl(0 {vdd} 46.855n {vdd} 46.955n 0)
xhr4 hr4 ck qhr4 qbhr4 dvdd 0 retime
xhf4 hf4 ck qhf4 qbhf4 dvdd 0 retime
vhr5 hr5 0 pwl(0 0 46.875n 0 46.975n {vdd})
vhf5 hf5 0 pwl(0 {vdd} 46.875n {vdd} 46.975n 0)
xhr5 hr5 ck qhr5 qbhr5 dvdd 0 retime
xhf5 hf5 ck qhf5 qbhf5 dvdd 0 retime
vhr6 hr6 0 pwl(0 0 46.925n 0 47.025n {vdd})
vhf6 hf6 0 pwl(0 {vdd} 46.925n {vdd} 47.025n 0)
xhr6 hr6 ck qhr6 qbhr6 dvdd 0 retime
xhf6 hf6 ck qhf6 qbhf6 dvdd 0 retime
vhr7 hr7 0 pwl(0 0 46.975n 0 47.075n {vdd})
vhf7 hf7 0 pwl(0 {vdd} 46.975n {vdd} 47.075n 0)
xhr7 hr7 ck qhr7 qbhr7 dvdd 0 retime
xhf7 hf7 ck qhf7 qbhf7 dvdd 0 retime

* Gear integration keeps trapezoidal ringing out of the currents read through the output sources.
.option method=gear
.tran 0.1n 627.00n 0 0.25n
.save v(ck) v(rst_n) v(dvdd) i(voutp) i(vtp) v(qt) v(qbt) v(u0) v(u1) v(u2) v(u3) v(u4) v(u5) v(u6) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(xcore.d0) v(xcore.d1) v(xcore.d2) v(xcore.d3) v(xcore.d4) v(xcore.d5) v(xcore.d6) v(qhr0) v(qhr1) v(qhr2) v(qhr3) v(qhr4) v(qhr5) v(qhr6) v(qhr7) v(qhf0) v(qhf1) v(qhf2) v(qhf3) v(qhf4) v(qhf5) v(qhf6) v(qhf7)

.control
option klu
* trtol stays at the XSPICE value of 1, because at 7 the settling time at ss_hot moved by 50 ps.
run

* CODES AS NUMBERS
let half = v(dvdd) / 2
let ucode = 1*(v(u0) gt half) + 2*(v(u1) gt half) + 4*(v(u2) gt half) + 8*(v(u3) gt half) + 16*(v(u4) gt half) + 32*(v(u5) gt half) + 64*(v(u6) gt half)
let tcount = (v(t0) gt half) + (v(t1) gt half) + (v(t2) gt half) + (v(t3) gt half) + (v(t4) gt half) + (v(t5) gt half) + (v(t6) gt half)
let rcode = 1*(v(xcore.d0) gt half) + 2*(v(xcore.d1) gt half) + 4*(v(xcore.d2) gt half) + 8*(v(xcore.d3) gt half) + 16*(v(xcore.d4) gt half) + 32*(v(xcore.d5) gt half) + 64*(v(xcore.d6) gt half)
let rst = v(rst_n) gt half
let threshold = half[0]
set threshold = $&threshold

* CYCLE CHECKS
* The pointer follows the RTL: cleared while rst_n is low, else advanced by the count at each falling edge.
* Currents are judged against the unit measured at this corner.
meas tran i_unit find i(vtp) at=88.125n
let pointer = 0
let dwa_failures = 0
let retime_failures = 0
let current_failures = 0
let checked_cycles = 0
let k = 0
while k < 19
  let tfall = 15.675n + k*31.25n
  let tbefore = tfall - 1n
  let tafter = tfall + 3n
  set tb = $&tbefore
  set ta = $&tafter
  meas tran n_now find tcount at=$tb
  meas tran u_now find ucode at=$tb
  meas tran r_now find rcode at=$ta
  meas tran i_now find i(voutp) at=$ta
  meas tran rst_now find rst at=$tb
  if rst_now lt 0.5
    let pointer = 0
  end
  let expected = 0
  let j = 0
  while j < n_now
    let position = pointer + j
    if position ge 7
      let position = position - 7
    end
    let expected = expected + 2^position
    let j = j + 1
  end
  if abs(u_now - expected) gt 0.5
    let dwa_failures = dwa_failures + 1
  end
  if abs(r_now - u_now) gt 0.5
    let retime_failures = retime_failures + 1
  end
  if abs(i_now - n_now*i_unit) gt 0.05*abs(i_unit)
    let current_failures = current_failures + 1
  end
  if rst_now lt 0.5
    let pointer = 0
  else
    let pointer = pointer + n_now
    if pointer ge 7
      let pointer = pointer - 7
    end
  end
  let checked_cycles = checked_cycles + 1
  let k = k + 1
end

* HOLD
* hold_ps is the earliest tested data change after the edge from which every later change leaves the captured bit alone.
let offsets = vector(8)
let offsets[0] = -100
let offsets[1] = -80
let offsets[2] = -60
let offsets[3] = -40
let offsets[4] = -20
let offsets[5] = 0
let offsets[6] = 50
let offsets[7] = 100
set tq = 49.925n
let hold_ps = 200
let i = 7
let good = 1
while i ge 0
  set name = qhr$&i
  meas tran q_rise find v($name) at=$tq
  set name = qhf$&i
  meas tran q_fall find v($name) at=$tq
  if (q_rise gt half[0]) or (q_fall lt half[0])
    let good = 0
  end
  if good gt 0.5
    let hold_ps = offsets[i]
  end
  let i = i - 1
end

* CLOCK TO SWITCH
* The switch moment is where q and qb cross, both switches conduct there.
let qdiff = v(qt) - v(qbt)
meas tran edge_rise when v(ck)=$threshold fall=2
meas tran cross_rise when qdiff=0 cross=1 td=46.375n
meas tran level_rise find v(qt) when qdiff=0 cross=1 td=46.375n
meas tran edge_fall when v(ck)=$threshold fall=3
meas tran cross_fall when qdiff=0 cross=1 td=77.625n
meas tran level_fall find v(qt) when qdiff=0 cross=1 td=77.625n
let clock_to_switch_ns = (cross_rise - edge_rise) * 1e9
if (cross_fall - edge_fall) * 1e9 gt clock_to_switch_ns
  let clock_to_switch_ns = (cross_fall - edge_fall) * 1e9
end
let crossing_fraction = level_rise / v(dvdd)[0]
if level_fall / v(dvdd)[0] lt crossing_fraction
  let crossing_fraction = level_fall / v(dvdd)[0]
end

* DAC SETTLING
* settle_ns is the last time the unit current is more than 1 % of I_u from its final value, worst of turn-off and turn-on.
meas tran i_final find i(vtp) at=56.875n
let i_error = abs(i(vtp) - i_final)
meas tran t_off when i_error=0.05714u cross=last from=46.375n to=54.875n
meas tran i_final find i(vtp) at=88.125n
let i_error = abs(i(vtp) - i_final)
meas tran t_on when i_error=0.05714u cross=last from=77.625n to=86.125n
let settle_ns = (t_off - edge_rise) * 1e9
if (t_on - edge_fall) * 1e9 gt settle_ns
  let settle_ns = (t_on - edge_fall) * 1e9
end

print dwa_failures retime_failures current_failures checked_cycles hold_ps clock_to_switch_ns crossing_fraction settle_ns
.endc
.end
