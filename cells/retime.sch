v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -800 0 0 {name=p0 lab=d}
C {devices/iopin.sym} -400 -760 0 0 {name=p1 lab=ck}
C {devices/iopin.sym} -400 -720 0 0 {name=p2 lab=q}
C {devices/iopin.sym} -400 -680 0 0 {name=p3 lab=qb}
C {devices/iopin.sym} -400 -640 0 0 {name=p4 lab=dvdd}
C {devices/iopin.sym} -400 -600 0 0 {name=p5 lab=dvss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=MP1
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l1 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l2 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l3 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l4 sig_type=std_logic lab=dvdd}
T {local inverted clock} 140 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -600 0 0 {name=MN1
W=0.64
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -630 0 1 {name=l5 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 540 -600 0 0 {name=l6 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 580 -570 0 1 {name=l7 sig_type=std_logic lab=dvss}
C {devices/lab_pin.sym} 580 -600 0 1 {name=l8 sig_type=std_logic lab=dvss}
T {local inverted clock} 500 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 -600 0 0 {name=MN2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 940 -630 0 1 {name=l9 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 900 -600 0 0 {name=l10 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 940 -570 0 1 {name=l11 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 940 -600 0 1 {name=l12 sig_type=std_logic lab=dvss}
T {master input gate} 860 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -600 0 0 {name=MP2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 -630 0 1 {name=l13 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1260 -600 0 0 {name=l14 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 1300 -570 0 1 {name=l15 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 1300 -600 0 1 {name=l16 sig_type=std_logic lab=dvdd}
T {master input gate} 1220 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -600 0 0 {name=MP3
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 -630 0 1 {name=l17 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 1620 -600 0 0 {name=l18 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1660 -570 0 1 {name=l19 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1660 -600 0 1 {name=l20 sig_type=std_logic lab=dvdd}
T {master inverter} 1580 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -600 0 0 {name=MN3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -630 0 1 {name=l21 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1980 -600 0 0 {name=l22 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 2020 -570 0 1 {name=l23 sig_type=std_logic lab=dvss}
C {devices/lab_pin.sym} 2020 -600 0 1 {name=l24 sig_type=std_logic lab=dvss}
T {master inverter} 1940 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MP4
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l25 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l26 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l27 sig_type=std_logic lab=mbb}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l28 sig_type=std_logic lab=dvdd}
T {master second inverter} 140 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -300 0 0 {name=MN4
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -330 0 1 {name=l29 sig_type=std_logic lab=mbb}
C {devices/lab_pin.sym} 540 -300 0 0 {name=l30 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 580 -270 0 1 {name=l31 sig_type=std_logic lab=dvss}
C {devices/lab_pin.sym} 580 -300 0 1 {name=l32 sig_type=std_logic lab=dvss}
T {master second inverter} 500 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 -300 0 0 {name=MN5
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 940 -330 0 1 {name=l33 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 900 -300 0 0 {name=l34 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 940 -270 0 1 {name=l35 sig_type=std_logic lab=mbb}
C {devices/lab_pin.sym} 940 -300 0 1 {name=l36 sig_type=std_logic lab=dvss}
T {master keeper gate, shut while the input gate is open} 860 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -300 0 0 {name=MP5
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 -330 0 1 {name=l37 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1260 -300 0 0 {name=l38 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1300 -270 0 1 {name=l39 sig_type=std_logic lab=mbb}
C {devices/lab_pin.sym} 1300 -300 0 1 {name=l40 sig_type=std_logic lab=dvdd}
T {master keeper gate} 1220 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -300 0 0 {name=MP6
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 -330 0 1 {name=l41 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 1620 -300 0 0 {name=l42 sig_type=std_logic lab=mbb}
C {devices/lab_pin.sym} 1660 -270 0 1 {name=l43 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1660 -300 0 1 {name=l44 sig_type=std_logic lab=dvdd}
T {slave set gate} 1580 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=MP7
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -330 0 1 {name=l45 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l46 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 2020 -270 0 1 {name=l47 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 2020 -300 0 1 {name=l48 sig_type=std_logic lab=dvdd}
T {slave set gate} 1940 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MN6
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l49 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 180 0 0 0 {name=l50 sig_type=std_logic lab=mbb}
C {devices/lab_pin.sym} 220 30 0 1 {name=l51 sig_type=std_logic lab=xs}
C {devices/lab_pin.sym} 220 0 0 1 {name=l52 sig_type=std_logic lab=dvss}
T {slave set gate, same stack as reset for equal delay. LVT to cut clock-to-switch at ss_cold} 140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 0 0 0 {name=MN7
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -30 0 1 {name=l53 sig_type=std_logic lab=xs}
C {devices/lab_pin.sym} 540 0 0 0 {name=l54 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 580 30 0 1 {name=l55 sig_type=std_logic lab=dvss}
C {devices/lab_pin.sym} 580 0 0 1 {name=l56 sig_type=std_logic lab=dvss}
T {slave set gate, clock at the bottom} 500 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 0 0 0 {name=MP8
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 940 -30 0 1 {name=l57 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 900 0 0 0 {name=l58 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 940 30 0 1 {name=l59 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 940 0 0 1 {name=l60 sig_type=std_logic lab=dvdd}
T {slave reset gate} 860 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=MP9
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l61 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l62 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l63 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l64 sig_type=std_logic lab=dvdd}
T {slave reset gate} 1220 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 0 0 0 {name=MN8
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 -30 0 1 {name=l65 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l66 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1660 30 0 1 {name=l67 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 1660 0 0 1 {name=l68 sig_type=std_logic lab=dvss}
T {slave reset gate} 1580 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=MN9
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l69 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l70 sig_type=std_logic lab=ckn}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l71 sig_type=std_logic lab=dvss}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l72 sig_type=std_logic lab=dvss}
T {slave reset gate, clock at the bottom} 1940 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=MP10
W=4.2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 270 0 1 {name=l73 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 180 300 0 0 {name=l74 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 220 330 0 1 {name=l75 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 220 300 0 1 {name=l76 sig_type=std_logic lab=dvdd}
T {strong pull-up, the rising output leads. Sized with the pull-down to keep the crossing near 0.8 dvdd} 140 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 300 0 0 {name=MP11
W=4.2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 270 0 1 {name=l77 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 540 300 0 0 {name=l78 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 580 330 0 1 {name=l79 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 580 300 0 1 {name=l80 sig_type=std_logic lab=dvdd}
T {strong pull-up} 500 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 300 0 0 {name=MN10
W=2.52
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 940 270 0 1 {name=l81 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 900 300 0 0 {name=l82 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 940 330 0 1 {name=l83 sig_type=std_logic lab=xq}
C {devices/lab_pin.sym} 940 300 0 1 {name=l84 sig_type=std_logic lab=dvss}
T {pull-down stack, the falling output waits for the rising one. LVT and wide so the falling edge ends soon after the crossing} 860 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 300 0 0 {name=MN11
W=2.52
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 270 0 1 {name=l85 sig_type=std_logic lab=xq}
C {devices/lab_pin.sym} 1260 300 0 0 {name=l86 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1300 330 0 1 {name=l87 sig_type=std_logic lab=dvss}
C {devices/lab_pin.sym} 1300 300 0 1 {name=l88 sig_type=std_logic lab=dvss}
T {pull-down stack} 1220 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 300 0 0 {name=MP12
W=4.2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 270 0 1 {name=l89 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l90 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 1660 330 0 1 {name=l91 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1660 300 0 1 {name=l92 sig_type=std_logic lab=dvdd}
T {strong pull-up} 1580 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MP13
W=4.2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l93 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l94 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l95 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l96 sig_type=std_logic lab=dvdd}
T {strong pull-up} 1940 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 600 0 0 {name=MN12
W=2.52
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 570 0 1 {name=l97 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 180 600 0 0 {name=l98 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 220 630 0 1 {name=l99 sig_type=std_logic lab=xqb}
C {devices/lab_pin.sym} 220 600 0 1 {name=l100 sig_type=std_logic lab=dvss}
T {pull-down stack} 140 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 600 0 0 {name=MN13
W=2.52
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 580 570 0 1 {name=l101 sig_type=std_logic lab=xqb}
C {devices/lab_pin.sym} 540 600 0 0 {name=l102 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 580 630 0 1 {name=l103 sig_type=std_logic lab=dvss}
C {devices/lab_pin.sym} 580 600 0 1 {name=l104 sig_type=std_logic lab=dvss}
T {pull-down stack} 500 660 0 0 0.2 0.2 {}
T {The falling output of the NAND pair waits for the rising one, so q and qb cross high and both switches conduct at the crossing.
The DAC current settles only when the falling edge has ended, because the switch overlap carries that edge into the output.} -400 -1000 0 0 0.3 0.3 {}
