DAC unit current mismatch, one sample

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}

* BIAS
vref vref 0 0.4
vib1 ib1 0 0.9
vib2 ib2 0 0.9
xbias avdd 0 vref vbn vbnc vbp vbpc vcmo ib1 ib2 bias

* UNITS
* Every unit steers into its own source at VG1 so that its current can be read alone.
vout0 out0 0 0.55
vout1 out1 0 0.55
vout2 out2 0 0.55
vout3 out3 0 0.55
vout4 out4 0 0.55
vout5 out5 0 0.55
vout6 out6 0 0.55
voutn outn 0 0.55
xunit0 out0 outn dvdd 0 vbn vbnc 0 dac_cell
xunit1 out1 outn dvdd 0 vbn vbnc 0 dac_cell
xunit2 out2 outn dvdd 0 vbn vbnc 0 dac_cell
xunit3 out3 outn dvdd 0 vbn vbnc 0 dac_cell
xunit4 out4 outn dvdd 0 vbn vbnc 0 dac_cell
xunit5 out5 outn dvdd 0 vbn vbnc 0 dac_cell
xunit6 out6 outn dvdd 0 vbn vbnc 0 dac_cell

.control
op
let units = vector(7)
let units[0] = -i(vout0)
let units[1] = -i(vout1)
let units[2] = -i(vout2)
let units[3] = -i(vout3)
let units[4] = -i(vout4)
let units[5] = -i(vout5)
let units[6] = -i(vout6)
let average = mean(units)
let unit_error_pct = (units[0] - average) / average * 100
let unit_current_ua = units[0] * 1e6
let sink_drain_v = v(xunit0.sink)
print unit_error_pct unit_current_ua sink_drain_v
.endc
.end
