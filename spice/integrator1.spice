.subckt integrator1 inp inn vgp vgn outp outn t0 t1 t2 vcmo ib vbp vbpc avdd avss
xamp vgp vgn outp outn vcmo ib avdd avss opamp1
xnet inp inn vgp vgn outp outn t0 t1 t2 vbp vbpc avdd avss integrator1_network
.ends integrator1

* Everything around the op-amp, kept apart so that the loop benches can break the loop at the op-amp outputs.
.subckt integrator1_network inp inn vgp vgn outp outn t0 t1 t2 vbp vbpc avdd avss

* INPUT RESISTORS
xr1p inp vgp avss sky130_fd_pr__res_high_po W=1 L=60.4 mult=1 m=1
xr1n inn vgn avss sky130_fd_pr__res_high_po W=1 L=60.4 mult=1 m=1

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
