.subckt integrator2 inp inn outp outn t0 t1 t2 vcmo ib avdd avss
xamp vgp vgn outp outn vcmo ib avdd avss opamp2
xnet inp inn vgp vgn outp outn t0 t1 t2 avss integrator2_network
.ends integrator2

* Everything around the op-amp, kept apart so that the loop benches can break the loop at the op-amp outputs.
.subckt integrator2_network inp inn vgp vgn outp outn t0 t1 t2 avss

* INPUT RESISTORS
xr12p inp vgp avss sky130_fd_pr__res_high_po W=1 L=121.8 mult=1 m=1
xr12n inn vgn avss sky130_fd_pr__res_high_po W=1 L=121.8 mult=1 m=1

* INTEGRATING CAPACITORS
xc2p vgp outn t0 t1 t2 avss capbank
xc2n vgn outp t0 t1 t2 avss capbank

.ends integrator2_network
