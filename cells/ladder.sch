v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p0 lab=inp}
C {devices/iopin.sym} -400 -240 0 0 {name=p1 lab=inn}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=vcmo}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=vbp}
C {devices/iopin.sym} -400 -360 0 0 {name=p4 lab=vbpc}
C {devices/iopin.sym} -400 -400 0 0 {name=p5 lab=vbn}
C {devices/iopin.sym} -400 -440 0 0 {name=p6 lab=vbnc}
C {devices/iopin.sym} -400 -480 0 0 {name=p7 lab=tap0}
C {devices/iopin.sym} -400 -520 0 0 {name=p8 lab=tap1}
C {devices/iopin.sym} -400 -560 0 0 {name=p9 lab=tap2}
C {devices/iopin.sym} -400 -600 0 0 {name=p10 lab=tap3}
C {devices/iopin.sym} -400 -640 0 0 {name=p11 lab=tap4}
C {devices/iopin.sym} -400 -680 0 0 {name=p12 lab=tap5}
C {devices/iopin.sym} -400 -720 0 0 {name=p13 lab=tap6}
C {devices/iopin.sym} -400 -760 0 0 {name=p14 lab=avdd}
C {devices/iopin.sym} -400 -800 0 0 {name=p15 lab=avss}
T {STRING} 0 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPT
L=4
W=72
nf=9
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=avdd}
T {9 I_u = 51.4 uA} 50 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MPC
L=0.5
W=72
nf=9
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=tap6}
C {devices/lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=avdd}
T {cascode, 9 units} 470 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MNC
L=0.5
W=180
nf=9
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
C {devices/lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=tap0}
C {devices/lab_pin.sym} 820 0 0 1 {name=l10 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=avss}
T {cascode, 9 units} 890 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MNB
L=10
W=180
nf=9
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
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l14 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l15 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=avss}
T {equal to the top source,
so no string current
reaches the replica} 1310 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 260 0 0 {name=RL6
W=8
L=23.454
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 230 0 0 {name=l17 sig_type=std_logic lab=tap6}
C {devices/lab_pin.sym} 0 290 0 0 {name=l18 sig_type=std_logic lab=tap5}
C {devices/lab_pin.sym} -20 260 0 1 {name=l19 sig_type=std_logic lab=avss}
T {1000 ohm: 9 I_u gives
A*0.8/7 = 51.4 mV per tap} 50 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 420 260 0 0 {name=RL5
W=8
L=23.454
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 230 0 0 {name=l20 sig_type=std_logic lab=tap5}
C {devices/lab_pin.sym} 420 290 0 0 {name=l21 sig_type=std_logic lab=tap4}
C {devices/lab_pin.sym} 400 260 0 1 {name=l22 sig_type=std_logic lab=avss}
C {sky130_fd_pr/res_high_po.sym} 840 260 0 0 {name=RL4
W=8
L=23.454
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 230 0 0 {name=l23 sig_type=std_logic lab=tap4}
C {devices/lab_pin.sym} 840 290 0 0 {name=l24 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} 820 260 0 1 {name=l25 sig_type=std_logic lab=avss}
C {sky130_fd_pr/res_high_po.sym} 1260 260 0 0 {name=RL3
W=8
L=23.454
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1260 230 0 0 {name=l26 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} 1260 290 0 0 {name=l27 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 1240 260 0 1 {name=l28 sig_type=std_logic lab=avss}
C {sky130_fd_pr/res_high_po.sym} 1680 260 0 0 {name=RL2
W=8
L=23.454
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 230 0 0 {name=l29 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 1680 290 0 0 {name=l30 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 1660 260 0 1 {name=l31 sig_type=std_logic lab=avss}
C {sky130_fd_pr/res_high_po.sym} 2100 260 0 0 {name=RL1
W=8
L=23.454
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2100 230 0 0 {name=l32 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 2100 290 0 0 {name=l33 sig_type=std_logic lab=tap0}
C {devices/lab_pin.sym} 2080 260 0 1 {name=l34 sig_type=std_logic lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 780 0 0 {name=CT0 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 750 0 0 {name=l35 sig_type=std_logic lab=tap0}
C {devices/lab_pin.sym} 0 810 0 0 {name=l36 sig_type=std_logic lab=avss}
T {0.5 pF against kickback} 50 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 780 0 0 {name=CT1 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 750 0 0 {name=l37 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 420 810 0 0 {name=l38 sig_type=std_logic lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 780 0 0 {name=CT2 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 750 0 0 {name=l39 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 840 810 0 0 {name=l40 sig_type=std_logic lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 780 0 0 {name=CT3 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 750 0 0 {name=l41 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} 1260 810 0 0 {name=l42 sig_type=std_logic lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 780 0 0 {name=CT4 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 750 0 0 {name=l43 sig_type=std_logic lab=tap4}
C {devices/lab_pin.sym} 1680 810 0 0 {name=l44 sig_type=std_logic lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 780 0 0 {name=CT5 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 750 0 0 {name=l45 sig_type=std_logic lab=tap5}
C {devices/lab_pin.sym} 2100 810 0 0 {name=l46 sig_type=std_logic lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1040 0 0 {name=CT6 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1010 0 0 {name=l47 sig_type=std_logic lab=tap6}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l48 sig_type=std_logic lab=avss}
T {CM REPLICA} 0 1240 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 1300 0 0 {name=RRP
W=1
L=101.45
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l49 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l50 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} -20 1300 0 1 {name=l51 sig_type=std_logic lab=avss}
T {replica of both summer sides
at 9.2 times the resistance:
9.2 Ru} 50 1340 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 420 1300 0 0 {name=RRN
W=1
L=101.45
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 1270 0 0 {name=l52 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 420 1330 0 0 {name=l53 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} 400 1300 0 1 {name=l54 sig_type=std_logic lab=avss}
T {9.2 Ru} 470 1340 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 840 1300 0 0 {name=RR1
W=1
L=106.56
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 1270 0 0 {name=l55 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 840 1330 0 0 {name=l56 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} 820 1300 0 1 {name=l57 sig_type=std_logic lab=avss}
T {4.6 R1s} 890 1340 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1260 1300 0 0 {name=RR2
W=1
L=387.66
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1260 1270 0 0 {name=l58 sig_type=std_logic lab=vcmo}
C {devices/lab_pin.sym} 1260 1330 0 0 {name=l59 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} 1240 1300 0 1 {name=l60 sig_type=std_logic lab=avss}
T {4.6 R2s} 1310 1340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MRS
L=10
W=40.44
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
C {devices/lab_pin.sym} 20 1530 0 0 {name=l61 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} -20 1560 0 1 {name=l62 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 1590 0 0 {name=l63 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 20 1560 0 0 {name=l64 sig_type=std_logic lab=avss}
T {2.02 I_u = 18.6 I_u / 9.2,
the summer sinks 9.32 I_u per side} 50 1600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1560 0 0 {name=MRC
L=0.5
W=40.44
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
C {devices/lab_pin.sym} 440 1530 0 0 {name=l65 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} 400 1560 0 1 {name=l66 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 440 1590 0 0 {name=l67 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 440 1560 0 0 {name=l68 sig_type=std_logic lab=avss}
T {cascode, 2 units} 470 1600 0 0 0.25 0.25 {}
