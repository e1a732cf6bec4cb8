DAC cell compliance and output current at the loop's nodes

* SUPPLIES AND BIAS
vavdd avdd 0 {vdd}
vavdd_bias avdd_bias 0 {vdd}
vref vref 0 0.4
vib1 ib1 0 0.9
vib2 ib2 0 0.9
xbias avdd_bias 0 vref vbn vbnc vbp vbpc vcmo ib1 ib2 bias

* CELLS
* The main cell steers into VG1 and the direct cell into the summing node. Their bias comes from
* sources that the control section sets to the bias cell's outputs.
vhold_bn bn 0 0
vhold_bnc bnc 0 0
vmain outmain 0 0.55
vdirect outdirect 0 0.52
voutn outn 0 0.55
xmain outmain outn avdd 0 bn bnc 0 dac_cell
xdirect outdirect outn avdd 0 bn bnc 0 dac_cell_direct

.control
* BIAS
* The bias cell reaches its operating point only through gmin stepping, which a sweep repeats at every
* point. Its outputs drive gates alone, so the sweeps run on held copies with the cell switched off.
op
let held_bn = v(vbn)
let held_bnc = v(vbnc)
alter vhold_bn dc = held_bn
alter vhold_bnc dc = held_bnc
alter vavdd_bias dc = 0

* COMPLIANCE
* Compliance is the output voltage at which the current has fallen 1 % below its value at the node's common mode.
* The window figure is the current's change across the node's range at ss_cold, in %.
dc vmain 0 0.8 0.005
meas dc main_ref find i(vmain) at=0.55
let main_ratio = i(vmain) / main_ref
meas dc main_compliance_v when main_ratio=0.99 cross=1
meas dc main_low find main_ratio at=0.45
meas dc main_high find main_ratio at=0.67
let main_current_ua = -main_ref * 1e6
let main_window_pct = (main_high - main_low) * 100
print main_compliance_v main_current_ua main_window_pct

dc vdirect 0 0.8 0.005
meas dc direct_ref find i(vdirect) at=0.52
let direct_ratio = i(vdirect) / direct_ref
meas dc direct_compliance_v when direct_ratio=0.99 cross=1
meas dc direct_low find direct_ratio at=0.35
meas dc direct_high find direct_ratio at=0.67
let direct_current_ua = -direct_ref * 1e6
let direct_window_pct = (direct_high - direct_low) * 100

print direct_compliance_v direct_current_ua direct_window_pct
.endc
.end
