headroom: saturation margins of every input pair, tail and DAC device around the loop
.param cm_in=0.70 vref_dc=0.400
.include ../spice/integrator1_dac.spice
.include ../spice/integrator2.spice
.include ../spice/quantizer.spice

* The loop is held at code 4 (four units on the p side, three on the n side), and the input
* carries that code's output (+0.114 V differential), so the DC point is the running loop's.
* Bench resistors give the integrators a DC path; integrator2 takes x1 through 1 kOhm so that
* its own 100 kOhm feedback can hold it.

* SUPPLIES, REFERENCE, INPUT
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvref vref 0 {vref_dc}
vinp inp_source 0 {cm_in + 0.05714}
vinn inn_source 0 {cm_in - 0.05714}
rinp inp_source inp 25
rinn inn_source inn 25
vckb ckb 0 {dvdd}

* BLOCKS
xbias avdd 0 vref vbn vbnc vbp vbpc vcmo ib1 ib2 bias
* integrator1 from its leaf cells, because an extracted core renumbers the devices read below
xamp1 vg1p vg1n x1p x1n vcmo ib1 avdd 0 opamp1
xnet1 inp inn vg1p vg1n x1p x1n dvdd dvdd 0 vbp vbpc avdd 0 integrator1_network
xint2 x2inp x2inn x2p x2n dvdd dvdd 0 vcmo ib2 avdd 0 integrator2
xsum inp inn x1p x1n x2p x2n sump sumn vbn vbnc 0 summer
xquant sump sumn ckb inp inn vcmo vbp vbpc vbn vbnc avdd 0 d0 d1 d2 d3 d4 d5 d6 quantizer
xmain0 vg1p vg1n dvdd 0 vbn vbnc 0 dac_cell
xmain1 vg1p vg1n dvdd 0 vbn vbnc 0 dac_cell
xmain2 vg1p vg1n dvdd 0 vbn vbnc 0 dac_cell
xmain3 vg1p vg1n dvdd 0 vbn vbnc 0 dac_cell
xmain4 vg1p vg1n 0 dvdd vbn vbnc 0 dac_cell
xmain5 vg1p vg1n 0 dvdd vbn vbnc 0 dac_cell
xmain6 vg1p vg1n 0 dvdd vbn vbnc 0 dac_cell
xdir0 sump sumn dvdd 0 vbn vbnc 0 dac_cell_direct
xdir1 sump sumn dvdd 0 vbn vbnc 0 dac_cell_direct
xdir2 sump sumn dvdd 0 vbn vbnc 0 dac_cell_direct
xdir3 sump sumn dvdd 0 vbn vbnc 0 dac_cell_direct
xdir4 sump sumn 0 dvdd vbn vbnc 0 dac_cell_direct
xdir5 sump sumn 0 dvdd vbn vbnc 0 dac_cell_direct
xdir6 sump sumn 0 dvdd vbn vbnc 0 dac_cell_direct

* DC PATHS
rfb1p x1n vg1p 100k
rfb1n x1p vg1n 100k
risop x1p x2inp 1k
rison x1n x2inn 1k
rfb2p x2n x2inp 100k
rfb2n x2p x2inn 100k

.control
op

let opamp1_mv = 1e6
foreach dev xm1 xm2 xm11
  let m = 1000*(abs(@m.xamp1.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xamp1.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  if m < opamp1_mv
    let opamp1_mv = m
  end
end
let opamp2_mv = 1e6
foreach dev xm1 xm2 xm11
  let m = 1000*(abs(@m.xint2.xamp.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xint2.xamp.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  if m < opamp2_mv
    let opamp2_mv = m
  end
end
let vtoi_mv = 1e6
foreach dev xm5 xm6
  let m = 1000*(abs(@m.xbias.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  if m < vtoi_mv
    let vtoi_mv = m
  end
end
let m = 1000*(abs(@m.xbias.xm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xm4.msky130_fd_pr__pfet_01v8[vdsat]))
if m < vtoi_mv
  let vtoi_mv = m
end
let main_dac_mv = 1e6
foreach cell xmain0 xmain1 xmain2 xmain3 xmain4 xmain5 xmain6
  foreach dev xm1 xm2
    let m = 1000*(abs(@m.{$cell}.{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.{$cell}.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]))
    if m < main_dac_mv
      let main_dac_mv = m
    end
  end
end
let direct_dac_mv = 1e6
foreach cell xdir0 xdir1 xdir2 xdir3 xdir4 xdir5 xdir6
  foreach dev xm1 xm2
    let m = 1000*(abs(@m.{$cell}.{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.{$cell}.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]))
    if m < direct_dac_mv
      let direct_dac_mv = m
    end
  end
end
let comparator_mv = 1e6
foreach comp xcomp0 xcomp1 xcomp2 xcomp3 xcomp4 xcomp5 xcomp6
  foreach dev xm1 xm2 xm3 xm4
    let m = 1000*(abs(@m.xquant.{$comp}.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xquant.{$comp}.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    if m < comparator_mv
      let comparator_mv = m
    end
  end
  foreach dev xmts xmtr
    let m = 1000*(abs(@m.xquant.{$comp}.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xquant.{$comp}.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]))
    if m < comparator_mv
      let comparator_mv = m
    end
  end
end
let summer_sink_mv = 1e6
foreach dev xmsp xmcp xmsn xmcn
  let m = 1000*(abs(@m.xsum.{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsum.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]))
  if m < summer_sink_mv
    let summer_sink_mv = m
  end
end

let vg1_cm = (v(vg1p) + v(vg1n))/2
let sum_cm = (v(sump) + v(sumn))/2
let min_margin_mv = opamp1_mv
foreach group opamp2_mv vtoi_mv main_dac_mv direct_dac_mv comparator_mv summer_sink_mv
  if $group < min_margin_mv
    let min_margin_mv = $group
  end
end
let x2_cm = (v(x2p) + v(x2n))/2
let x2_diff = v(x2p) - v(x2n)
let x1_diff = v(x1p) - v(x1n)
print x1_diff x2_cm x2_diff vg1_cm sum_cm opamp1_mv opamp2_mv vtoi_mv main_dac_mv direct_dac_mv comparator_mv summer_sink_mv min_margin_mv
.endc
.end
