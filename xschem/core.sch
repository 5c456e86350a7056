v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Matched core: reference, unit sources and divider units} -100 -1000 0 0 0.5 0.5 {}
T {finger W 14 L 2 at 2.5 uA (1.25 uA in range 1), the first cut's W 14 L 1 finger scaled in W and L
so its current density, overdrive (about 0.1 V) and Vdsat stay put
reference group A, 4 fingers always in the mirror at 10 uA: each group 112 um2,
sigma(Vt) 0.55 mV, about 0.9 % of current} 280 -880 0 0 0.25 0.25 {}
T {reference group B, the same 4 fingers on refb, which range 1 switches into the mirror,
so range 1's reference is 8 fingers (224 um2) and every unit current halves} 280 -730 0 0 0.25 0.25 {}
T {unit sources, 100 uA each, 40 fingers (1120 um2, about 0.3 % sigma(I)/I)
drawn as four quarters of 10 fingers about the array centre} 280 -640 0 0 0.25 0.25 {}
T {divider units W 3 L 3 (9 um2, about 0.2 V overdrive, 1.6 % sigma(I)/I),
each its own mismatch draw, grouped 32, 16, 8, 4, 2, 1 and the terminating unit} 280 -400 0 0 0.25 0.25 {}
T {dummies as drawn, every terminal on vdd} 1500 -880 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -860 0 0 {name=p1 lab=vdd}
C {devices/ipin.sym} -300 -820 0 0 {name=p2 lab=vbp}
C {devices/opin.sym} -300 -780 0 0 {name=p3 lab=ref}
C {devices/opin.sym} -300 -740 0 0 {name=p4 lab=refb}
C {devices/opin.sym} -300 -700 0 0 {name=p5 lab=n[15:0]}
C {devices/ipin.sym} -300 -660 0 0 {name=p6 lab=vbc}
C {devices/iopin.sym} -300 -620 0 0 {name=p7 lab=div}
C {devices/opin.sym} -300 -580 0 0 {name=p8 lab=b5}
C {devices/opin.sym} -300 -540 0 0 {name=p9 lab=b4}
C {devices/opin.sym} -300 -500 0 0 {name=p10 lab=b3}
C {devices/opin.sym} -300 -460 0 0 {name=p11 lab=b2}
C {devices/opin.sym} -300 -420 0 0 {name=p12 lab=b1}
C {devices/opin.sym} -300 -380 0 0 {name=p13 lab=b0}
C {devices/opin.sym} -300 -340 0 0 {name=p14 lab=bt}
C {sky130_fd_pr/pfet_01v8.sym} 200 -820 0 0 {name=MREFA
W=56
L=2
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
C {devices/lab_pin.sym} 180 -820 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 220 -850 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -820 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -790 0 1 {name=l4 sig_type=std_logic lab=ref}
C {sky130_fd_pr/pfet_01v8.sym} 200 -700 0 0 {name=MREFB
W=56
L=2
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
C {devices/lab_pin.sym} 180 -700 0 0 {name=l45 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 220 -730 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -700 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -670 0 1 {name=l48 sig_type=std_logic lab=refb}
C {sky130_fd_pr/pfet_01v8.sym} 200 -580 0 0 {name=M[15:0]
W=560
L=2
nf=40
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
C {devices/lab_pin.sym} 180 -580 0 0 {name=l5 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 220 -610 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -580 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -550 0 1 {name=l8 sig_type=std_logic lab=n[15:0]}
C {sky130_fd_pr/pfet_01v8.sym} 200 -340 0 0 {name=MU5[31:0]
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
C {devices/lab_pin.sym} 180 -340 0 0 {name=l9 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l10 sig_type=std_logic lab=div}
C {devices/lab_pin.sym} 220 -340 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -310 0 1 {name=l12 sig_type=std_logic lab=b5}
C {sky130_fd_pr/pfet_01v8.sym} 400 -340 0 0 {name=MU4[15:0]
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
C {devices/lab_pin.sym} 380 -340 0 0 {name=l13 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l14 sig_type=std_logic lab=div}
C {devices/lab_pin.sym} 420 -340 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -310 0 1 {name=l16 sig_type=std_logic lab=b4}
C {sky130_fd_pr/pfet_01v8.sym} 600 -340 0 0 {name=MU3[7:0]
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
C {devices/lab_pin.sym} 580 -340 0 0 {name=l17 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l18 sig_type=std_logic lab=div}
C {devices/lab_pin.sym} 620 -340 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -310 0 1 {name=l20 sig_type=std_logic lab=b3}
C {sky130_fd_pr/pfet_01v8.sym} 800 -340 0 0 {name=MU2[3:0]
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
C {devices/lab_pin.sym} 780 -340 0 0 {name=l21 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l22 sig_type=std_logic lab=div}
C {devices/lab_pin.sym} 820 -340 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -310 0 1 {name=l24 sig_type=std_logic lab=b2}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -340 0 0 {name=MU1[1:0]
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
C {devices/lab_pin.sym} 980 -340 0 0 {name=l25 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l26 sig_type=std_logic lab=div}
C {devices/lab_pin.sym} 1020 -340 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -310 0 1 {name=l28 sig_type=std_logic lab=b1}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -340 0 0 {name=MU0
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
C {devices/lab_pin.sym} 1180 -340 0 0 {name=l29 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l30 sig_type=std_logic lab=div}
C {devices/lab_pin.sym} 1220 -340 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -310 0 1 {name=l32 sig_type=std_logic lab=b0}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -340 0 0 {name=MUT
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
C {devices/lab_pin.sym} 1380 -340 0 0 {name=l33 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l34 sig_type=std_logic lab=div}
C {devices/lab_pin.sym} 1420 -340 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -310 0 1 {name=l36 sig_type=std_logic lab=bt}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -820 0 0 {name=MDF[211:0]
W=14
L=2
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
C {devices/lab_pin.sym} 1580 -820 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -850 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -820 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -790 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -580 0 0 {name=MDU[79:0]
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
C {devices/lab_pin.sym} 1580 -580 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -610 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -580 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -550 0 1 {name=l44 sig_type=std_logic lab=vdd}
