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
C {devices/lab_pin.sym} 420 -910 0 1 {name=l2 sig_type=std_logic lab=kout[15:0]}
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
pull-up W 1 L 0.15, behind the interlock, opens it in 1 ns at tt;
pull-down W 2 L 0.15 closes it about as fast} 480 -840 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -880 0 0 {name=MPLOWOUT[15:0]
W=0.42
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
C {devices/lab_pin.sym} 880 -880 0 0 {name=l9 sig_type=std_logic lab=ndiv[15:0]}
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
C {devices/lab_pin.sym} 880 -720 0 0 {name=l13 sig_type=std_logic lab=ndiv[15:0]}
C {devices/lab_pin.sym} 920 -750 0 1 {name=l14 sig_type=std_logic lab=glo[15:0]}
C {devices/lab_pin.sym} 920 -720 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -690 0 1 {name=l16 sig_type=std_logic lab=vss}
T {lower switch (about 45 fF), from ndiv: weak pull-up W 0.42 L 3
opens it 5 to 10 ns after the source moves to the divider, once
the idle cascode has mostly charged from n. L 4 held 512 to 511
at 25.9 ns in range 1 at ff_hot, L 2 left 0 to 1023 a 260 ns
tail at ss_cold. The fast pull-down closes it with the out or
dump switch, so n never floats} 980 -840 0 0 0.25 0.25 {}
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
C {devices/lab_pin.sym} 1420 -910 0 1 {name=l18 sig_type=std_logic lab=kdiv[15:0]}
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
slow; a W 1 pull-up behind the interlock held 511 to 512 twice as
long, with both sources on the divider} 1480 -840 0 0 0.25 0.25 {}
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
C {devices/lab_pin.sym} 1920 -910 0 1 {name=l26 sig_type=std_logic lab=kdump[15:0]}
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
T {dump switch (W 2 L 0.75, about 350 fF), as the out switch} 1980 -840 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -380 0 0 {name=MPNDIV[15:0]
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
C {devices/lab_pin.sym} 380 -380 0 0 {name=l33 sig_type=std_logic lab=sel_div[15:0]}
C {devices/lab_pin.sym} 420 -410 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -380 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -350 0 1 {name=l36 sig_type=std_logic lab=ndiv[15:0]}
C {sky130_fd_pr/nfet_01v8.sym} 400 -220 0 0 {name=MNNDIV[15:0]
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
C {devices/lab_pin.sym} 380 -220 0 0 {name=l37 sig_type=std_logic lab=sel_div[15:0]}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l38 sig_type=std_logic lab=ndiv[15:0]}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -190 0 1 {name=l40 sig_type=std_logic lab=vss}
T {ndiv: the source is in out or dump, where the shared lower
switch must be on. W 1 L 0.15 both ways: it drives only the
lower switch's inverter, whose own sizes set the timing} 480 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -380 0 0 {name=MPGP[5:0]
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
C {devices/lab_pin.sym} 880 -380 0 0 {name=l41 sig_type=std_logic lab=bit_p[5:0]}
C {devices/lab_pin.sym} 920 -410 0 1 {name=l42 sig_type=std_logic lab=kp[5:0]}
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
T {steering pair, out side: pull-up W 1 L 0.15 behind the pair
interlock. The earlier W 0.42 L 0.5 turned the out side off so
late that a branch falling to dump pushed its charge into out:
32 to 31 read -1.28 LSB of margin in range 1 at ss_cold} 980 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -380 0 0 {name=MPGN[5:0]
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
C {devices/lab_pin.sym} 1380 -380 0 0 {name=l49 sig_type=std_logic lab=bit_n[5:0]}
C {devices/lab_pin.sym} 1420 -410 0 1 {name=l50 sig_type=std_logic lab=kn[5:0]}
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
C {sky130_fd_pr/pfet_01v8.sym} 300 -1080 0 0 {name=MKOUTDUMP[15:0]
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
C {devices/lab_pin.sym} 280 -1080 0 0 {name=l100 sig_type=std_logic lab=gdump[15:0]}
C {devices/lab_pin.sym} 320 -1110 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -1080 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -1050 0 1 {name=l103 sig_type=std_logic lab=kout[15:0]}
C {sky130_fd_pr/pfet_01v8.sym} 500 -1080 0 0 {name=MKOUTDIV[15:0]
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
C {devices/lab_pin.sym} 480 -1080 0 0 {name=l104 sig_type=std_logic lab=gdiv[15:0]}
C {devices/lab_pin.sym} 520 -1110 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -1080 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -1050 0 1 {name=l107 sig_type=std_logic lab=kout[15:0]}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -1080 0 0 {name=MKDIVOUT[15:0]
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
C {devices/lab_pin.sym} 1280 -1080 0 0 {name=l108 sig_type=std_logic lab=gout[15:0]}
C {devices/lab_pin.sym} 1320 -1110 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 -1080 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 -1050 0 1 {name=l111 sig_type=std_logic lab=kdiv[15:0]}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -1080 0 0 {name=MKDIVDUMP[15:0]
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
C {devices/lab_pin.sym} 1480 -1080 0 0 {name=l112 sig_type=std_logic lab=gdump[15:0]}
C {devices/lab_pin.sym} 1520 -1110 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 -1080 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 -1050 0 1 {name=l115 sig_type=std_logic lab=kdiv[15:0]}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -1080 0 0 {name=MKDUMPOUT[15:0]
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
C {devices/lab_pin.sym} 1780 -1080 0 0 {name=l116 sig_type=std_logic lab=gout[15:0]}
C {devices/lab_pin.sym} 1820 -1110 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 -1080 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 -1050 0 1 {name=l119 sig_type=std_logic lab=kdump[15:0]}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -1080 0 0 {name=MKDUMPDIV[15:0]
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
C {devices/lab_pin.sym} 1980 -1080 0 0 {name=l120 sig_type=std_logic lab=gdiv[15:0]}
C {devices/lab_pin.sym} 2020 -1110 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 -1080 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 -1050 0 1 {name=l123 sig_type=std_logic lab=kdump[15:0]}
T {interlock: a switch's pull-up waits until the path taking over
has its gate low, so the out switch never turns off before the dump
or divider switch is on. Turning off first let 15 out switches push
their channel charge into out, a wrong-way peak of 1.5 times full
scale at 1023 to 0 in range 1. W 1 L 0.15, as the pull-ups they
feed, so that once released the edge is the pull-up's own} 300 -1200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -560 0 0 {name=MKP[5:0]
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
C {devices/lab_pin.sym} 880 -560 0 0 {name=l130 sig_type=std_logic lab=gn[5:0]}
C {devices/lab_pin.sym} 920 -590 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -560 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -530 0 1 {name=l133 sig_type=std_logic lab=kp[5:0]}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -560 0 0 {name=MKN[5:0]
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
C {devices/lab_pin.sym} 1380 -560 0 0 {name=l134 sig_type=std_logic lab=gp[5:0]}
C {devices/lab_pin.sym} 1420 -590 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -560 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -530 0 1 {name=l137 sig_type=std_logic lab=kn[5:0]}
T {pair interlock, as the switches': a side turns off only once the other
side's gate is low, so a branch node never pushes charge into out
through a side that is turning off. W 1 L 0.15, as the pull-ups they feed} 900 -660 0 0 0.25 0.25 {}
