v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=avdd}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=avss}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=vref}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=vbn}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=vbnc}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=vbp}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=vbpc}
C {devices/iopin.sym} -400 280 0 0 {name=p7 lab=vcmo}
C {devices/iopin.sym} -400 320 0 0 {name=p8 lab=ib1}
C {devices/iopin.sym} -400 360 0 0 {name=p9 lab=ib2}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 300 0 0 {name=R1
L=20.503
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l0 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 0 330 0 0 {name=l1 sig_type=std_logic lab=rref1_1}
C {devices/lab_pin.sym} -20 300 0 0 {name=l2 sig_type=std_logic lab=avss}
T {R_ref is two R1 units in parallel, 10 kOhm} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 300 0 0 {name=R2
L=20.503
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 270 0 0 {name=l3 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 300 330 0 0 {name=l4 sig_type=std_logic lab=rref2_1}
C {devices/lab_pin.sym} 280 300 0 0 {name=l5 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=M2
W=56
L=4
nf=7
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l6 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 580 300 0 0 {name=l7 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 620 330 0 0 {name=l8 sig_type=std_logic lab=pm1}
C {devices/lab_pin.sym} 620 300 0 0 {name=l9 sig_type=std_logic lab=avdd}
T {seven PMOS units carry I_ref into R_ref} 640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=M3
W=56
L=0.5
nf=7
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 0 {name=l10 sig_type=std_logic lab=pm1}
C {devices/lab_pin.sym} 880 300 0 0 {name=l11 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 920 330 0 0 {name=l12 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 920 300 0 0 {name=l13 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M4
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l14 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l15 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l16 sig_type=std_logic lab=otail}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l17 sig_type=std_logic lab=avdd}
T {tail, a quarter unit keeps gm and the Miller capacitor small} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=M42
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l18 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l19 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l20 sig_type=std_logic lab=otail}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l21 sig_type=std_logic lab=avdd}
T {trickle tail, keeps the amplifier alive when vbp is high so an overshoot of vr cannot latch the loop off} 1540 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 560 0 0 {name=M5
W=10
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 530 0 0 {name=l22 sig_type=std_logic lab=otail}
C {devices/lab_pin.sym} -20 560 0 0 {name=l23 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 20 590 0 0 {name=l24 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 20 560 0 0 {name=l25 sig_type=std_logic lab=avdd}
T {input pair, lvt for the 0.4 V input} 40 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 560 0 0 {name=M6
W=10
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 320 530 0 0 {name=l26 sig_type=std_logic lab=otail}
C {devices/lab_pin.sym} 280 560 0 0 {name=l27 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 320 590 0 0 {name=l28 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 320 560 0 0 {name=l29 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 560 0 0 {name=M7
W=2
L=4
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
C {devices/lab_pin.sym} 620 530 0 0 {name=l30 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 580 560 0 0 {name=l31 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 620 590 0 0 {name=l32 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 620 560 0 0 {name=l33 sig_type=std_logic lab=avss}
T {mirror load} 640 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 560 0 0 {name=M8
W=2
L=4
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
C {devices/lab_pin.sym} 920 530 0 0 {name=l34 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 880 560 0 0 {name=l35 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 920 590 0 0 {name=l36 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 920 560 0 0 {name=l37 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 560 0 0 {name=M9
W=26
L=4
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
C {devices/lab_pin.sym} 1220 530 0 0 {name=l38 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1180 560 0 0 {name=l39 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 1220 590 0 0 {name=l40 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1220 560 0 0 {name=l41 sig_type=std_logic lab=avss}
T {second stage drives vbp, sized so that ob sits at the voltage of oa} 1240 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 560 0 0 {name=R3
W=1
L=214.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 530 0 0 {name=l42 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1500 590 0 0 {name=l43 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1480 560 0 0 {name=l44 sig_type=std_logic lab=avss}
T {second stage load, needs no bias so the stage works before the mirrors do} 1540 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 820 0 0 {name=R7
W=1
L=15
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 790 0 0 {name=l45 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 0 850 0 0 {name=l46 sig_type=std_logic lab=cz}
C {devices/lab_pin.sym} -20 820 0 0 {name=l47 sig_type=std_logic lab=avss}
T {nulling resistor} 40 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 820 0 0 {name=C1 model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 790 0 0 {name=l48 sig_type=std_logic lab=cz}
C {devices/lab_pin.sym} 300 850 0 0 {name=l49 sig_type=std_logic lab=vbp}
T {Miller capacitor, 2.9 pF} 340 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 820 0 0 {name=R4
W=1
L=214.2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 790 0 0 {name=l50 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 600 850 0 0 {name=l51 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 580 820 0 0 {name=l52 sig_type=std_logic lab=avss}
T {3.5 R1, drops 0.4 V at I_u across the unit source, its Vdsat is 0.31 V at ff_hot} 640 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 820 0 0 {name=M11
W=8
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 790 0 0 {name=l53 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 880 820 0 0 {name=l54 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 920 850 0 0 {name=l55 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 920 820 0 0 {name=l56 sig_type=std_logic lab=avdd}
T {replica of the PMOS cascode} 940 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 820 0 0 {name=M12
W=20
L=10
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
C {devices/lab_pin.sym} 1220 790 0 0 {name=l57 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1180 820 0 0 {name=l58 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1220 850 0 0 {name=l59 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1220 820 0 0 {name=l60 sig_type=std_logic lab=avss}
T {unit sink without cascode, vbpc is low at ss_cold} 1240 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 820 0 0 {name=M13
W=56
L=4
nf=7
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1520 790 0 0 {name=l61 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1480 820 0 0 {name=l62 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1520 850 0 0 {name=l63 sig_type=std_logic lab=pm3}
C {devices/lab_pin.sym} 1520 820 0 0 {name=l64 sig_type=std_logic lab=avdd}
T {I_ref to the NMOS units} 1540 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1080 0 0 {name=M14
W=56
L=0.5
nf=7
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 1050 0 0 {name=l65 sig_type=std_logic lab=pm3}
C {devices/lab_pin.sym} -20 1080 0 0 {name=l66 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 20 1110 0 0 {name=l67 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 1080 0 0 {name=l68 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1080 0 0 {name=M15
W=20
L=10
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
C {devices/lab_pin.sym} 320 1050 0 0 {name=l69 sig_type=std_logic lab=nm0}
C {devices/lab_pin.sym} 280 1080 0 0 {name=l70 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 320 1110 0 0 {name=l71 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 320 1080 0 0 {name=l72 sig_type=std_logic lab=avss}
T {NMOS unit sink} 340 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1080 0 0 {name=M22
W=20
L=0.5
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
C {devices/lab_pin.sym} 620 1050 0 0 {name=l73 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 580 1080 0 0 {name=l74 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 620 1110 0 0 {name=l75 sig_type=std_logic lab=nm0}
C {devices/lab_pin.sym} 620 1080 0 0 {name=l76 sig_type=std_logic lab=avss}
T {unit cascode, diode taken at its drain} 640 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1080 0 0 {name=M16
W=20
L=10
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
C {devices/lab_pin.sym} 920 1050 0 0 {name=l77 sig_type=std_logic lab=nm1}
C {devices/lab_pin.sym} 880 1080 0 0 {name=l78 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 920 1110 0 0 {name=l79 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 920 1080 0 0 {name=l80 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1080 0 0 {name=M23
W=20
L=0.5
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
C {devices/lab_pin.sym} 1220 1050 0 0 {name=l81 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1180 1080 0 0 {name=l82 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1220 1110 0 0 {name=l83 sig_type=std_logic lab=nm1}
C {devices/lab_pin.sym} 1220 1080 0 0 {name=l84 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1080 0 0 {name=M17
W=20
L=10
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
C {devices/lab_pin.sym} 1520 1050 0 0 {name=l85 sig_type=std_logic lab=nm2}
C {devices/lab_pin.sym} 1480 1080 0 0 {name=l86 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1520 1110 0 0 {name=l87 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1520 1080 0 0 {name=l88 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1340 0 0 {name=M24
W=20
L=0.5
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
C {devices/lab_pin.sym} 20 1310 0 0 {name=l89 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -20 1340 0 0 {name=l90 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l91 sig_type=std_logic lab=nm2}
C {devices/lab_pin.sym} 20 1340 0 0 {name=l92 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1340 0 0 {name=M18
W=20
L=10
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
C {devices/lab_pin.sym} 320 1310 0 0 {name=l93 sig_type=std_logic lab=nm3}
C {devices/lab_pin.sym} 280 1340 0 0 {name=l94 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 320 1370 0 0 {name=l95 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 320 1340 0 0 {name=l96 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1340 0 0 {name=M25
W=20
L=0.5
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
C {devices/lab_pin.sym} 620 1310 0 0 {name=l97 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 580 1340 0 0 {name=l98 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 620 1370 0 0 {name=l99 sig_type=std_logic lab=nm3}
C {devices/lab_pin.sym} 620 1340 0 0 {name=l100 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1340 0 0 {name=M19
W=20
L=10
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
C {devices/lab_pin.sym} 920 1310 0 0 {name=l101 sig_type=std_logic lab=nm4}
C {devices/lab_pin.sym} 880 1340 0 0 {name=l102 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 920 1370 0 0 {name=l103 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 920 1340 0 0 {name=l104 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1340 0 0 {name=M26
W=20
L=0.5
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
C {devices/lab_pin.sym} 1220 1310 0 0 {name=l105 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1180 1340 0 0 {name=l106 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1220 1370 0 0 {name=l107 sig_type=std_logic lab=nm4}
C {devices/lab_pin.sym} 1220 1340 0 0 {name=l108 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1340 0 0 {name=M20
W=20
L=10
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
C {devices/lab_pin.sym} 1520 1310 0 0 {name=l109 sig_type=std_logic lab=nm5}
C {devices/lab_pin.sym} 1480 1340 0 0 {name=l110 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1520 1370 0 0 {name=l111 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1520 1340 0 0 {name=l112 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M27
W=20
L=0.5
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
C {devices/lab_pin.sym} 20 1570 0 0 {name=l113 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l114 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l115 sig_type=std_logic lab=nm5}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l116 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1600 0 0 {name=M21
W=20
L=10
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
C {devices/lab_pin.sym} 320 1570 0 0 {name=l117 sig_type=std_logic lab=nm6}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l118 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 320 1630 0 0 {name=l119 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 320 1600 0 0 {name=l120 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1600 0 0 {name=M28
W=20
L=0.5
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
C {devices/lab_pin.sym} 620 1570 0 0 {name=l121 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l122 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 620 1630 0 0 {name=l123 sig_type=std_logic lab=nm6}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l124 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1600 0 0 {name=M29
W=8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 1570 0 0 {name=l125 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l126 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 920 1630 0 0 {name=l127 sig_type=std_logic lab=pm5}
C {devices/lab_pin.sym} 920 1600 0 0 {name=l128 sig_type=std_logic lab=avdd}
T {I_u to the cascode replica} 940 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1600 0 0 {name=M30
W=8
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=l129 sig_type=std_logic lab=pm5}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l130 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=l131 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l132 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1600 0 0 {name=M31
W=20
L=0.5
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
C {devices/lab_pin.sym} 1520 1570 0 0 {name=l133 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1480 1600 0 0 {name=l134 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1520 1630 0 0 {name=l135 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 1520 1600 0 0 {name=l136 sig_type=std_logic lab=avss}
T {replica of the NMOS cascode} 1540 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1860 0 0 {name=R5
W=1
L=106.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l137 sig_type=std_logic lab=nc}
C {devices/lab_pin.sym} 0 1890 0 0 {name=l138 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -20 1860 0 0 {name=l139 sig_type=std_logic lab=avss}
T {1.75 R1, sets the unit sink drain to vref / 2} 40 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1860 0 0 {name=M32
W=8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 1830 0 0 {name=l140 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 280 1860 0 0 {name=l141 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 320 1890 0 0 {name=l142 sig_type=std_logic lab=pm7}
C {devices/lab_pin.sym} 320 1860 0 0 {name=l143 sig_type=std_logic lab=avdd}
T {I_u into R6} 340 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1860 0 0 {name=M33
W=8
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 1830 0 0 {name=l144 sig_type=std_logic lab=pm7}
C {devices/lab_pin.sym} 580 1860 0 0 {name=l145 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 620 1890 0 0 {name=l146 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 620 1860 0 0 {name=l147 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/res_high_po.sym} 900 1860 0 0 {name=R6
W=1
L=294.9
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 1830 0 0 {name=l148 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 900 1890 0 0 {name=l149 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 880 1860 0 0 {name=l150 sig_type=std_logic lab=avss}
T {4.8125 R1, vcmo = 0.55 V tracks vref} 940 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1860 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1830 0 0 {name=l151 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 1200 1890 0 0 {name=l152 sig_type=std_logic lab=avss}
T {vcmo decoupling, 1 pF} 1240 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1860 0 0 {name=M34
W=40
L=10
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
C {devices/lab_pin.sym} 1520 1830 0 0 {name=l153 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 1480 1860 0 0 {name=l154 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1520 1890 0 0 {name=l155 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1520 1860 0 0 {name=l156 sig_type=std_logic lab=avss}
T {ib1, two units} 1540 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2120 0 0 {name=M35
W=40
L=0.5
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
C {devices/lab_pin.sym} 20 2090 0 0 {name=l157 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} -20 2120 0 0 {name=l158 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 20 2150 0 0 {name=l159 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 20 2120 0 0 {name=l160 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 300 2120 0 0 {name=M36
W=40
L=10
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
C {devices/lab_pin.sym} 320 2090 0 0 {name=l161 sig_type=std_logic lab=nb2}
C {devices/lab_pin.sym} 280 2120 0 0 {name=l162 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 320 2150 0 0 {name=l163 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 320 2120 0 0 {name=l164 sig_type=std_logic lab=avss}
T {ib2, two units} 340 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2120 0 0 {name=M37
W=40
L=0.5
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
C {devices/lab_pin.sym} 620 2090 0 0 {name=l165 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 580 2120 0 0 {name=l166 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 620 2150 0 0 {name=l167 sig_type=std_logic lab=nb2}
C {devices/lab_pin.sym} 620 2120 0 0 {name=l168 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 900 2120 0 0 {name=M38
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 2090 0 0 {name=l169 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 880 2120 0 0 {name=l170 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 920 2150 0 0 {name=l171 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 920 2120 0 0 {name=l172 sig_type=std_logic lab=avdd}
T {weak pull-up, below 1 uA once started} 940 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2120 0 0 {name=M39
W=1
L=1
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
C {devices/lab_pin.sym} 1220 2090 0 0 {name=l173 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1180 2120 0 0 {name=l174 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1220 2150 0 0 {name=l175 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1220 2120 0 0 {name=l176 sig_type=std_logic lab=avss}
T {releases the start-up once vbn is up} 1240 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2120 0 0 {name=M40
W=0.42
L=2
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
C {devices/lab_pin.sym} 1520 2090 0 0 {name=l177 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1480 2120 0 0 {name=l178 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1520 2150 0 0 {name=l179 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1520 2120 0 0 {name=l180 sig_type=std_logic lab=avss}
T {pulls vbp down while the loop is at zero current, weak to limit the overshoot of vr} 1540 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2380 0 0 {name=M41
W=1
L=1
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
C {devices/lab_pin.sym} 20 2350 0 0 {name=l181 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} -20 2380 0 0 {name=l182 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 20 2410 0 0 {name=l183 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 20 2380 0 0 {name=l184 sig_type=std_logic lab=avss}
T {pulls vbpc down with it} 40 2420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2600 300 0 0 {name=R1B
L=20.503
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2600 270 0 0 {name=lr1_2p sig_type=std_logic lab=rref1_1}
C {devices/lab_pin.sym} 2600 330 0 0 {name=lr1_2m sig_type=std_logic lab=rref1_2}
C {devices/lab_pin.sym} 2580 300 0 0 {name=lr1_2b sig_type=std_logic lab=avss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2800 300 0 0 {name=R1C
L=20.503
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2800 270 0 0 {name=lr1_3p sig_type=std_logic lab=rref1_2}
C {devices/lab_pin.sym} 2800 330 0 0 {name=lr1_3m sig_type=std_logic lab=rref1_3}
C {devices/lab_pin.sym} 2780 300 0 0 {name=lr1_3b sig_type=std_logic lab=avss}
C {sky130_fd_pr/res_high_po_1p41.sym} 3000 300 0 0 {name=R1D
L=20.503
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3000 270 0 0 {name=lr1_4p sig_type=std_logic lab=rref1_3}
C {devices/lab_pin.sym} 3000 330 0 0 {name=lr1_4m sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 2980 300 0 0 {name=lr1_4b sig_type=std_logic lab=avss}
T {R1 continued, 4 equal segments in series as drawn} 2560 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2600 700 0 0 {name=R2B
L=20.503
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2600 670 0 0 {name=lr2_2p sig_type=std_logic lab=rref2_1}
C {devices/lab_pin.sym} 2600 730 0 0 {name=lr2_2m sig_type=std_logic lab=rref2_2}
C {devices/lab_pin.sym} 2580 700 0 0 {name=lr2_2b sig_type=std_logic lab=avss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2800 700 0 0 {name=R2C
L=20.503
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2800 670 0 0 {name=lr2_3p sig_type=std_logic lab=rref2_2}
C {devices/lab_pin.sym} 2800 730 0 0 {name=lr2_3m sig_type=std_logic lab=rref2_3}
C {devices/lab_pin.sym} 2780 700 0 0 {name=lr2_3b sig_type=std_logic lab=avss}
C {sky130_fd_pr/res_high_po_1p41.sym} 3000 700 0 0 {name=R2D
L=20.503
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3000 670 0 0 {name=lr2_4p sig_type=std_logic lab=rref2_3}
C {devices/lab_pin.sym} 3000 730 0 0 {name=lr2_4m sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 2980 700 0 0 {name=lr2_4b sig_type=std_logic lab=avss}
T {R2 continued, 4 equal segments in series as drawn} 2560 760 0 0 0.2 0.2 {}
