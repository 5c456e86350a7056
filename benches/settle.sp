* rakmono settle: codes 0 and 1023 held 1 us each through the register, 511 for 8 us, then 512, then 511 again

.include ../spice/rakmono.spice
.include load.spice
.param vdd=1.8 range=0

vvdd vdd 0 {vdd}
vbench bench 0 {vdd}
xdut vdd 0 iref out dump clk rst_n code_9 code_8 code_7 code_6 code_5 code_4 code_3 code_2 code_1 code_0 range rakmono

viref iref iref_sink 0
iref iref_sink 0 10u
rref iref_sink 0 100meg
cref iref_sink 0 0.5p

vdump dump 0 0
vout out load 0
xload load 0 driver_load

* pins driven through kit buffers on the bench supply, sources with 100 ps edges
* 511 is held 8 us so that the carry starts from a settled code. The 1023 to 511 drop leaves a tail through
* the idle cascodes' keepers and vbc, which 1 us after the drop was still 0.5 LSB of range 1 at tt and
* 1.1 LSB at ff_hot, and read as no step at the carry.
vclk clk_src 0 pwl(0 0
+ 0.5u 0 0.5001u {vdd} 0.5250u {vdd} 0.5251u 0
+ 1.52u 0 1.5201u {vdd} 1.5450u {vdd} 1.5451u 0
+ 2.54u 0 2.5401u {vdd} 2.5650u {vdd} 2.5651u 0
+ 10.56u 0 10.5601u {vdd} 10.5850u {vdd} 10.5851u 0
+ 11.58u 0 11.5801u {vdd} 11.6050u {vdd} 11.6051u 0)
vrst rst_src 0 pwl(0 0 0.2u 0 0.2001u {vdd})
vtop top_src 0 pwl(0 0 1u 0 1.0001u {vdd} 2u {vdd} 2.0001u 0 10u 0 10.0001u {vdd} 11u {vdd} 11.0001u 0)
vlow low_src 0 pwl(0 0 1u 0 1.0001u {vdd} 10u {vdd} 10.0001u 0 11u 0 11.0001u {vdd})
xbclk clk_src 0 0 bench bench clk sky130_fd_sc_hd__buf_2
xbrst rst_src 0 0 bench bench rst_n sky130_fd_sc_hd__buf_2
xb9 top_src 0 0 bench bench code_9 sky130_fd_sc_hd__buf_2
xb8 low_src 0 0 bench bench code_8 sky130_fd_sc_hd__buf_2
xb7 low_src 0 0 bench bench code_7 sky130_fd_sc_hd__buf_2
xb6 low_src 0 0 bench bench code_6 sky130_fd_sc_hd__buf_2
xb5 low_src 0 0 bench bench code_5 sky130_fd_sc_hd__buf_2
xb4 low_src 0 0 bench bench code_4 sky130_fd_sc_hd__buf_2
xb3 low_src 0 0 bench bench code_3 sky130_fd_sc_hd__buf_2
xb2 low_src 0 0 bench bench code_2 sky130_fd_sc_hd__buf_2
xb1 low_src 0 0 bench bench code_1 sky130_fd_sc_hd__buf_2
xb0 low_src 0 0 bench bench code_0 sky130_fd_sc_hd__buf_2
vrange range_src 0 {range*vdd}
xbrange range_src 0 0 bench bench range sky130_fd_sc_hd__buf_2

* landing one code twice (511) shows the tolerance
* Gear, because trapezoidal steps of 2 to 3 ns rang by +-1.5 LSB from point to point after the carry
* at ff and 1.62 V and read as 24.6 ns of settling; the waveform settles in 13.7 ns there
.option reltol=1e-5 abstol=1e-12 klu method=gear

.control
save i(v.xload.vdrain) v(clk) v(xdut.xanalog.vbc)
tran 1n 12.6u 0 10n
let iout = i(v.xload.vdrain)
let vbc = v(xdut.xanalog.vbc)
set wr_singlescale
set wr_vecnames
wrdata settle.dat iout v(clk) vbc
.endc
.end
