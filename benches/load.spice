* The laser driver's diode-connected nfet_01v8 mirror with 2 pF on its gate
* 400/0.3 keeps code 1023 under 0.8 V at ss_cold (0.78 V), 0.72 V at tt, 0.66 V at ff_hot
* vdrain reads the diode's drain current, which is the output current; in a transient the current
* into load also charges the 2 pF
.subckt driver_load load vss
vdrain load drain 0
xdiode drain load vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.3 nf=80 ad=58 as=59.45 pd=423.2 ps=433.78
xcap load vss sky130_fd_pr__cap_mim_m3_1 w=25 l=20 mult=2 m=2
.ends driver_load
