v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
default_schematic=ignore
}
V {}
S {}
E {}
L 4 -160 -170 160 -170 {}
L 4 160 -170 160 170 {}
L 4 160 170 -160 170 {}
L 4 -160 170 -160 -170 {}
L 4 0 -190 0 -170 {}
L 4 0 170 0 190 {}
L 4 -180 -140 -160 -140 {}
L 4 160 -40 180 -40 {}
L 4 160 40 180 40 {}
L 4 -180 -120 -160 -120 {}
L 4 -180 -100 -160 -100 {}
L 4 -180 -80 -160 -80 {}
L 4 -180 -40 -160 -40 {}
L 4 -180 -20 -160 -20 {}
L 4 -180 0 -160 0 {}
L 4 -180 20 -160 20 {}
L 4 -180 40 -160 40 {}
L 4 -180 60 -160 60 {}
L 4 -180 80 -160 80 {}
L 4 -180 100 -160 100 {}
L 4 -180 120 -160 120 {}
L 4 -180 140 -160 140 {}
B 5 -2.5 -192.5 2.5 -187.5 {name=vdd dir=inout}
B 5 -2.5 187.5 2.5 192.5 {name=vss dir=inout}
B 5 -182.5 -142.5 -177.5 -137.5 {name=iref dir=in}
B 5 177.5 -42.5 182.5 -37.5 {name=out dir=out}
B 5 177.5 37.5 182.5 42.5 {name=dump dir=out}
B 5 -182.5 -102.5 -177.5 -97.5 {name=clk dir=in}
B 5 -182.5 -82.5 -177.5 -77.5 {name=rst_n dir=in}
B 5 -182.5 -42.5 -177.5 -37.5 {name=code_9 dir=in}
B 5 -182.5 -22.5 -177.5 -17.5 {name=code_8 dir=in}
B 5 -182.5 -2.5 -177.5 2.5 {name=code_7 dir=in}
B 5 -182.5 17.5 -177.5 22.5 {name=code_6 dir=in}
B 5 -182.5 37.5 -177.5 42.5 {name=code_5 dir=in}
B 5 -182.5 57.5 -177.5 62.5 {name=code_4 dir=in}
B 5 -182.5 77.5 -177.5 82.5 {name=code_3 dir=in}
B 5 -182.5 97.5 -177.5 102.5 {name=code_2 dir=in}
B 5 -182.5 117.5 -177.5 122.5 {name=code_1 dir=in}
B 5 -182.5 137.5 -177.5 142.5 {name=code_0 dir=in}
B 5 -182.5 -122.5 -177.5 -117.5 {name=range dir=in}
T {@symname} 0 -120 0 0 0.4 0.4 {hcenter=true}
T {10-bit current-output DAC} 0 -85 0 0 0.2 0.2 {hcenter=true}
T {@name} 165 -195 0 0 0.2 0.2 {}
T {vdd} 0 -165 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 150 0 0 0.2 0.2 {hcenter=true}
T {iref} -155 -146 0 0 0.2 0.2 {}
T {range} -155 -126 0 0 0.2 0.2 {}
T {clk} -155 -106 0 0 0.2 0.2 {}
T {rst_n} -155 -86 0 0 0.2 0.2 {}
T {code_9} -155 -46 0 0 0.2 0.2 {}
T {code_8} -155 -26 0 0 0.2 0.2 {}
T {code_7} -155 -6 0 0 0.2 0.2 {}
T {code_6} -155 14 0 0 0.2 0.2 {}
T {code_5} -155 34 0 0 0.2 0.2 {}
T {code_4} -155 54 0 0 0.2 0.2 {}
T {code_3} -155 74 0 0 0.2 0.2 {}
T {code_2} -155 94 0 0 0.2 0.2 {}
T {code_1} -155 114 0 0 0.2 0.2 {}
T {code_0} -155 134 0 0 0.2 0.2 {}
T {out} 155 -46 0 1 0.2 0.2 {}
T {dump} 155 34 0 1 0.2 0.2 {}
