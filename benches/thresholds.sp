quantizer trip points against the ideal thresholds

.include spice/quantizer.spice
.param vcm=0.70
.param period=31.25n tedge=5n vcms={vcm-0.18}

* SUPPLIES
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vdd}

* BIAS
* I_ref = vref / R_ref is copied into every reference with F sources, so I_u tracks the resistor corner.
Vref vref 0 0.4
Vsense vref rref 0
XRREF1 rref 0 0 sky130_fd_pr__res_high_po W=1 L=60.4 mult=1 m=1
XRREF2 rref 0 0 sky130_fd_pr__res_high_po W=1 L=60.4 mult=1 m=1
Fbn 0 vbn Vsense 0.142857
XMBC vbn vbnc nref 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5
XMBU nref vbn 0 0 sky130_fd_pr__nfet_01v8 W=20 L=10
Fbnc 0 vbnc Vsense 0.142857
XMBNC vbnc vbnc vdrain 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5
Vdrain vdrain 0 0.2
Fbp vbp 0 Vsense 0.142857
XMPU pref vbp avdd avdd sky130_fd_pr__pfet_01v8 W=8 L=4
XMPC vbp vbpc pref avdd sky130_fd_pr__pfet_01v8 W=8 L=0.5
Fbpc vbpc 0 Vsense 0.142857
XMPPC vbpc vbpc vsrc avdd sky130_fd_pr__pfet_01v8 W=8 L=0.5
Vsrc vsrc 0 {vdd-0.2}
Vcmo vcmo 0 0.55

* INPUTS
* The node difference ramps 18 mV across each ideal threshold over 12 periods and jumps between them.
Vip ip 0 pwl(
+ 0.000n {vcm-0.281717} 114.375n {vcm-0.281717} 116.375n {vcm-0.257647} 489.375n {vcm-0.237017}
+ 491.375n {vcm-0.175204} 864.375n {vcm-0.154573} 866.375n {vcm-0.092759} 1239.375n {vcm-0.072129}
+ 1241.375n {vcm-0.010316} 1614.375n {vcm+0.010316} 1616.375n {vcm+0.072129} 1989.375n {vcm+0.092759}
+ 1991.375n {vcm+0.154573} 2364.375n {vcm+0.175204} 2366.375n {vcm+0.237017} 2739.375n {vcm+0.257647}
+ 2801.875n {vcm+0.281717})
Vin in 0 pwl(
+ 0.000n {vcm+0.281717} 114.375n {vcm+0.281717} 116.375n {vcm+0.257647} 489.375n {vcm+0.237017}
+ 491.375n {vcm+0.175204} 864.375n {vcm+0.154573} 866.375n {vcm+0.092759} 1239.375n {vcm+0.072129}
+ 1241.375n {vcm+0.010316} 1614.375n {vcm-0.010316} 1616.375n {vcm-0.072129} 1989.375n {vcm-0.092759}
+ 1991.375n {vcm-0.154573} 2364.375n {vcm-0.175204} 2366.375n {vcm-0.237017} 2739.375n {vcm-0.257647}
+ 2801.875n {vcm-0.281717})
Rsp ip inp 25
Rsn in inn 25
Vx1p x1p 0 0.55
Vx1n x1n 0 0.55
Vx2p x2p 0 0.55
Vx2n x2n 0 0.55

* DIRECT DAC AT MID CODE, 3.5 units of 1.5309 I_u per side
Fdp sump 0 Vsense 0.76547
Fdn sumn 0 Vsense 0.76547

* CLOCK
Vclk clkin 0 pulse(0 {vdd} {tedge-0.1n} 0.2n 0.2n {period/2-0.2n} {period})
Rclk clkin clk 50
* retime clock inputs on ck, estimate
Cretime ck 0 80f

* DUT
Xbuf clk ck ckb dvdd 0 clkbuf
Xsum inp inn x1p x1n x2p x2n sump sumn vbn vbnc 0 summer
Xq sump sumn ckb inp inn vcmo vbp vbpc vbn vbnc avdd 0 d0 d1 d2 d3 d4 d5 d6 quantizer
* wire-load estimate of the summing-node route
Cwp sump 0 50f
Cwn sumn 0 50f

* SPARE COMPARATOR
* +-1 mV about its own threshold, alternating every period, on its own supply for the current
Vcdd cdd 0 {vdd}
Vsp sps 0 pulse({vcms+0.5m} {vcms-0.5m} {tedge+period/2} 1n 1n {period-1n} {2*period})
Vsn sns 0 pulse({vcms-0.5m} {vcms+0.5m} {tedge+period/2} 1n 1n {period-1n} {2*period})
Vsr srf 0 {vcms}
Xspare sps sns srf srf ckb qs qsb vbn vbnc cdd 0 comparator

Ediff dif 0 sump sumn 1
Ein vin 0 inp inn 1
Ecm cmdiff 0 value={v(xq.tap3) - (v(sump) + v(sumn)) / 2}

.save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(dif) v(vin) v(cmdiff) v(clk) v(qs) v(avdd) i(vcdd)
.option klu

.control
let max_error_lsb = 0
let cm_diff_mv = 0
let decision_ns = 0
let comparator_ua = 0
let missing = 0
foreach cm 0.65 0.70 0.75
  alterparam vcm = $cm
  reset
  tran 50p 2.81u 0 1n
  let per = 31.25e-9
  let half = v(avdd)[1] / 2
  let edge0 = 5e-9

  * attenuation from settled points in the first and last windows
  let ta = edge0 + 5 * per - 0.5e-9
  let tb = edge0 + 80 * per - 0.5e-9
  meas tran da find v(dif) at=$&ta
  meas tran db find v(dif) at=$&tb
  meas tran va find v(vin) at=$&ta
  meas tran vb find v(vin) at=$&tb
  let attenuation = (db - da) / (vb - va) / 1.38193
  let lsb = 2 / 7 * attenuation * 0.8

  * trip of each comparator, midway between the last low and the first high sample
  * The error is in LSB = 2/7 * A * 0.8 V, where A is the measured node gain over b = 1.38193.
  let k = 0
  while k < 7
    let tk = -1
    meas tran tk when v(d$&k)=$&half rise=1 td=10n
    if tk < 0
      echo "cm $cm d$&k never trips"
      let missing = 1
    else
      let te = edge0 + floor((tk - edge0) / per) * per - 0.5e-9
      let tp = te - per
      meas tran hi find v(dif) at=$&te
      meas tran lo find v(dif) at=$&tp
      let trip = (hi + lo) / 2
      let ideal = attenuation * 0.8 * (2 * k - 6) / 7
      let err = abs(trip - ideal) / lsb
      echo "cm $cm d$&k trip $&trip ideal $&ideal error_lsb $&err"
      if err > max_error_lsb
        let max_error_lsb = err
      end
    end
    let k = k + 1
  end

  meas tran cmavg avg v(cmdiff) from=10n to=2.8u
  if abs(cmavg) * 1000 > cm_diff_mv
    let cm_diff_mv = abs(cmavg) * 1000
  end

  * spare comparator at 1 mV
  let tr = -1
  let tf = -1
  meas tran tr trig v(clk) val=$&half rise=5 targ v(qs) val=$&half rise=1 td=128n
  meas tran tf trig v(clk) val=$&half rise=6 targ v(qs) val=$&half fall=1 td=159n
  if tr < 0 or tf < 0
    let missing = 1
  else
    if tr > tf
      let tf = tr
    end
    if 1e9 * tf > decision_ns
      let decision_ns = 1e9 * tf
    end
  end
  meas tran icomp avg i(vcdd) from=130n to=1130n
  if -1e6 * icomp > comparator_ua
    let comparator_ua = -1e6 * icomp
  end
end
if missing > 0
  let max_error_lsb = 99
end
print max_error_lsb cm_diff_mv decision_ns comparator_ua
.endc
.end
