v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Segment switches and cascodes} -100 -1300 0 0 0.5 0.5 {}
C {devices/iopin.sym} -20 -1200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -20 -1160 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -20 -1120 0 0 {name=p3 lab=vbc}
C {devices/opin.sym} -20 -1080 0 0 {name=p4 lab=out}
C {devices/opin.sym} -20 -1040 0 0 {name=p5 lab=dump}
C {devices/opin.sym} -20 -1000 0 0 {name=p6 lab=div}
C {devices/ipin.sym} -20 -960 0 0 {name=p7 lab=n[15:0]}
C {devices/ipin.sym} -20 -920 0 0 {name=p8 lab=gout[15:0]}
C {devices/ipin.sym} -20 -880 0 0 {name=p9 lab=gdiv[15:0]}
C {devices/ipin.sym} -20 -840 0 0 {name=p10 lab=gdump[15:0]}
C {devices/ipin.sym} -20 -800 0 0 {name=p11 lab=glo[15:0]}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1000 0 0 {name=MSD[15:0]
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
C {devices/lab_pin.sym} 280 -1000 0 0 {name=l1 sig_type=std_logic lab=gdiv[15:0]}
C {devices/lab_pin.sym} 320 -1030 0 1 {name=l2 sig_type=std_logic lab=n[15:0]}
C {devices/lab_pin.sym} 320 -1000 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -970 0 1 {name=l4 sig_type=std_logic lab=div}
T {divider switch W 24 L 0.15 nf 4, under 50 mV at 100 uA
with 0.26 V overdrive at ss_cold} 360 -1060 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -760 0 0 {name=MAO[15:0]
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
C {devices/lab_pin.sym} 280 -760 0 0 {name=l5 sig_type=std_logic lab=glo[15:0]}
C {devices/lab_pin.sym} 320 -790 0 1 {name=l6 sig_type=std_logic lab=n[15:0]}
C {devices/lab_pin.sym} 320 -760 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -730 0 1 {name=l8 sig_type=std_logic lab=os[15:0]}
T {lower switch, a copy of the divider switch, so n sees the
same drop in every state. On in out and dump; it opens after
the divider switch closes, once the idle cascode has charged
from n, and then keeps the idle cascode's channel off n
(about 4.8 pF by hand, 576 um2 of gate), which would slow n} 360 -830 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -640 0 0 {name=MCO[15:0]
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
C {devices/lab_pin.sym} 280 -640 0 0 {name=l9 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 320 -670 0 1 {name=l10 sig_type=std_logic lab=os[15:0]}
C {devices/lab_pin.sym} 320 -640 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -610 0 1 {name=l12 sig_type=std_logic lab=a[15:0]}
T {cascode shared by out and dump, 64 divider unit cells,
the same device the divider presents} 360 -680 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -520 0 0 {name=MSO[15:0]
W=2
L=0.5
nf=1
mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -520 0 0 {name=l13 sig_type=std_logic lab=gout[15:0]}
C {devices/lab_pin.sym} 320 -550 0 1 {name=l14 sig_type=std_logic lab=a[15:0]}
C {devices/lab_pin.sym} 320 -520 0 1 {name=l15 sig_type=std_logic lab=a[15:0]}
C {devices/lab_pin.sym} 320 -490 0 1 {name=l16 sig_type=std_logic lab=out}
T {out switch above the cascode, low-Vt W 2 L 0.5 m 24, well on a:
79 mV at 100 uA, ss_cold, out at 0.8 V. L 0.5 rather than
0.35 leaks a ninth as much when off at ff_hot (38 nA).
An idle cascode sits at n in triode with its channel formed
and a floats up to n, so a well on out would leak it into out} 360 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -760 0 0 {name=MKO[15:0]
W=0.42
L=10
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
C {devices/lab_pin.sym} 80 -760 0 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -790 0 1 {name=l18 sig_type=std_logic lab=n[15:0]}
C {devices/lab_pin.sym} 120 -760 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -730 0 1 {name=l20 sig_type=std_logic lab=os[15:0]}
T {keepers W 0.42 L 10, about 0.6 MOhm: hold an idle
cascode at n against leakage, 3 us with its channel} -100 -700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -520 0 0 {name=MSX[15:0]
W=2
L=0.75
nf=1
mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -520 0 0 {name=l33 sig_type=std_logic lab=gdump[15:0]}
C {devices/lab_pin.sym} 1120 -550 0 1 {name=l34 sig_type=std_logic lab=a[15:0]}
C {devices/lab_pin.sym} 1120 -520 0 1 {name=l35 sig_type=std_logic lab=a[15:0]}
C {devices/lab_pin.sym} 1120 -490 0 1 {name=l36 sig_type=std_logic lab=dump}
T {dump switch beside the out switch, on the same a and cascode:
moving a source between out and dump swings a by about 0.1 V and
idles no cascode, so a large step leaves n and vbc alone.
Low-Vt W 2 L 0.75 m 24, well on a. Idle, with a at n, it leaks
from n through the keeper, which the divider's source loses: at
L 0.5 that moved the carry at 960 by 0.22 LSB in range 1 at ff_hot.
A longer switch drops more, and a sits higher at dump, then falls
further into out when the source moves to out: at L 1 the carry
read 0.024 LSB but 31 to 1023 peaked at 1.59 times full scale in
range 1. L 0.75 gives 0.044 LSB and 1.48} 1160 -820 0 0 0.25 0.25 {}
T {estimated wire loads; a also carries both switches' n-wells (30 fF each)} 300 -360 0 0 0.25 0.25 {}
C {devices/capa.sym} 300 -280 0 0 {name=C_wire_n[15:0]
m=1
value=20f}
C {devices/lab_pin.sym} 300 -310 0 1 {name=l37 sig_type=std_logic lab=n[15:0]}
C {devices/lab_pin.sym} 300 -250 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/capa.sym} 500 -280 0 0 {name=C_wire_a[15:0]
m=1
value=70f}
C {devices/lab_pin.sym} 500 -310 0 1 {name=l39 sig_type=std_logic lab=a[15:0]}
C {devices/lab_pin.sym} 500 -250 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/capa.sym} 900 -280 0 0 {name=C_wire_out
m=1
value=200f}
C {devices/lab_pin.sym} 900 -310 0 1 {name=l43 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 900 -250 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {devices/capa.sym} 1100 -280 0 0 {name=C_wire_dump
m=1
value=200f}
C {devices/lab_pin.sym} 1100 -310 0 1 {name=l45 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1100 -250 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/capa.sym} 1300 -280 0 0 {name=C_wire_div
m=1
value=100f}
C {devices/lab_pin.sym} 1300 -310 0 1 {name=l47 sig_type=std_logic lab=div}
C {devices/lab_pin.sym} 1300 -250 0 1 {name=l48 sig_type=std_logic lab=vdd}
