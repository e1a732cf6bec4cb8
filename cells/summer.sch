v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p0 lab=inp}
C {devices/iopin.sym} -400 -240 0 0 {name=p1 lab=inn}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=x1p}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=x1n}
C {devices/iopin.sym} -400 -360 0 0 {name=p4 lab=x2p}
C {devices/iopin.sym} -400 -400 0 0 {name=p5 lab=x2n}
C {devices/iopin.sym} -400 -440 0 0 {name=p6 lab=sump}
C {devices/iopin.sym} -400 -480 0 0 {name=p7 lab=sumn}
C {devices/iopin.sym} -400 -520 0 0 {name=p8 lab=vbn}
C {devices/iopin.sym} -400 -560 0 0 {name=p9 lab=vbnc}
C {devices/iopin.sym} -400 -600 0 0 {name=p10 lab=avss}
T {SUMMING RESISTORS} 0 -120 0 0 0.4 0.4 {}
T {k0 0.38193, c1 0.65820, c2 0.18236: python3 -m model.solve (doc/runs/coefficients.log).
Each length is 324.8 Ohm/um plus 381 Ohm of heads. With no shunt the three take the whole
node conductance of 2.245k a side, so the node scale is the largest the weights allow.} 0 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RUP
W=1
L=9.943
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} -20 0 0 1 {name=l3 sig_type=std_logic lab=avss}
T {Ru 3.61k, b = 1 + k0 = 1.38193} 50 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 420 0 0 0 {name=R1SP
W=1
L=22.166
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l4 sig_type=std_logic lab=x1p}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=avss}
T {R1s 7.58k, c1 = 0.65820} 470 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 840 0 0 0 {name=R2SP
W=1
L=83.065
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l7 sig_type=std_logic lab=x2p}
C {devices/lab_pin.sym} 840 30 0 0 {name=l8 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 820 0 0 1 {name=l9 sig_type=std_logic lab=avss}
T {R2s 27.4k, c2 = 0.18236} 890 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1260 0 0 0 {name=RUN
W=1
L=9.943
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=l10 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1260 30 0 0 {name=l11 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l12 sig_type=std_logic lab=avss}
T {Ru 3.61k, b = 1 + k0 = 1.38193} 1310 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1680 0 0 0 {name=R1SN
W=1
L=22.166
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 -30 0 0 {name=l13 sig_type=std_logic lab=x1n}
C {devices/lab_pin.sym} 1680 30 0 0 {name=l14 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 1660 0 0 1 {name=l15 sig_type=std_logic lab=avss}
T {R1s 7.58k, c1 = 0.65820} 1730 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2100 0 0 0 {name=R2SN
W=1
L=83.065
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l16 sig_type=std_logic lab=x2n}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l17 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 2080 0 0 1 {name=l18 sig_type=std_logic lab=avss}
T {R2s 27.4k, c2 = 0.18236} 2150 40 0 0 0.25 0.25 {}
T {CM SINK} 0 720 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MSP
L=10
W=79.32
nf=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 750 0 0 {name=l22 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} -20 780 0 1 {name=l23 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 810 0 0 {name=l24 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 20 780 0 0 {name=l25 sig_type=std_logic lab=avss}
T {3.97 I_u: with 5.36 I_u of direct DAC
the node CM sits at 0.52 V} 50 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 780 0 0 {name=MCP
L=0.5
W=39.66
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 750 0 0 {name=l26 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 400 780 0 1 {name=l27 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 440 810 0 0 {name=l28 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 440 780 0 0 {name=l29 sig_type=std_logic lab=avss}
T {cascode, half the sink: its drain is part
of the summing node's capacitance} 470 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 780 0 0 {name=MSN
L=10
W=79.32
nf=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 750 0 0 {name=l30 sig_type=std_logic lab=cmn}
C {devices/lab_pin.sym} 820 780 0 1 {name=l31 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 860 810 0 0 {name=l32 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 860 780 0 0 {name=l33 sig_type=std_logic lab=avss}
T {3.97 I_u: with 5.36 I_u of direct DAC
the node CM sits at 0.52 V} 890 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 780 0 0 {name=MCN
L=0.5
W=39.66
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 750 0 0 {name=l34 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 1240 780 0 1 {name=l35 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1280 810 0 0 {name=l36 sig_type=std_logic lab=cmn}
C {devices/lab_pin.sym} 1280 780 0 0 {name=l37 sig_type=std_logic lab=avss}
T {cascode, half the sink: its drain is part
of the summing node's capacitance} 1310 820 0 0 0.25 0.25 {}
