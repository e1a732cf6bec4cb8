model summer: summing-node gains and poles, preamplifier pole, ladder thresholds and DAC units
.include ../spice/quantizer.spice
.param cm_in=0.70 vref_dc=0.400

* SUPPLIES, REFERENCE, BIAS
vavdd avdd 0 {vdd}
vvref vref 0 {vref_dc}
xbias avdd 0 vref vbn vbnc vbp vbpc vcmo ib1 ib2 bias

* INPUT THROUGH 25 OHM, INTEGRATOR OUTPUTS AT THEIR COMMON MODE
vinp inp_source 0 dc {cm_in} ac 0
vinn inn_source 0 dc {cm_in} ac 0
rinp inp_source inp 25
rinn inn_source inn 25
vx1p x1p 0 dc 0.55 ac 0
vx1n x1n 0 dc 0.55 ac 0
vx2p x2p 0 dc 0.55 ac 0
vx2n x2n 0 dc 0.55 ac 0

* DIRECT DAC
* Four units steer to the p side and three to the n side, the nearest the seven come to balance.
vhigh high 0 {dvdd}
vlow low 0 0
vdirect avss_direct 0 0
xd0 sump sumn high low vbn vbnc avss_direct dac_cell_direct
xd1 sump sumn high low vbn vbnc avss_direct dac_cell_direct
xd2 sump sumn high low vbn vbnc avss_direct dac_cell_direct
xd3 sump sumn high low vbn vbnc avss_direct dac_cell_direct
xd4 sump sumn low high vbn vbnc avss_direct dac_cell_direct
xd5 sump sumn low high vbn vbnc avss_direct dac_cell_direct
xd6 sump sumn low high vbn vbnc avss_direct dac_cell_direct
idirp sump 0 dc 0 ac 0
idirn sumn 0 dc 0 ac 0

* MAIN DAC UNITS
* Each unit steers to its own sense source at the virtual ground's common mode.
vmain_n main_n 0 0.55
vmain0 main0 0 0.55
vmain1 main1 0 0.55
vmain2 main2 0 0.55
vmain3 main3 0 0.55
vmain4 main4 0 0.55
vmain5 main5 0 0.55
vmain6 main6 0 0.55
xm0 main0 main_n high low vbn vbnc 0 dac_cell
xm1 main1 main_n high low vbn vbnc 0 dac_cell
xm2 main2 main_n high low vbn vbnc 0 dac_cell
xm3 main3 main_n high low vbn vbnc 0 dac_cell
xm4 main4 main_n high low vbn vbnc 0 dac_cell
xm5 main5 main_n high low vbn vbnc 0 dac_cell
xm6 main6 main_n high low vbn vbnc 0 dac_cell

* SUMMER AND QUANTIZER
xsum inp inn x1p x1n x2p x2n sump sumn vbn vbnc 0 summer
vckb ckb 0 {dvdd}
xq sump sumn ckb inp inn vcmo vbp vbpc vbn vbnc avdd 0 d0 d1 d2 d3 d4 d5 d6 quantizer
* wire-load estimate of the summing-node route
cwp sump 0 50f
cwn sumn 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
* Newton iteration alone does not converge on the bias, so the operating point starts with gmin stepping.
option noopiter klu

* OPERATING POINT
op
let direct_unit_ua = 1e6*i(vdirect)/7
print direct_unit_ua
let k = 0
while k < 7
  let unit = -1e6*i(vmain$&k)
  echo "main_unit_ua_$&k = $&unit"
  let k = k + 1
end
let k = 0
while k < 7
  let other = 6 - k
  let threshold = 1000*(v(xq.tap$&k) - v(xq.tap$&other))
  echo "threshold_mv_$&k = $&threshold"
  let k = k + 1
end

* ONE SOURCE AT A TIME
* 1: the input pair, 2 and 3: the integrator outputs, 4: a differential current into the node
setplot const
let source = 1
while source < 5
  alter @vinp[acmag] = 0.5*(source = 1)
  alter @vinn[acmag] = -0.5*(source = 1)
  alter @vx1p[acmag] = 0.5*(source = 2)
  alter @vx1n[acmag] = -0.5*(source = 2)
  alter @vx2p[acmag] = 0.5*(source = 3)
  alter @vx2n[acmag] = -0.5*(source = 3)
  alter @idirp[acmag] = 0.5*(source = 4)
  alter @idirn[acmag] = -0.5*(source = 4)
  ac dec 10 10k 3g
  let node = v(sump) - v(sumn)
  let latch = v(xq.xcomp3.ox) - v(xq.xcomp3.oy)
  set name = summer_$&source
  wrdata $name real(node) imag(node) real(latch) imag(latch)
  setplot const
  let source = source + 1
end
.endc
.end
