opamp1 loop gain in the integrator1 load, the drawn core alone
.include core_bias.inc

* SUPPLIES
vavdd avdd 0 {vdd}
vavss avss 0 0

* BIAS FROM BENCH SOURCES
* The values that the bias cell gives at this corner, with the chip's loads (make core-bias).
xsrc vbn vbnc vbp vbpc vcmo ib1 vg2 vsum found avss core_bias

.include opamp1_loop_core.inc

* NEXT STAGE
* The kit's resistors that x1 drives, R12 into integrator2's virtual ground and R1s into the summing
* node, each held here at its common mode at this corner.
xr12p bp vg2 avss sky130_fd_pr__res_high_po W=1 L=121.8 mult=1 m=1
xr12n bn vg2 avss sky130_fd_pr__res_high_po W=1 L=121.8 mult=1 m=1
xr1sp bp vsum avss sky130_fd_pr__res_high_po W=1 L=22.166 mult=1 m=1
xr1sn bn vsum avss sky130_fd_pr__res_high_po W=1 L=22.166 mult=1 m=1

.control
set units=degrees
op
* A corner missing from the table leaves found at 0, and the division voids the run.
let table_found = 1 / v(found)
.include opamp1_loop_measure.inc
.endc
.end
