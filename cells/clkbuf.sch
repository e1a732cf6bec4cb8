v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p0 lab=clk}
C {devices/iopin.sym} -400 -240 0 0 {name=p1 lab=ck}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=ckb}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=dvdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p4 lab=dvss}
T {INVERTER CHAIN} 0 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA
L=0.15
W=1.2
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=dvdd}
T {input stage
P/N 2.4 for equal edges} 50 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MNA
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
C {devices/lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=dvss}
C {devices/lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=dvss}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MPB
L=0.15
W=2.4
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
C {devices/lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 820 0 0 1 {name=l10 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=dvdd}
T {P/N 2.4 for equal edges} 890 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MNB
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
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l14 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l15 sig_type=std_logic lab=dvss}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=dvss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MPC
L=0.15
W=7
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
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l17 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 1660 0 0 1 {name=l18 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l19 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l20 sig_type=std_logic lab=dvdd}
T {drives 7 comparator clocks
P/N 2.4 for equal edges} 1730 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MNC
L=0.15
W=3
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
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l21 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 2080 0 0 1 {name=l22 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l23 sig_type=std_logic lab=dvss}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l24 sig_type=std_logic lab=dvss}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MPD
L=0.15
W=2.4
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
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} -20 260 0 1 {name=l26 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 20 290 0 0 {name=l27 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 20 260 0 0 {name=l28 sig_type=std_logic lab=dvdd}
T {P/N 2.4 for equal edges} 50 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 260 0 0 {name=MND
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
C {devices/lab_pin.sym} 440 230 0 0 {name=l29 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 400 260 0 1 {name=l30 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 440 290 0 0 {name=l31 sig_type=std_logic lab=dvss}
C {devices/lab_pin.sym} 440 260 0 0 {name=l32 sig_type=std_logic lab=dvss}
C {sky130_fd_pr/pfet_01v8.sym} 840 260 0 0 {name=MPE
L=0.15
W=7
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
C {devices/lab_pin.sym} 860 230 0 0 {name=l33 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 820 260 0 1 {name=l34 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 860 290 0 0 {name=l35 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 860 260 0 0 {name=l36 sig_type=std_logic lab=dvdd}
T {drives 14 retimes and the DWA
P/N 2.4 for equal edges} 890 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 260 0 0 {name=MNE
L=0.15
W=3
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
C {devices/lab_pin.sym} 1280 230 0 0 {name=l37 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1240 260 0 1 {name=l38 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 1280 290 0 0 {name=l39 sig_type=std_logic lab=dvss}
C {devices/lab_pin.sym} 1280 260 0 0 {name=l40 sig_type=std_logic lab=dvss}
C {devices/capa.sym} 0 520 0 0 {name=CWCK
m=1
value=60f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 490 0 0 {name=l41 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 0 550 0 0 {name=l42 sig_type=std_logic lab=dvss}
T {wire-load estimate} 50 560 0 0 0.25 0.25 {}
C {devices/capa.sym} 420 520 0 0 {name=CWCKB
m=1
value=40f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 420 490 0 0 {name=l43 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 420 550 0 0 {name=l44 sig_type=std_logic lab=dvss}
T {wire-load estimate} 470 560 0 0 0.25 0.25 {}
