v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p0 lab=sump}
C {devices/iopin.sym} -400 -240 0 0 {name=p1 lab=sumn}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=refp}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=refn}
C {devices/iopin.sym} -400 -360 0 0 {name=p4 lab=ckb}
C {devices/iopin.sym} -400 -400 0 0 {name=p5 lab=q}
C {devices/iopin.sym} -400 -440 0 0 {name=p6 lab=qb}
C {devices/iopin.sym} -400 -480 0 0 {name=p7 lab=vbn}
C {devices/iopin.sym} -400 -520 0 0 {name=p8 lab=vbnc}
C {devices/iopin.sym} -400 -560 0 0 {name=p9 lab=avdd}
C {devices/iopin.sym} -400 -600 0 0 {name=p10 lab=avss}
T {PREAMP TAIL BIAS} 0 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MBN
L=10
W=20
nf=1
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=bc}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=avss}
T {I_u unit} 50 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MBC
L=0.5
W=20
nf=1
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
C {devices/lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=bc}
C {devices/lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=avss}
T {unit cascode} 470 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MBD
L=1
W=32
nf=4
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
C {devices/lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 820 0 0 1 {name=l10 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=avdd}
T {low current density, so the tails
stay saturated with 0.2 V at
ss_cold and 0.67 V input CM} 890 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MTS
L=1
W=288
nf=36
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
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l14 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l15 sig_type=std_logic lab=ts}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=avdd}
T {9 I_u, pair of sump and refp} 1310 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MTR
L=1
W=288
nf=36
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
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l17 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1660 0 0 1 {name=l18 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l19 sig_type=std_logic lab=tr}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l20 sig_type=std_logic lab=avdd}
T {9 I_u, pair of sumn and refn} 1730 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 0 0 0 {name=MKP
L=1
W=16
nf=2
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
C {devices/lab_pin.sym} 2540 -30 0 0 {name=lkp1 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2500 0 0 1 {name=lkp2 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2540 30 0 0 {name=lkp3 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 2540 0 0 0 {name=lkp4 sig_type=std_logic lab=avdd}
T {half a unit for the bleed bias} 2570 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 0 0 0 {name=MKD
L=2
W=2
nf=1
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
C {devices/lab_pin.sym} 2960 -30 0 0 {name=lkd1 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 2920 0 0 1 {name=lkd2 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 2960 30 0 0 {name=lkd3 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 2960 0 0 0 {name=lkd4 sig_type=std_logic lab=avss}
T {bleed diode, the bleeds' own length,
so that they carry five times its current} 2990 40 0 0 0.25 0.25 {}
T {PREAMP} 0 200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=M1
L=0.5
W=26
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 230 0 0 {name=l21 sig_type=std_logic lab=ts}
C {devices/lab_pin.sym} -20 260 0 1 {name=l22 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 20 290 0 0 {name=l23 sig_type=std_logic lab=ox}
C {devices/lab_pin.sym} 20 260 0 0 {name=l24 sig_type=std_logic lab=ts}
T {lvt, weak inversion, own well. These gates
load the summing node, whose pole counts in
the loop delay, so L is short. W*L = 13 um2
gives 3 mV of Vt mismatch per device, so the
four set about 6 mV of the input offset. Each
2 um more W costs about 0.0012 T of direct
delay at ss_hot.} 50 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 260 0 0 {name=M2
L=0.5
W=26
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 440 230 0 0 {name=l25 sig_type=std_logic lab=ts}
C {devices/lab_pin.sym} 400 260 0 1 {name=l26 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} 440 290 0 0 {name=l27 sig_type=std_logic lab=oy}
C {devices/lab_pin.sym} 440 260 0 0 {name=l28 sig_type=std_logic lab=ts}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 260 0 0 {name=M3
L=0.5
W=26
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 860 230 0 0 {name=l29 sig_type=std_logic lab=tr}
C {devices/lab_pin.sym} 820 260 0 1 {name=l30 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} 860 290 0 0 {name=l31 sig_type=std_logic lab=ox}
C {devices/lab_pin.sym} 860 260 0 0 {name=l32 sig_type=std_logic lab=tr}
T {each pair compares a summing
node with its tap, so it sits
near balance at the trip point} 890 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 260 0 0 {name=M4
L=0.5
W=26
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 230 0 0 {name=l33 sig_type=std_logic lab=tr}
C {devices/lab_pin.sym} 1240 260 0 1 {name=l34 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 1280 290 0 0 {name=l35 sig_type=std_logic lab=oy}
C {devices/lab_pin.sym} 1280 260 0 0 {name=l36 sig_type=std_logic lab=tr}
C {sky130_fd_pr/res_high_po.sym} 0 520 0 0 {name=RLX
W=1
L=25.21
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 490 0 0 {name=l37 sig_type=std_logic lab=ox}
C {devices/lab_pin.sym} 0 550 0 0 {name=l38 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} -20 520 0 1 {name=l39 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 520 0 0 {name=MKX
L=2
W=10
nf=1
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
C {devices/lab_pin.sym} 1700 490 0 0 {name=lkx1 sig_type=std_logic lab=ox}
C {devices/lab_pin.sym} 1660 520 0 1 {name=lkx2 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 1700 550 0 0 {name=lkx3 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1700 520 0 0 {name=lkx4 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 520 0 0 {name=MKY
L=2
W=10
nf=1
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
C {devices/lab_pin.sym} 2120 490 0 0 {name=lky1 sig_type=std_logic lab=oy}
C {devices/lab_pin.sym} 2080 520 0 1 {name=lky2 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 2120 550 0 0 {name=lky3 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 2120 520 0 0 {name=lky4 sig_type=std_logic lab=avss}
T {bleed, 2.5 of each node's 9 I_u, so that the
load keeps 0.31 V of CM at twice the gm} 1680 600 0 0 0.25 0.25 {}
T {8.6k: 6.5 I_u gives 0.32 V CM and a gain
near 2.4. No load capacitor, because the
preamp lag adds to the direct DAC path's
loop delay.} 50 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 420 520 0 0 {name=RLY
W=1
L=25.21
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 490 0 0 {name=l40 sig_type=std_logic lab=oy}
C {devices/lab_pin.sym} 420 550 0 0 {name=l41 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 400 520 0 1 {name=l42 sig_type=std_logic lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 520 0 0 {name=CNX model=cap_mim_m3_1 W=1.55 L=1.55 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 490 0 0 {name=l43 sig_type=std_logic lab=ox}
C {devices/lab_pin.sym} 840 550 0 0 {name=l44 sig_type=std_logic lab=ckb}
T {ckb falls as the latch tail turns on, so
these cancel the common-mode charge that the
tail pushes into ox and oy through M5 and M6.
Without them the kick reaches the shared
summing node and moves the outer thresholds
by up to half an LSB at ff_hot. 1.55 um is
the smallest side that holds ff_hot at
0.064 LSB, because each fF adds preamp lag.} 890 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 520 0 0 {name=CNY model=cap_mim_m3_1 W=1.55 L=1.55 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 490 0 0 {name=l45 sig_type=std_logic lab=oy}
C {devices/lab_pin.sym} 1260 550 0 0 {name=l46 sig_type=std_logic lab=ckb}
T {STRONGARM, TAIL ON WHILE CKB IS LOW} 0 720 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MT
L=0.15
W=8
nf=1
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
C {devices/lab_pin.sym} 20 750 0 0 {name=l47 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} -20 780 0 1 {name=l48 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 20 810 0 0 {name=l49 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 20 780 0 0 {name=l50 sig_type=std_logic lab=avdd}
T {clocked tail, wide enough that the
regular-Vt pair decides in 2 ns at ss_cold} 50 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 780 0 0 {name=M5
L=0.5
W=8
nf=1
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
C {devices/lab_pin.sym} 440 750 0 0 {name=l51 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 400 780 0 1 {name=l52 sig_type=std_logic lab=ox}
C {devices/lab_pin.sym} 440 810 0 0 {name=l53 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 440 780 0 0 {name=l54 sig_type=std_logic lab=tl}
T {Regular Vt on purpose. An lvt pair at the
preamp's 0.31 V CM has about 1 V of overdrive,
so the first latch phase had a gain near 1 and
the mismatch of M7 and M8 reached the input
undivided. Regular Vt divides it by four and
matches twice as well. These gates are most
of the preamp load, so the pair stays narrow.} 470 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 780 0 0 {name=M6
L=0.5
W=8
nf=1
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
C {devices/lab_pin.sym} 860 750 0 0 {name=l55 sig_type=std_logic lab=tl}
C {devices/lab_pin.sym} 820 780 0 1 {name=l56 sig_type=std_logic lab=oy}
C {devices/lab_pin.sym} 860 810 0 0 {name=l57 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 860 780 0 0 {name=l58 sig_type=std_logic lab=tl}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=M7
L=0.15
W=4
nf=1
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
C {devices/lab_pin.sym} 20 1010 0 0 {name=l59 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} -20 1040 0 1 {name=l60 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l61 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l62 sig_type=std_logic lab=avdd}
T {latch} 50 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1040 0 0 {name=M8
L=0.15
W=4
nf=1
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
C {devices/lab_pin.sym} 440 1010 0 0 {name=l63 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 400 1040 0 1 {name=l64 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 440 1070 0 0 {name=l65 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 440 1040 0 0 {name=l66 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 1040 0 0 {name=M9
L=0.15
W=2
nf=1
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
C {devices/lab_pin.sym} 860 1010 0 0 {name=l67 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 820 1040 0 1 {name=l68 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 860 1070 0 0 {name=l69 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 860 1040 0 0 {name=l70 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1040 0 0 {name=M10
L=0.15
W=2
nf=1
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
C {devices/lab_pin.sym} 1280 1010 0 0 {name=l71 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1240 1040 0 1 {name=l72 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 1280 1070 0 0 {name=l73 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1280 1040 0 0 {name=l74 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MR1
L=0.15
W=1
nf=1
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
C {devices/lab_pin.sym} 20 1270 0 0 {name=l75 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} -20 1300 0 1 {name=l76 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l77 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l78 sig_type=std_logic lab=avss}
T {reset to avss} 50 1340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1300 0 0 {name=MR2
L=0.15
W=1
nf=1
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
C {devices/lab_pin.sym} 440 1270 0 0 {name=l79 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 400 1300 0 1 {name=l80 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 440 1330 0 0 {name=l81 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 440 1300 0 0 {name=l82 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 840 1300 0 0 {name=MR3
L=0.15
W=1
nf=1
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
C {devices/lab_pin.sym} 860 1270 0 0 {name=l83 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 820 1300 0 1 {name=l84 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 860 1330 0 0 {name=l85 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 860 1300 0 0 {name=l86 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1300 0 0 {name=MR4
L=0.15
W=1
nf=1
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
C {devices/lab_pin.sym} 1280 1270 0 0 {name=l87 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1240 1300 0 1 {name=l88 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1280 1330 0 0 {name=l89 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1280 1300 0 0 {name=l90 sig_type=std_logic lab=avss}
T {BUFFERS AND NAND SR LATCH} 0 1500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=MPIop
L=0.15
W=1
nf=1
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
C {devices/lab_pin.sym} 20 1530 0 0 {name=l91 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} -20 1560 0 1 {name=l92 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 20 1590 0 0 {name=l93 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 20 1560 0 0 {name=l94 sig_type=std_logic lab=avdd}
T {equal loads on op and on, so the
latch state cannot steer the next
decision (hysteresis)} 50 1600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1560 0 0 {name=MNIop
L=0.15
W=0.5
nf=1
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
C {devices/lab_pin.sym} 440 1530 0 0 {name=l95 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 400 1560 0 1 {name=l96 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 440 1590 0 0 {name=l97 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 440 1560 0 0 {name=l98 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 840 1560 0 0 {name=MPIon
L=0.15
W=1
nf=1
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
C {devices/lab_pin.sym} 860 1530 0 0 {name=l99 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 820 1560 0 1 {name=l100 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 860 1590 0 0 {name=l101 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 860 1560 0 0 {name=l102 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1560 0 0 {name=MNIon
L=0.15
W=0.5
nf=1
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
C {devices/lab_pin.sym} 1280 1530 0 0 {name=l103 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 1240 1560 0 1 {name=l104 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1280 1590 0 0 {name=l105 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1280 1560 0 0 {name=l106 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1820 0 0 {name=MPA1
L=0.15
W=1
nf=1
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
C {devices/lab_pin.sym} 20 1790 0 0 {name=l107 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} -20 1820 0 1 {name=l108 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 20 1850 0 0 {name=l109 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 20 1820 0 0 {name=l110 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 1820 0 0 {name=MPA2
L=0.15
W=1
nf=1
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
C {devices/lab_pin.sym} 440 1790 0 0 {name=l111 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 400 1820 0 1 {name=l112 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 440 1850 0 0 {name=l113 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 440 1820 0 0 {name=l114 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 1820 0 0 {name=MNA1
L=0.15
W=1
nf=1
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
C {devices/lab_pin.sym} 860 1790 0 0 {name=l115 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 820 1820 0 1 {name=l116 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 860 1850 0 0 {name=l117 sig_type=std_logic lab=nA}
C {devices/lab_pin.sym} 860 1820 0 0 {name=l118 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1820 0 0 {name=MNA2
L=0.15
W=1
nf=1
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
C {devices/lab_pin.sym} 1280 1790 0 0 {name=l119 sig_type=std_logic lab=nA}
C {devices/lab_pin.sym} 1240 1820 0 1 {name=l120 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1280 1850 0 0 {name=l121 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1280 1820 0 0 {name=l122 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2080 0 0 {name=MPB1
L=0.15
W=1
nf=1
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
C {devices/lab_pin.sym} 20 2050 0 0 {name=l123 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} -20 2080 0 1 {name=l124 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 20 2110 0 0 {name=l125 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 20 2080 0 0 {name=l126 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 2080 0 0 {name=MPB2
L=0.15
W=1
nf=1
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
C {devices/lab_pin.sym} 440 2050 0 0 {name=l127 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 400 2080 0 1 {name=l128 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 440 2110 0 0 {name=l129 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 440 2080 0 0 {name=l130 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 2080 0 0 {name=MNB1
L=0.15
W=1
nf=1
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
C {devices/lab_pin.sym} 860 2050 0 0 {name=l131 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 820 2080 0 1 {name=l132 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 860 2110 0 0 {name=l133 sig_type=std_logic lab=nB}
C {devices/lab_pin.sym} 860 2080 0 0 {name=l134 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2080 0 0 {name=MNB2
L=0.15
W=1
nf=1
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
C {devices/lab_pin.sym} 1280 2050 0 0 {name=l135 sig_type=std_logic lab=nB}
C {devices/lab_pin.sym} 1240 2080 0 1 {name=l136 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1280 2110 0 0 {name=l137 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 1280 2080 0 0 {name=l138 sig_type=std_logic lab=avss}
