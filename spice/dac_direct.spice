.subckt dac_direct outp outn t0 t1 t2 t3 t4 t5 t6 ck q0 q1 q2 q3 q4 q5 q6 vbn vbnc dvdd dvss avss

* RETIMES
* The retimed code also leaves the modulator as dout.
xretime0 t0 ck q0 qb0 dvdd dvss retime
xretime1 t1 ck q1 qb1 dvdd dvss retime
xretime2 t2 ck q2 qb2 dvdd dvss retime
xretime3 t3 ck q3 qb3 dvdd dvss retime
xretime4 t4 ck q4 qb4 dvdd dvss retime
xretime5 t5 ck q5 qb5 dvdd dvss retime
xretime6 t6 ck q6 qb6 dvdd dvss retime

* UNITS
xunit0 outp outn q0 qb0 vbn vbnc avss dac_cell_direct
xunit1 outp outn q1 qb1 vbn vbnc avss dac_cell_direct
xunit2 outp outn q2 qb2 vbn vbnc avss dac_cell_direct
xunit3 outp outn q3 qb3 vbn vbnc avss dac_cell_direct
xunit4 outp outn q4 qb4 vbn vbnc avss dac_cell_direct
xunit5 outp outn q5 qb5 vbn vbnc avss dac_cell_direct
xunit6 outp outn q6 qb6 vbn vbnc avss dac_cell_direct

* WIRE LOADS
* Estimated route from each retime to its unit. The drawn main DAC carries its extracted wiring instead.
cwire_q0 q0 dvss 5f
cwire_qb0 qb0 dvss 5f
cwire_q1 q1 dvss 5f
cwire_qb1 qb1 dvss 5f
cwire_q2 q2 dvss 5f
cwire_qb2 qb2 dvss 5f
cwire_q3 q3 dvss 5f
cwire_qb3 qb3 dvss 5f
cwire_q4 q4 dvss 5f
cwire_qb4 qb4 dvss 5f
cwire_q5 q5 dvss 5f
cwire_qb5 qb5 dvss 5f
cwire_q6 q6 dvss 5f
cwire_qb6 qb6 dvss 5f

.ends
