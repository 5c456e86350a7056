v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Divider steering pairs} -100 -1000 0 0 0.5 0.5 {}
T {steering pairs, low-Vt cells W 2 L 0.35 with m equal to the branch weight, so every branch drops the same
terminating branch always dumps
Out-side wells sit on out and dump-side wells on their branch node. A dumped branch sits near 0.3 V
at ff_hot and would forward-bias an out-side drain in a well on the branch.} 200 -140 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -860 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -820 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -300 -780 0 0 {name=p3 lab=out}
C {devices/opin.sym} -300 -740 0 0 {name=p4 lab=dump}
C {devices/iopin.sym} -300 -700 0 0 {name=p5 lab=b5}
C {devices/iopin.sym} -300 -660 0 0 {name=p6 lab=b4}
C {devices/iopin.sym} -300 -620 0 0 {name=p7 lab=b3}
C {devices/iopin.sym} -300 -580 0 0 {name=p8 lab=b2}
C {devices/iopin.sym} -300 -540 0 0 {name=p9 lab=b1}
C {devices/iopin.sym} -300 -500 0 0 {name=p10 lab=b0}
C {devices/iopin.sym} -300 -460 0 0 {name=p11 lab=bt}
C {devices/ipin.sym} -300 -420 0 0 {name=p12 lab=gp[5:0]}
C {devices/ipin.sym} -300 -380 0 0 {name=p13 lab=gn[5:0]}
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
C {devices/lab_pin.sym} 180 -500 0 0 {name=l1 sig_type=std_logic lab=gp[5]}
C {devices/lab_pin.sym} 220 -530 0 1 {name=l2 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 220 -500 0 1 {name=l3 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 220 -470 0 1 {name=l4 sig_type=std_logic lab=out}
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
C {devices/lab_pin.sym} 180 -300 0 0 {name=l5 sig_type=std_logic lab=gn[5]}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l6 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l7 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l8 sig_type=std_logic lab=dump}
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
C {devices/lab_pin.sym} 440 -500 0 0 {name=l9 sig_type=std_logic lab=gp[4]}
C {devices/lab_pin.sym} 480 -530 0 1 {name=l10 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 480 -500 0 1 {name=l11 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 480 -470 0 1 {name=l12 sig_type=std_logic lab=out}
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
C {devices/lab_pin.sym} 440 -300 0 0 {name=l13 sig_type=std_logic lab=gn[4]}
C {devices/lab_pin.sym} 480 -330 0 1 {name=l14 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 480 -300 0 1 {name=l15 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 480 -270 0 1 {name=l16 sig_type=std_logic lab=dump}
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
C {devices/lab_pin.sym} 700 -500 0 0 {name=l17 sig_type=std_logic lab=gp[3]}
C {devices/lab_pin.sym} 740 -530 0 1 {name=l18 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 740 -500 0 1 {name=l19 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 740 -470 0 1 {name=l20 sig_type=std_logic lab=out}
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
C {devices/lab_pin.sym} 700 -300 0 0 {name=l21 sig_type=std_logic lab=gn[3]}
C {devices/lab_pin.sym} 740 -330 0 1 {name=l22 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 740 -300 0 1 {name=l23 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 740 -270 0 1 {name=l24 sig_type=std_logic lab=dump}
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
C {devices/lab_pin.sym} 960 -500 0 0 {name=l25 sig_type=std_logic lab=gp[2]}
C {devices/lab_pin.sym} 1000 -530 0 1 {name=l26 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1000 -500 0 1 {name=l27 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1000 -470 0 1 {name=l28 sig_type=std_logic lab=out}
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
C {devices/lab_pin.sym} 960 -300 0 0 {name=l29 sig_type=std_logic lab=gn[2]}
C {devices/lab_pin.sym} 1000 -330 0 1 {name=l30 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1000 -300 0 1 {name=l31 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1000 -270 0 1 {name=l32 sig_type=std_logic lab=dump}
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
C {devices/lab_pin.sym} 1220 -500 0 0 {name=l33 sig_type=std_logic lab=gp[1]}
C {devices/lab_pin.sym} 1260 -530 0 1 {name=l34 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1260 -500 0 1 {name=l35 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1260 -470 0 1 {name=l36 sig_type=std_logic lab=out}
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
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l37 sig_type=std_logic lab=gn[1]}
C {devices/lab_pin.sym} 1260 -330 0 1 {name=l38 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1260 -300 0 1 {name=l39 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1260 -270 0 1 {name=l40 sig_type=std_logic lab=dump}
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
C {devices/lab_pin.sym} 1480 -500 0 0 {name=l41 sig_type=std_logic lab=gp[0]}
C {devices/lab_pin.sym} 1520 -530 0 1 {name=l42 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1520 -500 0 1 {name=l43 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1520 -470 0 1 {name=l44 sig_type=std_logic lab=out}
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
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l45 sig_type=std_logic lab=gn[0]}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l46 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l47 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l48 sig_type=std_logic lab=dump}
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
C {devices/lab_pin.sym} 1740 -500 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 -530 0 1 {name=l50 sig_type=std_logic lab=bt}
C {devices/lab_pin.sym} 1780 -500 0 1 {name=l51 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1780 -470 0 1 {name=l52 sig_type=std_logic lab=out}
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
C {devices/lab_pin.sym} 1740 -300 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 -330 0 1 {name=l54 sig_type=std_logic lab=bt}
C {devices/lab_pin.sym} 1780 -300 0 1 {name=l55 sig_type=std_logic lab=bt}
C {devices/lab_pin.sym} 1780 -270 0 1 {name=l56 sig_type=std_logic lab=dump}
