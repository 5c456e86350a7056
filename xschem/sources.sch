v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Unit current sources} 0 -560 0 0 0.5 0.5 {}
T {unit sources, 100 uA each
20 fingers W 14 L 1 (280 um2)
about 0.4 % sigma(I)/I
Vsd 0.16 V at ss_cold, 0.28 V at tt} 440 -350 0 0 0.25 0.25 {}
T {estimated wire load
of each n} 820 -350 0 0 0.25 0.25 {}
N 320 -420 320 -330 {lab=vdd}
N 320 -330 320 -300 {lab=vdd}
N 320 -270 320 -200 {lab=n[15:0] bus=true}
N 320 -200 720 -200 {lab=n[15:0] bus=true}
N 720 -420 720 -330 {lab=vdd}
N 720 -270 720 -200 {lab=n[15:0] bus=true}
N 240 -420 320 -420 {lab=vdd}
N 320 -420 720 -420 {lab=vdd}
C {devices/iopin.sym} 60 -440 0 0 {name=p1 lab=vdd}
C {devices/ipin.sym} 60 -400 0 0 {name=p2 lab=vbp}
C {devices/opin.sym} 60 -360 0 0 {name=p3 lab=n[15:0]}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M[15:0]
W=280
L=1
nf=20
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
C {devices/lab_pin.sym} 280 -300 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l2 sig_type=std_logic lab=n[15:0]}
C {devices/capa.sym} 720 -300 0 0 {name=C_wire_n[15:0]
m=1
value=20f}
C {devices/lab_pin.sym} 240 -420 0 0 {name=l3 sig_type=std_logic lab=vdd}
