* Loop gain measures of the opamp1 benches, after the deck's operating point: the operating point
* rows, then the differential loop by double injection and the CM loop at the error amplifier.
let out_cm_v = (v(ap) + v(an))/2
let out_diff_mv = 1000*(v(ap) - v(an))
let vg_cm_v = (v(vgp) + v(vgn))/2
print out_cm_v out_diff_mv vg_cm_v

ac dec 40 1e4 3e9
let tv = -(v(ap) - v(an)) / (v(bp) - v(bn))
alter @vxp[acmag] = 0
alter @vxn[acmag] = 0
alter @ixp[acmag] = 0.5
alter @ixn[acmag] = 0.5
alter @ixn[acphase] = 180
ac dec 40 1e4 3e9
let ia = i(vxp) - i(vxn)
let ti = ia / (1 - ia)
let tvd = ac1.tv
let t = (tvd * ti - 1) / (tvd + ti + 2)
let tdb = db(t)
let tph = cph(t)
meas ac ugf when tdb=0 fall=last
meas ac phase_at_ugf find tph at=ugf
let pm_deg = 180 + phase_at_ugf
let ugf_mhz = ugf / 1e6
print ugf_mhz pm_deg

alter @ixp[acmag] = 0
alter @ixn[acmag] = 0
alter @vcm[acmag] = 1
ac dec 40 1e4 3e9
let tc = v(xcore.xamp.cms) / (v(vcmoa) - v(xcore.xamp.cms))
let tcdb = db(tc)
let tcph = cph(tc)
meas ac cm_ugf when tcdb=0 fall=last
meas ac cm_phase find tcph at=cm_ugf
let cm_pm_deg = 180 + cm_phase
print cm_pm_deg tcdb[0]
