v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=inp}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=inn}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=outp}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=outn}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=vcmo}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=ib}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=avdd}
C {devices/iopin.sym} -400 280 0 0 {name=p7 lab=avss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=M10
W=16
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l0 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 330 0 0 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 300 0 0 {name=l3 sig_type=std_logic lab=avdd}
T {bias diode, 11.4 uA from the bias cell} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 300 0 0 {name=M11
W=80
L=0.5
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l4 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 280 300 0 0 {name=l5 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 320 330 0 0 {name=l6 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 300 0 0 {name=l7 sig_type=std_logic lab=avdd}
T {tail, weak inversion so that 0.15 V keeps it saturated} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 300 0 0 {name=M1
W=150
L=1.5
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l8 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 580 300 0 0 {name=l9 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 620 330 0 0 {name=l10 sig_type=std_logic lab=x1p}
C {devices/lab_pin.sym} 620 300 0 0 {name=l11 sig_type=std_logic lab=avdd}
T {input pair in weak inversion, gm/Id near 20} 640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 300 0 0 {name=M2
W=150
L=1.5
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 0 {name=l12 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 880 300 0 0 {name=l13 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 920 330 0 0 {name=l14 sig_type=std_logic lab=x1n}
C {devices/lab_pin.sym} 920 300 0 0 {name=l15 sig_type=std_logic lab=avdd}
T {matched to M1} 940 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M3
W=5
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
C {devices/lab_pin.sym} 1220 270 0 0 {name=l16 sig_type=std_logic lab=x1p}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l17 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l18 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l19 sig_type=std_logic lab=avss}
T {load} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M4
W=5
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
C {devices/lab_pin.sym} 1520 270 0 0 {name=l20 sig_type=std_logic lab=x1n}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l21 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l22 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l23 sig_type=std_logic lab=avss}
T {matched to M3} 1540 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 560 0 0 {name=M5
W=60
L=0.3
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 530 0 0 {name=l24 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 560 0 0 {name=l25 sig_type=std_logic lab=x1p}
C {devices/lab_pin.sym} 20 590 0 0 {name=l26 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 20 560 0 0 {name=l27 sig_type=std_logic lab=avss}
T {second stage, gm sets the second pole} 40 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 560 0 0 {name=M6
W=60
L=0.3
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 530 0 0 {name=l28 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 280 560 0 0 {name=l29 sig_type=std_logic lab=x1n}
C {devices/lab_pin.sym} 320 590 0 0 {name=l30 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 320 560 0 0 {name=l31 sig_type=std_logic lab=avss}
T {matched to M5} 340 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 560 0 0 {name=M7
W=80
L=0.5
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 530 0 0 {name=l32 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 580 560 0 0 {name=l33 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 620 590 0 0 {name=l34 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 620 560 0 0 {name=l35 sig_type=std_logic lab=avdd}
T {second stage load, 5 times the bias diode} 640 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 560 0 0 {name=M8
W=80
L=0.5
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 530 0 0 {name=l36 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 880 560 0 0 {name=l37 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 920 590 0 0 {name=l38 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 920 560 0 0 {name=l39 sig_type=std_logic lab=avdd}
T {matched to M7} 940 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 560 0 0 {name=R1
W=1
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 530 0 0 {name=l40 sig_type=std_logic lab=x1p}
C {devices/lab_pin.sym} 1200 590 0 0 {name=l41 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 1180 560 0 0 {name=l42 sig_type=std_logic lab=avss}
T {nulling resistor, above 1/gm of M5 so that its zero adds phase lead} 1240 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 560 0 0 {name=R2
W=1
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 530 0 0 {name=l43 sig_type=std_logic lab=x1n}
C {devices/lab_pin.sym} 1500 590 0 0 {name=l44 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 1480 560 0 0 {name=l45 sig_type=std_logic lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 820 0 0 {name=C1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 790 0 0 {name=l46 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 0 850 0 0 {name=l47 sig_type=std_logic lab=outp}
T {Miller capacitor, bottom plate on the output} 40 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 820 0 0 {name=C2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 790 0 0 {name=l48 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 300 850 0 0 {name=l49 sig_type=std_logic lab=outn}
C {sky130_fd_pr/res_high_po.sym} 600 820 0 0 {name=R3
W=1
L=121.8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 790 0 0 {name=l50 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 600 850 0 0 {name=l51 sig_type=std_logic lab=cms}
C {devices/lab_pin.sym} 580 820 0 0 {name=l52 sig_type=std_logic lab=avss}
T {output CM sense, 40 kOhm per side} 640 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 820 0 0 {name=R4
W=1
L=121.8
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 790 0 0 {name=l53 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 900 850 0 0 {name=l54 sig_type=std_logic lab=cms}
C {devices/lab_pin.sym} 880 820 0 0 {name=l55 sig_type=std_logic lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 820 0 0 {name=C3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 790 0 0 {name=l56 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1200 850 0 0 {name=l57 sig_type=std_logic lab=cms}
T {sense bypass, cancels the pole of the sense resistors on the gate of M12} 1240 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 820 0 0 {name=C4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 790 0 0 {name=l58 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1500 850 0 0 {name=l59 sig_type=std_logic lab=cms}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1080 0 0 {name=M9
W=32
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 1050 0 0 {name=l60 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} -20 1080 0 0 {name=l61 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 1110 0 0 {name=l62 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 20 1080 0 0 {name=l63 sig_type=std_logic lab=avdd}
T {CMFB tail} 40 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1080 0 0 {name=M12
W=16
L=0.5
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
C {devices/lab_pin.sym} 320 1050 0 0 {name=l64 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 280 1080 0 0 {name=l65 sig_type=std_logic lab=cms}
C {devices/lab_pin.sym} 320 1110 0 0 {name=l66 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 320 1080 0 0 {name=l67 sig_type=std_logic lab=avdd}
T {CMFB pair} 340 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1080 0 0 {name=M13
W=16
L=0.5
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
C {devices/lab_pin.sym} 620 1050 0 0 {name=l68 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 580 1080 0 0 {name=l69 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 620 1110 0 0 {name=l70 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 620 1080 0 0 {name=l71 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1080 0 0 {name=M14
W=2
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
C {devices/lab_pin.sym} 920 1050 0 0 {name=l72 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 880 1080 0 0 {name=l73 sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 920 1110 0 0 {name=l74 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 920 1080 0 0 {name=l75 sig_type=std_logic lab=avss}
T {diode for the loads, 1/2.5 of M3 so that it takes half the CMFB tail} 940 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1080 0 0 {name=M15
W=2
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
C {devices/lab_pin.sym} 1220 1050 0 0 {name=l76 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 1180 1080 0 0 {name=l77 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 1220 1110 0 0 {name=l78 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1220 1080 0 0 {name=l79 sig_type=std_logic lab=avss}
T {balances M14} 1240 1120 0 0 0.2 0.2 {}
