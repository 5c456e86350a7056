v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switch gate drivers} -200 -1300 0 0 0.5 0.5 {}
C {devices/iopin.sym} -100 -1200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -100 -1160 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -100 -1120 0 0 {name=p3 lab=sel_out[15:0]}
C {devices/ipin.sym} -100 -1080 0 0 {name=p4 lab=sel_div[15:0]}
C {devices/ipin.sym} -100 -1040 0 0 {name=p5 lab=sel_dump[15:0]}
C {devices/ipin.sym} -100 -1000 0 0 {name=p6 lab=bit_p[5:0]}
C {devices/ipin.sym} -100 -960 0 0 {name=p7 lab=bit_n[5:0]}
C {devices/opin.sym} -100 -920 0 0 {name=p8 lab=gout[15:0]}
C {devices/opin.sym} -100 -880 0 0 {name=p9 lab=gdiv[15:0]}
C {devices/opin.sym} -100 -840 0 0 {name=p10 lab=gdump[15:0]}
C {devices/opin.sym} -100 -800 0 0 {name=p11 lab=gp[5:0]}
C {devices/opin.sym} -100 -760 0 0 {name=p12 lab=gn[5:0]}
C {devices/opin.sym} -100 -720 0 0 {name=p13 lab=glo[15:0]}
C {devices/opin.sym} -100 -680 0 0 {name=p14 lab=gld[15:0]}
C {sky130_fd_pr/pfet_01v8.sym} 400 -880 0 0 {name=MPOUT[15:0]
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -880 0 0 {name=l1 sig_type=std_logic lab=sel_out[15:0]}
C {devices/lab_pin.sym} 420 -910 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -880 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -850 0 1 {name=l4 sig_type=std_logic lab=gout[15:0]}
C {sky130_fd_pr/nfet_01v8.sym} 400 -720 0 0 {name=MNOUT[15:0]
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -720 0 0 {name=l5 sig_type=std_logic lab=sel_out[15:0]}
C {devices/lab_pin.sym} 420 -750 0 1 {name=l6 sig_type=std_logic lab=gout[15:0]}
C {devices/lab_pin.sym} 420 -720 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -690 0 1 {name=l8 sig_type=std_logic lab=vss}
T {out switch, 24 low-Vt cells of W 2 L 0.5 (about 230 fF):
pull-up W 1 L 0.15 opens it in 1 ns at tt, 1.5 ns at ss_cold;
pull-down W 2 L 0.15 closes it about as fast} 480 -840 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -880 0 0 {name=MPLOWOUT[15:0]
W=0.42
L=4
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
C {devices/lab_pin.sym} 880 -880 0 0 {name=l9 sig_type=std_logic lab=sel_out[15:0]}
C {devices/lab_pin.sym} 920 -910 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -880 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -850 0 1 {name=l12 sig_type=std_logic lab=glo[15:0]}
C {sky130_fd_pr/nfet_01v8.sym} 900 -720 0 0 {name=MNLOWOUT[15:0]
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
C {devices/lab_pin.sym} 880 -720 0 0 {name=l13 sig_type=std_logic lab=sel_out[15:0]}
C {devices/lab_pin.sym} 920 -750 0 1 {name=l14 sig_type=std_logic lab=glo[15:0]}
C {devices/lab_pin.sym} 920 -720 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -690 0 1 {name=l16 sig_type=std_logic lab=vss}
T {lower out switch (about 45 fF): weak pull-up W 0.42 L 4
opens it about 10 ns after the out switch at tt, once the idle
cascode has charged from n; the fast pull-down closes
it first, so n never floats} 980 -840 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -880 0 0 {name=MPDIV[15:0]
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
C {devices/lab_pin.sym} 1380 -880 0 0 {name=l17 sig_type=std_logic lab=sel_div[15:0]}
C {devices/lab_pin.sym} 1420 -910 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -880 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -850 0 1 {name=l20 sig_type=std_logic lab=gdiv[15:0]}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -720 0 0 {name=MNDIV[15:0]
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
C {devices/lab_pin.sym} 1380 -720 0 0 {name=l21 sig_type=std_logic lab=sel_div[15:0]}
C {devices/lab_pin.sym} 1420 -750 0 1 {name=l22 sig_type=std_logic lab=gdiv[15:0]}
C {devices/lab_pin.sym} 1420 -720 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -690 0 1 {name=l24 sig_type=std_logic lab=vss}
T {divider switch: pull-down W 1 L 0.15 fast, pull-up W 0.42 L 0.5
slow, so the new path is on before the old one opens} 1480 -840 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -880 0 0 {name=MPDUMP[15:0]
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 -880 0 0 {name=l25 sig_type=std_logic lab=sel_dump[15:0]}
C {devices/lab_pin.sym} 1920 -910 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1920 -880 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1920 -850 0 1 {name=l28 sig_type=std_logic lab=gdump[15:0]}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -720 0 0 {name=MNDUMP[15:0]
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 -720 0 0 {name=l29 sig_type=std_logic lab=sel_dump[15:0]}
C {devices/lab_pin.sym} 1920 -750 0 1 {name=l30 sig_type=std_logic lab=gdump[15:0]}
C {devices/lab_pin.sym} 1920 -720 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 -690 0 1 {name=l32 sig_type=std_logic lab=vss}
T {dump switch, as the out switch} 1980 -840 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -380 0 0 {name=MPLOWDUMP[15:0]
W=0.42
L=4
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
C {devices/lab_pin.sym} 380 -380 0 0 {name=l33 sig_type=std_logic lab=sel_dump[15:0]}
C {devices/lab_pin.sym} 420 -410 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -380 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -350 0 1 {name=l36 sig_type=std_logic lab=gld[15:0]}
C {sky130_fd_pr/nfet_01v8.sym} 400 -220 0 0 {name=MNLOWDUMP[15:0]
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
C {devices/lab_pin.sym} 380 -220 0 0 {name=l37 sig_type=std_logic lab=sel_dump[15:0]}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l38 sig_type=std_logic lab=gld[15:0]}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -190 0 1 {name=l40 sig_type=std_logic lab=vss}
T {lower dump switch, as the lower out switch} 480 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -380 0 0 {name=MPGP[5:0]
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
C {devices/lab_pin.sym} 880 -380 0 0 {name=l41 sig_type=std_logic lab=bit_p[5:0]}
C {devices/lab_pin.sym} 920 -410 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -380 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -350 0 1 {name=l44 sig_type=std_logic lab=gp[5:0]}
C {sky130_fd_pr/nfet_01v8.sym} 900 -220 0 0 {name=MNGP[5:0]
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
C {devices/lab_pin.sym} 880 -220 0 0 {name=l45 sig_type=std_logic lab=bit_p[5:0]}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l46 sig_type=std_logic lab=gp[5:0]}
C {devices/lab_pin.sym} 920 -220 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -190 0 1 {name=l48 sig_type=std_logic lab=vss}
T {steering pair, out side: sized as the divider switch's,
so a branch's new side is on before the old one opens} 980 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -380 0 0 {name=MPGN[5:0]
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
C {devices/lab_pin.sym} 1380 -380 0 0 {name=l49 sig_type=std_logic lab=bit_n[5:0]}
C {devices/lab_pin.sym} 1420 -410 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -380 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -350 0 1 {name=l52 sig_type=std_logic lab=gn[5:0]}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -220 0 0 {name=MNGN[5:0]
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
C {devices/lab_pin.sym} 1380 -220 0 0 {name=l53 sig_type=std_logic lab=bit_n[5:0]}
C {devices/lab_pin.sym} 1420 -250 0 1 {name=l54 sig_type=std_logic lab=gn[5:0]}
C {devices/lab_pin.sym} 1420 -220 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -190 0 1 {name=l56 sig_type=std_logic lab=vss}
T {steering pair, dump side, as the out side} 1480 -340 0 0 0.25 0.25 {}
