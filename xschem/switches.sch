v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Segment switches and cascodes} -100 -1000 0 0 0.5 0.5 {}
T {switches W 24 L 0.15 nf 4, under 50 mV at 100 uA
with 0.26 V overdrive at ss_cold
all three alike, so n stays put} 1300 -790 0 0 0.25 0.25 {}
T {cascodes, 64 divider unit cells in parallel,
the same device the divider presents} 1300 -560 0 0 0.25 0.25 {}
T {estimated wire loads, and n from the core's edge to its switches} 1300 -380 0 0 0.25 0.25 {}
N 320 -840 320 -750 {lab=n[15:0] bus=true}
N 320 -720 440 -720 {lab=vdd}
N 720 -840 720 -750 {lab=n[15:0] bus=true}
N 720 -720 840 -720 {lab=vdd}
N 1120 -840 1120 -750 {lab=n[15:0] bus=true}
N 1120 -720 1240 -720 {lab=vdd}
N 200 -840 320 -840 {lab=n[15:0] bus=true}
N 320 -840 720 -840 {lab=n[15:0] bus=true}
N 720 -840 1120 -840 {lab=n[15:0] bus=true}
N 320 -690 320 -620 {lab=a[15:0] bus=true}
N 320 -620 320 -550 {lab=a[15:0] bus=true}
N 320 -520 440 -520 {lab=vdd}
N 320 -490 320 -420 {lab=out}
N 320 -420 320 -390 {lab=out}
N 1120 -690 1120 -620 {lab=c[15:0] bus=true}
N 1120 -620 1120 -550 {lab=c[15:0] bus=true}
N 1120 -520 1240 -520 {lab=vdd}
N 1120 -490 1120 -420 {lab=dump}
N 1120 -420 1120 -390 {lab=dump}
N 720 -690 720 -420 {lab=div}
N 720 -420 720 -390 {lab=div}
C {devices/iopin.sym} -20 -880 0 0 {name=p1 lab=vdd}
C {devices/ipin.sym} -20 -840 0 0 {name=p2 lab=vbc}
C {devices/opin.sym} -20 -800 0 0 {name=p3 lab=out}
C {devices/opin.sym} -20 -760 0 0 {name=p4 lab=dump}
C {devices/opin.sym} -20 -720 0 0 {name=p5 lab=div}
C {devices/ipin.sym} -20 -680 0 0 {name=p6 lab=n[15:0]}
C {devices/ipin.sym} -20 -640 0 0 {name=p7 lab=gout[15:0]}
C {devices/ipin.sym} -20 -600 0 0 {name=p8 lab=gdiv[15:0]}
C {devices/ipin.sym} -20 -560 0 0 {name=p9 lab=gdump[15:0]}
C {sky130_fd_pr/pfet_01v8.sym} 300 -720 0 0 {name=MSO[15:0]
W=24
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -720 0 0 {name=l1 sig_type=std_logic lab=gout[15:0]}
C {devices/lab_pin.sym} 440 -720 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 -720 0 0 {name=MSD[15:0]
W=24
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -720 0 0 {name=l3 sig_type=std_logic lab=gdiv[15:0]}
C {devices/lab_pin.sym} 840 -720 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -720 0 0 {name=MSX[15:0]
W=24
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -720 0 0 {name=l5 sig_type=std_logic lab=gdump[15:0]}
C {devices/lab_pin.sym} 1240 -720 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 -840 0 0 {name=l7 sig_type=std_logic lab=n[15:0]}
C {sky130_fd_pr/pfet_01v8.sym} 300 -520 0 0 {name=MCO[15:0]
W=3
L=3
nf=1
mult=64
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -620 0 1 {name=l8 sig_type=std_logic lab=a[15:0]}
C {devices/lab_pin.sym} 280 -520 0 0 {name=l9 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 440 -520 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -420 0 1 {name=l11 sig_type=std_logic lab=out}
C {devices/capa.sym} 320 -360 0 0 {name=C_wire_out
m=1
value=200f}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -520 0 0 {name=MCX[15:0]
W=3
L=3
nf=1
mult=64
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -620 0 1 {name=l13 sig_type=std_logic lab=c[15:0]}
C {devices/lab_pin.sym} 1080 -520 0 0 {name=l14 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1240 -520 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -420 0 1 {name=l16 sig_type=std_logic lab=dump}
C {devices/capa.sym} 1120 -360 0 0 {name=C_wire_dump
m=1
value=200f}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -420 0 1 {name=l18 sig_type=std_logic lab=div}
C {devices/capa.sym} 720 -360 0 0 {name=C_wire_div
m=1
value=100f}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/capa.sym} 160 -900 0 0 {name=C_wire_n[15:0]
m=1
value=20f}
C {devices/lab_pin.sym} 160 -930 0 1 {name=l20 sig_type=std_logic lab=n[15:0]}
C {devices/lab_pin.sym} 160 -870 0 1 {name=l21 sig_type=std_logic lab=vdd}
