v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fine current divider} -100 -1000 0 0 0.5 0.5 {}
T {64 unit cells W 3 L 3 (9 um2, about 0.2 V overdrive, 1.6 % sigma(I)/I), each its own mismatch draw} 200 -900 0 0 0.25 0.25 {}
T {steering pairs, low-Vt cells W 2 L 0.35 with m equal to the branch weight, so every branch drops the same
terminating branch always dumps
Out-side wells sit on out and dump-side wells on their branch node. A dumped branch sits near 0.3 V
at ff_hot and would forward-bias an out-side drain in a well on the branch.} 200 -140 0 0 0.25 0.25 {}
N 220 -820 220 -730 {lab=div}
N 220 -700 340 -700 {lab=vdd}
N 220 -670 220 -600 {lab=b5}
N 220 -600 220 -530 {lab=b5}
N 220 -500 220 -470 {lab=out}
N 220 -470 220 -400 {lab=out}
N 220 -330 220 -300 {lab=b5}
N 220 -360 220 -330 {lab=b5}
N 220 -270 220 -200 {lab=dump}
N 480 -820 480 -730 {lab=div}
N 480 -700 600 -700 {lab=vdd}
N 480 -670 480 -600 {lab=b4}
N 480 -600 480 -530 {lab=b4}
N 480 -500 480 -470 {lab=out}
N 480 -470 480 -400 {lab=out}
N 480 -330 480 -300 {lab=b4}
N 480 -360 480 -330 {lab=b4}
N 480 -270 480 -200 {lab=dump}
N 740 -820 740 -730 {lab=div}
N 740 -700 860 -700 {lab=vdd}
N 740 -670 740 -600 {lab=b3}
N 740 -600 740 -530 {lab=b3}
N 740 -500 740 -470 {lab=out}
N 740 -470 740 -400 {lab=out}
N 740 -330 740 -300 {lab=b3}
N 740 -360 740 -330 {lab=b3}
N 740 -270 740 -200 {lab=dump}
N 1000 -820 1000 -730 {lab=div}
N 1000 -700 1120 -700 {lab=vdd}
N 1000 -670 1000 -600 {lab=b2}
N 1000 -600 1000 -530 {lab=b2}
N 1000 -500 1000 -470 {lab=out}
N 1000 -470 1000 -400 {lab=out}
N 1000 -330 1000 -300 {lab=b2}
N 1000 -360 1000 -330 {lab=b2}
N 1000 -270 1000 -200 {lab=dump}
N 1260 -820 1260 -730 {lab=div}
N 1260 -700 1380 -700 {lab=vdd}
N 1260 -670 1260 -600 {lab=b1}
N 1260 -600 1260 -530 {lab=b1}
N 1260 -500 1260 -470 {lab=out}
N 1260 -470 1260 -400 {lab=out}
N 1260 -330 1260 -300 {lab=b1}
N 1260 -360 1260 -330 {lab=b1}
N 1260 -270 1260 -200 {lab=dump}
N 1520 -820 1520 -730 {lab=div}
N 1520 -700 1640 -700 {lab=vdd}
N 1520 -670 1520 -600 {lab=b0}
N 1520 -600 1520 -530 {lab=b0}
N 1520 -500 1520 -470 {lab=out}
N 1520 -470 1520 -400 {lab=out}
N 1520 -330 1520 -300 {lab=b0}
N 1520 -360 1520 -330 {lab=b0}
N 1520 -270 1520 -200 {lab=dump}
N 1780 -820 1780 -730 {lab=div}
N 1780 -700 1900 -700 {lab=vdd}
N 1780 -670 1780 -600 {lab=bt}
N 1780 -600 1780 -530 {lab=bt}
N 1780 -500 1780 -470 {lab=out}
N 1780 -470 1780 -400 {lab=out}
N 1780 -330 1780 -300 {lab=bt}
N 1780 -360 1780 -330 {lab=bt}
N 1780 -270 1780 -200 {lab=dump}
N 120 -820 220 -820 {lab=div}
N 220 -820 480 -820 {lab=div}
N 480 -820 740 -820 {lab=div}
N 740 -820 1000 -820 {lab=div}
N 1000 -820 1260 -820 {lab=div}
N 1260 -820 1520 -820 {lab=div}
N 1520 -820 1780 -820 {lab=div}
N 120 -400 220 -400 {lab=out}
N 220 -400 480 -400 {lab=out}
N 480 -400 740 -400 {lab=out}
N 740 -400 1000 -400 {lab=out}
N 1000 -400 1260 -400 {lab=out}
N 1260 -400 1520 -400 {lab=out}
N 1520 -400 1780 -400 {lab=out}
N 120 -200 220 -200 {lab=dump}
N 220 -200 480 -200 {lab=dump}
N 480 -200 740 -200 {lab=dump}
N 740 -200 1000 -200 {lab=dump}
N 1000 -200 1260 -200 {lab=dump}
N 1260 -200 1520 -200 {lab=dump}
N 1520 -200 1780 -200 {lab=dump}
C {devices/iopin.sym} -60 -860 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -60 -820 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -60 -780 0 0 {name=p3 lab=vbc}
C {devices/ipin.sym} -60 -740 0 0 {name=p4 lab=div}
C {devices/opin.sym} -60 -700 0 0 {name=p5 lab=out}
C {devices/opin.sym} -60 -660 0 0 {name=p6 lab=dump}
C {devices/ipin.sym} -60 -620 0 0 {name=p7 lab=gp[5:0]}
C {devices/ipin.sym} -60 -580 0 0 {name=p8 lab=gn[5:0]}
C {sky130_fd_pr/pfet_01v8.sym} 200 -700 0 0 {name=MU5[31:0]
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
C {devices/lab_pin.sym} 180 -700 0 0 {name=l1 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 340 -700 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l3 sig_type=std_logic lab=b5}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -500 0 0 {name=MPO5
W=2
L=0.35
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l4 sig_type=std_logic lab=gp[5]}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=MPD5
W=2
L=0.35
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -360 0 1 {name=l5 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l6 sig_type=std_logic lab=gn[5]}
C {sky130_fd_pr/pfet_01v8.sym} 460 -700 0 0 {name=MU4[15:0]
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
C {devices/lab_pin.sym} 440 -700 0 0 {name=l7 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 600 -700 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 -600 0 1 {name=l9 sig_type=std_logic lab=b4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -500 0 0 {name=MPO4
W=2
L=0.35
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -500 0 0 {name=l10 sig_type=std_logic lab=gp[4]}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -300 0 0 {name=MPD4
W=2
L=0.35
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -360 0 1 {name=l11 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 440 -300 0 0 {name=l12 sig_type=std_logic lab=gn[4]}
C {sky130_fd_pr/pfet_01v8.sym} 720 -700 0 0 {name=MU3[7:0]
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
C {devices/lab_pin.sym} 700 -700 0 0 {name=l13 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 860 -700 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 -600 0 1 {name=l15 sig_type=std_logic lab=b3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -500 0 0 {name=MPO3
W=2
L=0.35
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -500 0 0 {name=l16 sig_type=std_logic lab=gp[3]}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -300 0 0 {name=MPD3
W=2
L=0.35
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -360 0 1 {name=l17 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 700 -300 0 0 {name=l18 sig_type=std_logic lab=gn[3]}
C {sky130_fd_pr/pfet_01v8.sym} 980 -700 0 0 {name=MU2[3:0]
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
C {devices/lab_pin.sym} 960 -700 0 0 {name=l19 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1120 -700 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 -600 0 1 {name=l21 sig_type=std_logic lab=b2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -500 0 0 {name=MPO2
W=2
L=0.35
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 960 -500 0 0 {name=l22 sig_type=std_logic lab=gp[2]}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -300 0 0 {name=MPD2
W=2
L=0.35
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 -360 0 1 {name=l23 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 960 -300 0 0 {name=l24 sig_type=std_logic lab=gn[2]}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -700 0 0 {name=MU1[1:0]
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
C {devices/lab_pin.sym} 1220 -700 0 0 {name=l25 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1380 -700 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 -600 0 1 {name=l27 sig_type=std_logic lab=b1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 -500 0 0 {name=MPO1
W=2
L=0.35
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -500 0 0 {name=l28 sig_type=std_logic lab=gp[1]}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 -300 0 0 {name=MPD1
W=2
L=0.35
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 -360 0 1 {name=l29 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l30 sig_type=std_logic lab=gn[1]}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -700 0 0 {name=MU0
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
C {devices/lab_pin.sym} 1480 -700 0 0 {name=l31 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1640 -700 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 -600 0 1 {name=l33 sig_type=std_logic lab=b0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -500 0 0 {name=MPO0
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 -500 0 0 {name=l34 sig_type=std_logic lab=gp[0]}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -300 0 0 {name=MPD0
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -360 0 1 {name=l35 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l36 sig_type=std_logic lab=gn[0]}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -700 0 0 {name=MUT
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
C {devices/lab_pin.sym} 1740 -700 0 0 {name=l37 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1900 -700 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 -600 0 1 {name=l39 sig_type=std_logic lab=bt}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 -500 0 0 {name=MPOT
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1740 -500 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 -300 0 0 {name=MPDT
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 -360 0 1 {name=l41 sig_type=std_logic lab=bt}
C {devices/lab_pin.sym} 1740 -300 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -820 0 0 {name=l43 sig_type=std_logic lab=div}
C {devices/lab_pin.sym} 120 -400 0 0 {name=l44 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l45 sig_type=std_logic lab=dump}
