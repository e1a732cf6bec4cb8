comparator_offset: input-referred offset of each comparator against the real ladder, one mismatch sample a run
.param cm_in=0.70 vref_dc=0.400 period=31.25n tedge=5n
.param centre=0.52

* SUPPLIES, REFERENCE, BIAS
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvref vref 0 {vref_dc}
xbias avdd 0 vref vbn vbnc vbp vbpc vcmo ib1 ib2 bias

* LADDER
* The input pins sit at the input CM, which the ladder's CM replica reads.
vinp inp 0 {cm_in}
vinn inn 0 {cm_in}
xladder inp inn vcmo vbp vbpc vbn vbnc tap0 tap1 tap2 tap3 tap4 tap5 tap6 avdd 0 ladder

* CLOCK
vclk clk_source 0 pulse(0 {dvdd} {tedge-0.1n} 0.2n 0.2n {period/2-0.2n} {period})
rclk clk_source clk 50
xclk clk ck ckb dvdd 0 clkbuf
* retime clock inputs on ck, estimate
cretime ck 0 80f

* COMPARATORS
* Each summing-node input is a DC pair about the ladder centre. The bisection sets it to the
* comparator's own taps' difference at the operating point plus the trial offset.
vsp0 sp0 0 {centre}
vsn0 sn0 0 {centre}
vsp1 sp1 0 {centre}
vsn1 sn1 0 {centre}
vsp2 sp2 0 {centre}
vsn2 sn2 0 {centre}
vsp3 sp3 0 {centre}
vsn3 sn3 0 {centre}
vsp4 sp4 0 {centre}
vsn4 sn4 0 {centre}
vsp5 sp5 0 {centre}
vsn5 sn5 0 {centre}
vsp6 sp6 0 {centre}
vsn6 sn6 0 {centre}
xcomp0 sp0 sn0 tap0 tap6 ckb d0 d0b vbn vbnc avdd 0 comparator
xcomp1 sp1 sn1 tap1 tap5 ckb d1 d1b vbn vbnc avdd 0 comparator
xcomp2 sp2 sn2 tap2 tap4 ckb d2 d2b vbn vbnc avdd 0 comparator
xcomp3 sp3 sn3 tap3 tap3 ckb d3 d3b vbn vbnc avdd 0 comparator
xcomp4 sp4 sn4 tap4 tap2 ckb d4 d4b vbn vbnc avdd 0 comparator
xcomp5 sp5 sn5 tap5 tap1 ckb d5 d5b vbn vbnc avdd 0 comparator
xcomp6 sp6 sn6 tap6 tap0 ckb d6 d6b vbn vbnc avdd 0 comparator

.control
set num_threads=1
* Newton iteration alone does not converge on the bias, so the operating point starts with gmin stepping.
option noinit noopiter klu

* THRESHOLDS AT THE OPERATING POINT
op
setplot const
let centre = op1.v(tap3)
let threshold = 0*vector(7)
let k = 0
while k < 7
  let other = 6 - k
  let threshold[k] = op1.v(tap$&k) - op1.v(tap$&other)
  let threshold_mv = 1000*threshold[k]
  echo "threshold_mv_$&k = $&threshold_mv"
  let k = k + 1
end

* BISECTION
* Each trial runs two decisions at the trial inputs and reads the second. Eleven halvings of
* +-50 mV leave each offset within 0.05 mV. The inputs are set with alter, so the deck is parsed once.
* The search state lives in the constants plot, which every later plot can read. The step stays at
* 0.1 ns because a 0.5 ns step moves the offsets by up to 0.15 mV.
save v(avdd) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
let low = 0*vector(7) - 0.05
let high = 0*vector(7) + 0.05
let trial = 0
while trial < 11
  let k = 0
  while k < 7
    let middle = (low[k] + high[k])/2
    let positive = centre + (threshold[k] + middle)/2
    let negative = centre - (threshold[k] + middle)/2
    alter vsp$&k dc = positive
    alter vsn$&k dc = negative
    let k = k + 1
  end
  tran 0.1n 47n
  let last = length(time) - 1
  let half = v(avdd)[last]/2
  let k = 0
  while k < 7
    let middle = (low[k] + high[k])/2
    let decision = v(d$&k)[last]
    if decision > half
      let high[k] = middle
    else
      let low[k] = middle
    end
    let k = k + 1
  end
  let trial = trial + 1
end
setplot const
let offset = (low + high)/2

* CHECK
* 0.3 mV either side of each offset must give both decisions. A comparator that does not, or whose
* offset reached the end of the range, has no measurement, so none is printed for it.
let valid = 0*vector(7) + 1
foreach side 1 -1
  let k = 0
  while k < 7
    let trial_input = offset[k] + $side*0.3e-3
    let positive = centre + (threshold[k] + trial_input)/2
    let negative = centre - (threshold[k] + trial_input)/2
    alter vsp$&k dc = positive
    alter vsn$&k dc = negative
    let k = k + 1
  end
  tran 0.1n 47n
  let last = length(time) - 1
  let half = v(avdd)[last]/2
  let k = 0
  while k < 7
    let decision = v(d$&k)[last]
    if $side*(decision - half) < 0
      let valid[k] = 0
    end
    if abs(offset[k]) > 0.0499
      let valid[k] = 0
    end
    let k = k + 1
  end
end

* OFFSETS
* offset_mv, the sampled figure, is that of comparator 3 in the middle of the ladder.
let k = 0
while k < 7
  let value = 1000*offset[k]
  if valid[k] > 0
    echo "offset_mv_$&k = $&value"
  else
    echo "comparator_offset: comparator $&k has no valid offset"
  end
  let k = k + 1
end
if valid[3] > 0
  let value = 1000*offset[3]
  echo "offset_mv = $&value"
end
.endc
.end
