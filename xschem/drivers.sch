v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switch gate drivers} -200 -1100 0 0 0.5 0.5 {}
T {one inverter per switch gate
strong pull-down W 1 L 0.15 turns a PMOS switch on fast
weak pull-up W 0.42 L 0.5 turns it off slowly, so n never floats} 1400 -360 0 0 0.25 0.25 {}
N 420 -860 420 -810 {lab=vdd}
N 420 -810 420 -780 {lab=vdd}
N 420 -590 420 -540 {lab=vss}
N 420 -620 420 -590 {lab=vss}
N 310 -780 380 -780 {lab=sel_out[15:0] bus=true}
N 310 -780 310 -700 {lab=sel_out[15:0] bus=true}
N 310 -620 380 -620 {lab=sel_out[15:0] bus=true}
N 310 -700 310 -620 {lab=sel_out[15:0] bus=true}
N 270 -700 310 -700 {lab=sel_out[15:0] bus=true}
N 420 -750 420 -700 {lab=gout[15:0] bus=true}
N 420 -700 420 -650 {lab=gout[15:0] bus=true}
N 420 -700 560 -700 {lab=gout[15:0] bus=true}
N 1020 -860 1020 -810 {lab=vdd}
N 1020 -810 1020 -780 {lab=vdd}
N 1020 -590 1020 -540 {lab=vss}
N 1020 -620 1020 -590 {lab=vss}
N 910 -780 980 -780 {lab=sel_div[15:0] bus=true}
N 910 -780 910 -700 {lab=sel_div[15:0] bus=true}
N 910 -620 980 -620 {lab=sel_div[15:0] bus=true}
N 910 -700 910 -620 {lab=sel_div[15:0] bus=true}
N 870 -700 910 -700 {lab=sel_div[15:0] bus=true}
N 1020 -750 1020 -700 {lab=gdiv[15:0] bus=true}
N 1020 -700 1020 -650 {lab=gdiv[15:0] bus=true}
N 1020 -700 1160 -700 {lab=gdiv[15:0] bus=true}
N 1620 -860 1620 -810 {lab=vdd}
N 1620 -810 1620 -780 {lab=vdd}
N 1620 -590 1620 -540 {lab=vss}
N 1620 -620 1620 -590 {lab=vss}
N 1510 -780 1580 -780 {lab=sel_dump[15:0] bus=true}
N 1510 -780 1510 -700 {lab=sel_dump[15:0] bus=true}
N 1510 -620 1580 -620 {lab=sel_dump[15:0] bus=true}
N 1510 -700 1510 -620 {lab=sel_dump[15:0] bus=true}
N 1470 -700 1510 -700 {lab=sel_dump[15:0] bus=true}
N 1620 -750 1620 -700 {lab=gdump[15:0] bus=true}
N 1620 -700 1620 -650 {lab=gdump[15:0] bus=true}
N 1620 -700 1760 -700 {lab=gdump[15:0] bus=true}
N 420 -460 420 -410 {lab=vdd}
N 420 -410 420 -380 {lab=vdd}
N 420 -190 420 -140 {lab=vss}
N 420 -220 420 -190 {lab=vss}
N 310 -380 380 -380 {lab=bit_p[5:0] bus=true}
N 310 -380 310 -300 {lab=bit_p[5:0] bus=true}
N 310 -220 380 -220 {lab=bit_p[5:0] bus=true}
N 310 -300 310 -220 {lab=bit_p[5:0] bus=true}
N 270 -300 310 -300 {lab=bit_p[5:0] bus=true}
N 420 -350 420 -300 {lab=gp[5:0] bus=true}
N 420 -300 420 -250 {lab=gp[5:0] bus=true}
N 420 -300 560 -300 {lab=gp[5:0] bus=true}
N 1020 -460 1020 -410 {lab=vdd}
N 1020 -410 1020 -380 {lab=vdd}
N 1020 -190 1020 -140 {lab=vss}
N 1020 -220 1020 -190 {lab=vss}
N 910 -380 980 -380 {lab=bit_n[5:0] bus=true}
N 910 -380 910 -300 {lab=bit_n[5:0] bus=true}
N 910 -220 980 -220 {lab=bit_n[5:0] bus=true}
N 910 -300 910 -220 {lab=bit_n[5:0] bus=true}
N 870 -300 910 -300 {lab=bit_n[5:0] bus=true}
N 1020 -350 1020 -300 {lab=gn[5:0] bus=true}
N 1020 -300 1020 -250 {lab=gn[5:0] bus=true}
N 1020 -300 1160 -300 {lab=gn[5:0] bus=true}
N 180 -860 420 -860 {lab=vdd}
N 420 -860 1020 -860 {lab=vdd}
N 1020 -860 1620 -860 {lab=vdd}
N 180 -540 420 -540 {lab=vss}
N 420 -540 1020 -540 {lab=vss}
N 1020 -540 1620 -540 {lab=vss}
N 180 -460 420 -460 {lab=vdd}
N 420 -460 1020 -460 {lab=vdd}
N 180 -140 420 -140 {lab=vss}
N 420 -140 1020 -140 {lab=vss}
C {devices/iopin.sym} -100 -960 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -100 -920 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -100 -880 0 0 {name=p3 lab=sel_out[15:0]}
C {devices/ipin.sym} -100 -840 0 0 {name=p4 lab=sel_div[15:0]}
C {devices/ipin.sym} -100 -800 0 0 {name=p5 lab=sel_dump[15:0]}
C {devices/ipin.sym} -100 -760 0 0 {name=p6 lab=bit_p[5:0]}
C {devices/ipin.sym} -100 -720 0 0 {name=p7 lab=bit_n[5:0]}
C {devices/opin.sym} -100 -680 0 0 {name=p8 lab=gout[15:0]}
C {devices/opin.sym} -100 -640 0 0 {name=p9 lab=gdiv[15:0]}
C {devices/opin.sym} -100 -600 0 0 {name=p10 lab=gdump[15:0]}
C {devices/opin.sym} -100 -560 0 0 {name=p11 lab=gp[5:0]}
C {devices/opin.sym} -100 -520 0 0 {name=p12 lab=gn[5:0]}
C {sky130_fd_pr/pfet_01v8.sym} 400 -780 0 0 {name=MPOUT[15:0]
W=0.42
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 400 -620 0 0 {name=MNOUT[15:0]
W=1
L=0.15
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
C {devices/lab_pin.sym} 270 -700 0 0 {name=l1 sig_type=std_logic lab=sel_out[15:0]}
C {devices/lab_pin.sym} 560 -700 0 1 {name=l2 sig_type=std_logic lab=gout[15:0]}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -780 0 0 {name=MPDIV[15:0]
W=0.42
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 -620 0 0 {name=MNDIV[15:0]
W=1
L=0.15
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
C {devices/lab_pin.sym} 870 -700 0 0 {name=l3 sig_type=std_logic lab=sel_div[15:0]}
C {devices/lab_pin.sym} 1160 -700 0 1 {name=l4 sig_type=std_logic lab=gdiv[15:0]}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -780 0 0 {name=MPDUMP[15:0]
W=0.42
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 1600 -620 0 0 {name=MNDUMP[15:0]
W=1
L=0.15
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
C {devices/lab_pin.sym} 1470 -700 0 0 {name=l5 sig_type=std_logic lab=sel_dump[15:0]}
C {devices/lab_pin.sym} 1760 -700 0 1 {name=l6 sig_type=std_logic lab=gdump[15:0]}
C {sky130_fd_pr/pfet_01v8.sym} 400 -380 0 0 {name=MPGP[5:0]
W=0.42
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 400 -220 0 0 {name=MNGP[5:0]
W=1
L=0.15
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
C {devices/lab_pin.sym} 270 -300 0 0 {name=l7 sig_type=std_logic lab=bit_p[5:0]}
C {devices/lab_pin.sym} 560 -300 0 1 {name=l8 sig_type=std_logic lab=gp[5:0]}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -380 0 0 {name=MPGN[5:0]
W=0.42
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 -220 0 0 {name=MNGN[5:0]
W=1
L=0.15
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
C {devices/lab_pin.sym} 870 -300 0 0 {name=l9 sig_type=std_logic lab=bit_n[5:0]}
C {devices/lab_pin.sym} 1160 -300 0 1 {name=l10 sig_type=std_logic lab=gn[5:0]}
C {devices/lab_pin.sym} 180 -860 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -540 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 -460 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -140 0 0 {name=l14 sig_type=std_logic lab=vss}
