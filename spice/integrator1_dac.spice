* integrator1_dac: first integrator with the main DAC, the drawn core
.subckt integrator1_dac inp inn aop aon outp outn vgp vgn t0 t1 t2 u0 u1 u2 u3 u4 u5 u6 ck
+ vcmo ib vbp vbpc vbn vbnc avdd avss dvdd dvss

* OP-AMP
* Its outputs join outp and outn only at the level above, where opamp1_loop breaks the loop.
xamp vgp vgn aop aon vcmo ib avdd avss opamp1

* PASSIVES AND CM SOURCE
xnet inp inn vgp vgn outp outn t0 t1 t2 vbp vbpc avdd avss integrator1_network

* RETIMES
xretime0 u0 ck d0 db0 dvdd dvss retime
xretime1 u1 ck d1 db1 dvdd dvss retime
xretime2 u2 ck d2 db2 dvdd dvss retime
xretime3 u3 ck d3 db3 dvdd dvss retime
xretime4 u4 ck d4 db4 dvdd dvss retime
xretime5 u5 ck d5 db5 dvdd dvss retime
xretime6 u6 ck d6 db6 dvdd dvss retime

* MAIN DAC UNITS
xunit0 vgp vgn d0 db0 vbn vbnc avss dac_cell
xunit1 vgp vgn d1 db1 vbn vbnc avss dac_cell
xunit2 vgp vgn d2 db2 vbn vbnc avss dac_cell
xunit3 vgp vgn d3 db3 vbn vbnc avss dac_cell
xunit4 vgp vgn d4 db4 vbn vbnc avss dac_cell
xunit5 vgp vgn d5 db5 vbn vbnc avss dac_cell
xunit6 vgp vgn d6 db6 vbn vbnc avss dac_cell

.ends integrator1_dac

* Everything of the integrator but the op-amp and the DAC. headroom instantiates it with the leaf
* cells, because it reads device operating points that an extracted core renumbers.
.subckt integrator1_network inp inn vgp vgn outp outn t0 t1 t2 vbp vbpc avdd avss

* INPUT RESISTORS
* Four equal segments in series a side, as drawn, each with its own heads.
xr1p1 inp r1p1 avss sky130_fd_pr__res_high_po_1p41 L=20.503 mult=1 m=1
xr1p2 r1p1 r1p2 avss sky130_fd_pr__res_high_po_1p41 L=20.503 mult=1 m=1
xr1p3 r1p2 r1p3 avss sky130_fd_pr__res_high_po_1p41 L=20.503 mult=1 m=1
xr1p4 r1p3 vgp avss sky130_fd_pr__res_high_po_1p41 L=20.503 mult=1 m=1
xr1n1 inn r1n1 avss sky130_fd_pr__res_high_po_1p41 L=20.503 mult=1 m=1
xr1n2 r1n1 r1n2 avss sky130_fd_pr__res_high_po_1p41 L=20.503 mult=1 m=1
xr1n3 r1n2 r1n3 avss sky130_fd_pr__res_high_po_1p41 L=20.503 mult=1 m=1
xr1n4 r1n3 vgn avss sky130_fd_pr__res_high_po_1p41 L=20.503 mult=1 m=1

* INTEGRATING CAPACITORS
xc1pa vgp outn t0 t1 t2 avss capbank
xc1pb vgp outn t0 t1 t2 avss capbank
xc1na vgn outp t0 t1 t2 avss capbank
xc1nb vgn outp t0 t1 t2 avss capbank

* CM SOURCE
* 2.2 I_u a side returns most of the 3.5 I_u that the main DAC sinks, so VG1 sits 0.15 V below the input CM.
xm1p cmp vbp avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=17.6 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xm2p vgp vbpc cmp avdd sky130_fd_pr__pfet_01v8 L=0.5 W=17.6 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xm1n cmn vbp avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=17.6 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xm2n vgn vbpc cmn avdd sky130_fd_pr__pfet_01v8 L=0.5 W=17.6 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.ends integrator1_network
