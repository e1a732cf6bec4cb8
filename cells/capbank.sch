v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=top}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=bot}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=t0}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=t1}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=t2}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C1 model=cap_mim_m3_1 W=5.83 L=5.83 MF=7 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l0 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 0 330 0 0 {name=l1 sig_type=std_logic lab=bot}
T {fixed 0.7 C_nom with C_nom = 0.725 pF, 72.5 fF units, bottom plate on bot} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 300 0 0 {name=C2 model=cap_mim_m3_1 W=5.83 L=5.83 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 270 0 0 {name=l2 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 300 330 0 0 {name=l3 sig_type=std_logic lab=bot}
T {0.1 C_nom} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=C3 model=cap_mim_m3_1 W=5.83 L=5.83 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 600 270 0 0 {name=l4 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 600 330 0 0 {name=l5 sig_type=std_logic lab=bot}
T {0.2 C_nom} 640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=C4 model=cap_mim_m3_1 W=5.83 L=5.83 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 900 270 0 0 {name=l6 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 900 330 0 0 {name=l7 sig_type=std_logic lab=bot}
T {0.4 C_nom} 940 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M1
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l8 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l9 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l10 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l11 sig_type=std_logic lab=avss}
T {switch on the virtual-ground side, Ron C well above 1 GHz} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M2
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l12 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l13 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l14 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l15 sig_type=std_logic lab=avss}
T {scaled with its capacitor} 1540 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 560 0 0 {name=M3
W=8
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 530 0 0 {name=l16 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} -20 560 0 0 {name=l17 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 20 590 0 0 {name=l18 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 20 560 0 0 {name=l19 sig_type=std_logic lab=avss}
