.subckt dac_main outp outn u0 u1 u2 u3 u4 u5 u6 ck vbn vbnc dvdd dvss avss

* RETIMES
xretime0 u0 ck d0 db0 dvdd dvss retime
xretime1 u1 ck d1 db1 dvdd dvss retime
xretime2 u2 ck d2 db2 dvdd dvss retime
xretime3 u3 ck d3 db3 dvdd dvss retime
xretime4 u4 ck d4 db4 dvdd dvss retime
xretime5 u5 ck d5 db5 dvdd dvss retime
xretime6 u6 ck d6 db6 dvdd dvss retime

* UNITS
xunit0 outp outn d0 db0 vbn vbnc avss dac_cell
xunit1 outp outn d1 db1 vbn vbnc avss dac_cell
xunit2 outp outn d2 db2 vbn vbnc avss dac_cell
xunit3 outp outn d3 db3 vbn vbnc avss dac_cell
xunit4 outp outn d4 db4 vbn vbnc avss dac_cell
xunit5 outp outn d5 db5 vbn vbnc avss dac_cell
xunit6 outp outn d6 db6 vbn vbnc avss dac_cell

.ends
