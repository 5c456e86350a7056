v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Range 1: group B of the reference} 2300 -760 0 0 0.5 0.5 {}
T {group B's replica, the same switch and
6.4 cells, on only in range 1, so each group
carries 5 uA at the density of a 50 uA source} 2480 -470 0 0 0.25 0.25 {}
T {two more source fingers keep the vbc
generator at 5 uA at range 1's 1.25 uA a finger;
switched at vdd, where its gate has full drive,
W 2 for a few mV at 2.5 uA} 2880 -640 0 0 0.25 0.25 {}
T {the generator keeps its 3 cells in range 1,
so vbc sits at one level in both ranges and need
not move at a range change; the cascodes' sources
then sit lower in range 1, as main-device headroom} 3280 -640 0 0 0.25 0.25 {}
T {Bias mirror} -300 -760 0 0 0.5 0.5 {}
T {vbp decoupling
1.8 pF} 110 -510 0 0 0.25 0.25 {}
T {reference drain from the core,
held at n by the replicas below} 480 -600 0 0 0.25 0.25 {}
T {replica switch at a tenth of a source's current,
W 2.6 rather than 2.4 because one narrow finger
sits higher in threshold than the switch's 6 um
fingers; ref then lands within 0.9 mV of n_i} 480 -470 0 0 0.25 0.25 {}
T {replica cascode, 6 divider cells and two
strings of 5 in series, 6.4 cells at 10 uA, so
exactly the cascodes' 1.5625 uA a cell; 6 cells
alone held ref 6 to 8 mV above n_i} 480 -350 0 0 0.25 0.25 {}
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
C {devices/iopin.sym} -300 -400 0 0 {name=p6 lab=refb}
C {devices/ipin.sym} -300 -360 0 0 {name=p7 lab=range_n}
C {sky130_fd_pr/pfet_01v8.sym} 300 -440 0 0 {name=MRS
W=2.6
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
C {sky130_fd_pr/pfet_01v8.sym} 2400 -440 0 0 {name=MRSB
W=2.6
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
C {devices/lab_pin.sym} 2420 -470 0 1 {name=lr1 sig_type=std_logic lab=refb}
C {devices/lab_pin.sym} 2420 -410 0 1 {name=lr2 sig_type=std_logic lab=r2b}
C {devices/lab_pin.sym} 2380 -440 0 0 {name=lr3 sig_type=std_logic lab=range_n}
C {devices/lab_pin.sym} 2420 -440 0 1 {name=lr4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -320 0 0 {name=MRCB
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
C {devices/lab_pin.sym} 2420 -350 0 1 {name=lr5 sig_type=std_logic lab=r2b}
C {devices/lab_pin.sym} 2420 -290 0 1 {name=lr6 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2380 -320 0 0 {name=lr7 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 2420 -320 0 1 {name=lr8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -560 0 0 {name=MSB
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -590 0 1 {name=lr9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 -530 0 1 {name=lr10 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 2780 -560 0 0 {name=lr11 sig_type=std_logic lab=range_n}
C {devices/lab_pin.sym} 2820 -560 0 1 {name=lr12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -440 0 0 {name=MBB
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
C {devices/lab_pin.sym} 2820 -470 0 1 {name=lr13 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 2820 -410 0 1 {name=lr14 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2780 -440 0 0 {name=lr15 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2820 -440 0 1 {name=lr16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 480 100 0 0 {name=MRTA0
W=3
L=3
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
C {devices/lab_pin.sym} 500 70 0 1 {name=lr101 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 500 130 0 1 {name=lr102 sig_type=std_logic lab=sa0_1}
C {devices/lab_pin.sym} 460 100 0 0 {name=lr103 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 500 100 0 1 {name=lr104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 480 220 0 0 {name=MRTA1
W=3
L=3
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
C {devices/lab_pin.sym} 500 190 0 1 {name=lr105 sig_type=std_logic lab=sa0_1}
C {devices/lab_pin.sym} 500 250 0 1 {name=lr106 sig_type=std_logic lab=sa0_2}
C {devices/lab_pin.sym} 460 220 0 0 {name=lr107 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 500 220 0 1 {name=lr108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 480 340 0 0 {name=MRTA2
W=3
L=3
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
C {devices/lab_pin.sym} 500 310 0 1 {name=lr109 sig_type=std_logic lab=sa0_2}
C {devices/lab_pin.sym} 500 370 0 1 {name=lr110 sig_type=std_logic lab=sa0_3}
C {devices/lab_pin.sym} 460 340 0 0 {name=lr111 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 500 340 0 1 {name=lr112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 480 460 0 0 {name=MRTA3
W=3
L=3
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
C {devices/lab_pin.sym} 500 430 0 1 {name=lr113 sig_type=std_logic lab=sa0_3}
C {devices/lab_pin.sym} 500 490 0 1 {name=lr114 sig_type=std_logic lab=sa0_4}
C {devices/lab_pin.sym} 460 460 0 0 {name=lr115 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 500 460 0 1 {name=lr116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 480 580 0 0 {name=MRTA4
W=3
L=3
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
C {devices/lab_pin.sym} 500 550 0 1 {name=lr117 sig_type=std_logic lab=sa0_4}
C {devices/lab_pin.sym} 500 610 0 1 {name=lr118 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 460 580 0 0 {name=lr119 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 500 580 0 1 {name=lr120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 680 100 0 0 {name=MRTA5
W=3
L=3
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
C {devices/lab_pin.sym} 700 70 0 1 {name=lr121 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 700 130 0 1 {name=lr122 sig_type=std_logic lab=sa1_1}
C {devices/lab_pin.sym} 660 100 0 0 {name=lr123 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 700 100 0 1 {name=lr124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 680 220 0 0 {name=MRTA6
W=3
L=3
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
C {devices/lab_pin.sym} 700 190 0 1 {name=lr125 sig_type=std_logic lab=sa1_1}
C {devices/lab_pin.sym} 700 250 0 1 {name=lr126 sig_type=std_logic lab=sa1_2}
C {devices/lab_pin.sym} 660 220 0 0 {name=lr127 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 700 220 0 1 {name=lr128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 680 340 0 0 {name=MRTA7
W=3
L=3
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
C {devices/lab_pin.sym} 700 310 0 1 {name=lr129 sig_type=std_logic lab=sa1_2}
C {devices/lab_pin.sym} 700 370 0 1 {name=lr130 sig_type=std_logic lab=sa1_3}
C {devices/lab_pin.sym} 660 340 0 0 {name=lr131 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 700 340 0 1 {name=lr132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 680 460 0 0 {name=MRTA8
W=3
L=3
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
C {devices/lab_pin.sym} 700 430 0 1 {name=lr133 sig_type=std_logic lab=sa1_3}
C {devices/lab_pin.sym} 700 490 0 1 {name=lr134 sig_type=std_logic lab=sa1_4}
C {devices/lab_pin.sym} 660 460 0 0 {name=lr135 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 700 460 0 1 {name=lr136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 680 580 0 0 {name=MRTA9
W=3
L=3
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
C {devices/lab_pin.sym} 700 550 0 1 {name=lr137 sig_type=std_logic lab=sa1_4}
C {devices/lab_pin.sym} 700 610 0 1 {name=lr138 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 660 580 0 0 {name=lr139 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 700 580 0 1 {name=lr140 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 100 0 0 {name=MRTB0
W=3
L=3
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
C {devices/lab_pin.sym} 2420 70 0 1 {name=lr141 sig_type=std_logic lab=r2b}
C {devices/lab_pin.sym} 2420 130 0 1 {name=lr142 sig_type=std_logic lab=sb0_1}
C {devices/lab_pin.sym} 2380 100 0 0 {name=lr143 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 2420 100 0 1 {name=lr144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 220 0 0 {name=MRTB1
W=3
L=3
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
C {devices/lab_pin.sym} 2420 190 0 1 {name=lr145 sig_type=std_logic lab=sb0_1}
C {devices/lab_pin.sym} 2420 250 0 1 {name=lr146 sig_type=std_logic lab=sb0_2}
C {devices/lab_pin.sym} 2380 220 0 0 {name=lr147 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 2420 220 0 1 {name=lr148 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 340 0 0 {name=MRTB2
W=3
L=3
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
C {devices/lab_pin.sym} 2420 310 0 1 {name=lr149 sig_type=std_logic lab=sb0_2}
C {devices/lab_pin.sym} 2420 370 0 1 {name=lr150 sig_type=std_logic lab=sb0_3}
C {devices/lab_pin.sym} 2380 340 0 0 {name=lr151 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 2420 340 0 1 {name=lr152 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 460 0 0 {name=MRTB3
W=3
L=3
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
C {devices/lab_pin.sym} 2420 430 0 1 {name=lr153 sig_type=std_logic lab=sb0_3}
C {devices/lab_pin.sym} 2420 490 0 1 {name=lr154 sig_type=std_logic lab=sb0_4}
C {devices/lab_pin.sym} 2380 460 0 0 {name=lr155 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 2420 460 0 1 {name=lr156 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 580 0 0 {name=MRTB4
W=3
L=3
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
C {devices/lab_pin.sym} 2420 550 0 1 {name=lr157 sig_type=std_logic lab=sb0_4}
C {devices/lab_pin.sym} 2420 610 0 1 {name=lr158 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2380 580 0 0 {name=lr159 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 2420 580 0 1 {name=lr160 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 100 0 0 {name=MRTB5
W=3
L=3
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
C {devices/lab_pin.sym} 2620 70 0 1 {name=lr161 sig_type=std_logic lab=r2b}
C {devices/lab_pin.sym} 2620 130 0 1 {name=lr162 sig_type=std_logic lab=sb1_1}
C {devices/lab_pin.sym} 2580 100 0 0 {name=lr163 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 2620 100 0 1 {name=lr164 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 220 0 0 {name=MRTB6
W=3
L=3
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
C {devices/lab_pin.sym} 2620 190 0 1 {name=lr165 sig_type=std_logic lab=sb1_1}
C {devices/lab_pin.sym} 2620 250 0 1 {name=lr166 sig_type=std_logic lab=sb1_2}
C {devices/lab_pin.sym} 2580 220 0 0 {name=lr167 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 2620 220 0 1 {name=lr168 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 340 0 0 {name=MRTB7
W=3
L=3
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
C {devices/lab_pin.sym} 2620 310 0 1 {name=lr169 sig_type=std_logic lab=sb1_2}
C {devices/lab_pin.sym} 2620 370 0 1 {name=lr170 sig_type=std_logic lab=sb1_3}
C {devices/lab_pin.sym} 2580 340 0 0 {name=lr171 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 2620 340 0 1 {name=lr172 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 460 0 0 {name=MRTB8
W=3
L=3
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
C {devices/lab_pin.sym} 2620 430 0 1 {name=lr173 sig_type=std_logic lab=sb1_3}
C {devices/lab_pin.sym} 2620 490 0 1 {name=lr174 sig_type=std_logic lab=sb1_4}
C {devices/lab_pin.sym} 2580 460 0 0 {name=lr175 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 2620 460 0 1 {name=lr176 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 580 0 0 {name=MRTB9
W=3
L=3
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
C {devices/lab_pin.sym} 2620 550 0 1 {name=lr177 sig_type=std_logic lab=sb1_4}
C {devices/lab_pin.sym} 2620 610 0 1 {name=lr178 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2580 580 0 0 {name=lr179 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 2620 580 0 1 {name=lr180 sig_type=std_logic lab=vdd}
