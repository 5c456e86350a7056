v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias mirror} -300 -760 0 0 0.5 0.5 {}
T {vbp decoupling
1.8 pF} 110 -510 0 0 0.25 0.25 {}
T {reference drain from the core,
held at n by the replicas below} 480 -600 0 0 0.25 0.25 {}
T {replica switch, a tenth of a source
switch for a tenth of the current} 480 -470 0 0 0.25 0.25 {}
T {replica cascode, 6 divider cells
at 10 uA, the cascode current density} 480 -350 0 0 0.25 0.25 {}
T {two source fingers (W 14 L 2),
5 uA for the vbc generator} 940 -500 0 0 0.25 0.25 {}
T {5 uA mirror, long L for matching} 960 -40 0 0 0.25 0.25 {}
T {60 kOhm, 0.3 V at 5 uA
(source Vsd plus switch drop)} 1480 -580 0 0 0.25 0.25 {}
T {cascode replica, 3 unit cells at 5 uA
Note that vbc bottoms out at vss once
Vsg exceeds vdd - 0.3 V.} 1480 -430 0 0 0.25 0.25 {}
T {vbc decoupling
1.8 pF} 1810 -510 0 0 0.25 0.25 {}
T {vbc decoupling, 200 pF of gate
each out cascode that turns on
draws about 1 pC from vbc} 2090 -470 0 0 0.25 0.25 {}
N 320 -500 320 -470 {lab=ref}
N 320 -410 320 -380 {lab=r2}
N 320 -380 320 -350 {lab=r2}
N 320 -440 440 -440 {lab=vdd}
N 320 -320 440 -320 {lab=vdd}
N 440 -640 440 -440 {lab=vdd}
N 440 -440 440 -320 {lab=vdd}
N 320 -290 320 -220 {lab=iref}
N 100 -220 230 -220 {lab=iref}
N 230 -220 320 -220 {lab=iref}
N 100 -640 100 -590 {lab=vdd}
N 100 -530 100 -220 {lab=iref}
N 920 -640 920 -590 {lab=vdd}
N 920 -590 920 -560 {lab=vdd}
N 920 -220 920 -170 {lab=nb}
N 860 -140 880 -140 {lab=nb}
N 860 -220 860 -140 {lab=nb}
N 860 -220 920 -220 {lab=nb}
N 920 -220 1260 -220 {lab=nb}
N 1260 -220 1260 -140 {lab=nb}
N 1260 -140 1280 -140 {lab=nb}
N 920 -530 920 -300 {lab=nb}
N 920 -300 920 -220 {lab=nb}
N 920 -110 920 -60 {lab=vss}
N 920 -140 920 -110 {lab=vss}
N 1320 -110 1320 -60 {lab=vss}
N 1320 -140 1320 -110 {lab=vss}
N 900 -60 920 -60 {lab=vss}
N 920 -60 1320 -60 {lab=vss}
N 1320 -640 1320 -590 {lab=vdd}
N 1300 -640 1300 -560 {lab=vdd}
N 1320 -530 1320 -480 {lab=vs}
N 1320 -480 1320 -430 {lab=vs}
N 1260 -400 1280 -400 {lab=vbc}
N 1260 -400 1260 -300 {lab=vbc}
N 1260 -300 1320 -300 {lab=vbc}
N 1320 -370 1320 -300 {lab=vbc}
N 1320 -300 1320 -260 {lab=vbc}
N 1320 -260 1320 -170 {lab=vbc}
N 1320 -400 1440 -400 {lab=vdd}
N 1440 -640 1440 -400 {lab=vdd}
N 1800 -640 1800 -590 {lab=vdd}
N 1800 -530 1800 -260 {lab=vbc}
N 1320 -260 1800 -260 {lab=vbc}
N 100 -640 320 -640 {lab=vdd}
N 320 -640 440 -640 {lab=vdd}
N 440 -640 920 -640 {lab=vdd}
N 920 -640 1300 -640 {lab=vdd}
N 1300 -640 1320 -640 {lab=vdd}
N 1320 -640 1440 -640 {lab=vdd}
N 1440 -640 1800 -640 {lab=vdd}
C {devices/iopin.sym} -300 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -560 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -520 0 0 {name=p3 lab=iref}
C {devices/opin.sym} -300 -480 0 0 {name=p4 lab=vbc}
C {devices/iopin.sym} -300 -440 0 0 {name=p5 lab=ref}
C {sky130_fd_pr/pfet_01v8.sym} 300 -440 0 0 {name=MRS
W=2.4
L=0.15
nf=1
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
C {sky130_fd_pr/pfet_01v8.sym} 300 -320 0 0 {name=MRC
W=3
L=3
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l1 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 320 -380 0 1 {name=l2 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 280 -440 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 -320 0 0 {name=l4 sig_type=std_logic lab=vbc}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -560 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -220 0 0 {name=l5 sig_type=std_logic lab=iref}
C {sky130_fd_pr/pfet_01v8.sym} 900 -560 0 0 {name=MB
W=28
L=2
nf=2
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
C {devices/lab_pin.sym} 880 -560 0 0 {name=l6 sig_type=std_logic lab=iref}
C {sky130_fd_pr/nfet_01v8.sym} 900 -140 0 0 {name=MN1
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
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -140 0 0 {name=MN2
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
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l7 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 900 -60 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1320 -560 2 1 {name=R1
W=0.35
L=64
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -400 0 0 {name=MV
W=3
L=3
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -480 0 1 {name=l9 sig_type=std_logic lab=vs}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -560 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -260 0 1 {name=l10 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 100 -640 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2040 -400 0 0 {name=MCD
W=100
L=10
nf=10
mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -400 0 0 {name=l20 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 2060 -430 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2060 -400 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2060 -370 0 1 {name=l23 sig_type=std_logic lab=vdd}
