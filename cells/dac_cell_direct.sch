v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -800 0 0 {name=p0 lab=outp}
C {devices/iopin.sym} -400 -760 0 0 {name=p1 lab=outn}
C {devices/iopin.sym} -400 -720 0 0 {name=p2 lab=d}
C {devices/iopin.sym} -400 -680 0 0 {name=p3 lab=db}
C {devices/iopin.sym} -400 -640 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} -400 -600 0 0 {name=p5 lab=vbnc}
C {devices/iopin.sym} -400 -560 0 0 {name=p6 lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -600 0 0 {name=M1
W=30.62
L=10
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
C {devices/lab_pin.sym} 220 -630 0 1 {name=l1 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l2 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l3 sig_type=std_logic lab=avss}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l4 sig_type=std_logic lab=avss}
T {unit sink, 1.531 times the main unit, so the direct path gives k0 = 0.38193 at the node scale of the summer} 140 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -600 0 0 {name=M2
W=30.62
L=0.5
nf=2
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
C {devices/lab_pin.sym} 580 -630 0 1 {name=l21 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 540 -600 0 0 {name=l22 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 580 -570 0 1 {name=l23 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 580 -600 0 1 {name=l24 sig_type=std_logic lab=avss}
T {cascode on vbnc at the bias replica density in two fingers. Its knee sits below the 0.30 V compliance limit} 500 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 -600 0 0 {name=M3
W=2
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
C {devices/lab_pin.sym} 940 -630 0 1 {name=l5 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 900 -600 0 0 {name=l6 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 940 -570 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 940 -600 0 1 {name=l8 sig_type=std_logic lab=avss}
T {steering switch, d high sinks from outp. LVT so both switches still conduct at the crossing at ss_cold} 860 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 -600 0 0 {name=M4
W=2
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
C {devices/lab_pin.sym} 1300 -630 0 1 {name=l9 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1260 -600 0 0 {name=l10 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 1300 -570 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1300 -600 0 1 {name=l12 sig_type=std_logic lab=avss}
T {steering switch, W=2 so the tail recovers from the gate kick in time} 1220 -540 0 0 0.2 0.2 {}
