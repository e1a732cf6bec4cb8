bias start-up from a cold supply
.param tramp = 1u
* Trapezoidal integration leaves a 1.5 % error on the current of the large unit devices at ff_hot.
.option method=gear

* SUPPLIES
vavdd avdd 0 pwl(0 0 {tramp} {vdd})
vavss avss 0 0
vref vref 0 0.4

xbias avdd avss vref vbn vbnc vbp vbpc vcmo ib1 ib2 bias

* DAC REFERENCE CURRENT
* One NMOS unit with its cascode, drain held at VG1.
vvg vg 0 0.55
vunit vg ud 0
xmu1 us vbn avss avss sky130_fd_pr__nfet_01v8 L=10 W=20 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmu2 ud vbnc us avss sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* LOADS
* Gates of the other 13 DAC units on vbn and vbnc.
xmd1 dd vbn avss avss sky130_fd_pr__nfet_01v8 L=10 W=260 nf=13 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmd2 vg vbnc dd avss sky130_fd_pr__nfet_01v8 L=0.5 W=260 nf=13 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* Op-amp bias diodes.
xmb1 ib1 ib1 avdd avdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=16 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmb2 ib2 ib2 avdd avdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=16 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.save time v(avdd) v(vref) i(vunit) v(xbias.vr) @r.xbias.xr1.x0.rbody[i] @r.xbias.xr2.x0.rbody[i]

.control
let worst_settle = 0
let worst_error = 0
foreach ramp 1u 10m
  alterparam tramp = $ramp
  reset
  if $ramp = 1u
    tran 2n 20u
  else
    tran 200n 10.02m
  end
  let t = time
  let iu = i(vunit)
  let n = length(iu)
  let tstop = t[n - 1]
  let t90 = 0.9 * $ramp
  let ifinal = iu[n - 1]
  * Target vref / R_ref, with R_ref taken from its own voltage and current because it spreads.
  let iresistor = abs(@r.xbias.xr1.x0.rbody[i][n - 1] + @r.xbias.xr2.x0.rbody[i][n - 1])
  let vresistor = v(xbias.vr)[n - 1]
  * With no current in R_ref the nominal target only serves to make the error large.
  let iref = 0.4 / 10k
  if iresistor > 1n
    if vresistor > 1m
      let iref = v(vref)[n - 1] * iresistor / vresistor
    end
  end
  let error_pct = abs(7 * ifinal - iref) / iref * 100
  * Last time outside the 1 % band, and the whole run if the final current is wrong.
  let outside = (abs(iu - ifinal) gt 0.01 * abs(ifinal)) * t
  let tlast = vecmax(outside)
  let settle = (tlast - t90) / 1e-6
  if settle < 0
    let settle = 0
  end
  if error_pct > 3
    let settle = tstop / 1e-6
  end
  print ifinal iref error_pct settle
  if settle > worst_settle
    let worst_settle = settle
  end
  if error_pct > worst_error
    let worst_error = error_pct
  end
end
let settle_us = worst_settle
let final_error_pct = worst_error
print settle_us final_error_pct
.endc
.end
