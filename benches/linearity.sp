* rakmono linearity: DC sweep of all 1024 codes with the drivers' inputs held at the decoded levels

.include ../spice/rakmono.spice
.include decoded.spice
.include load.spice
.param vdd=1.8 range=0

vvdd vdd 0 {vdd}
vcode code 0 0
.include analog_pins.spice

* reference: 10 uA sink with 100 MOhm and 0.5 pF, pin current measured
viref iref iref_sink 0
iref iref_sink 0 10u
rref iref_sink 0 100meg
cref iref_sink 0 0.5p

vdump dump 0 0
vout out load 0
xload load 0 driver_load

* 0.01 LSB is 16 nA on 1.6 mA
* bypass skips the devices whose voltages moved less than the tolerances, which is most of them
* itl1=500: with mismatch, the first point of some samples took over the default 100 Newton iterations, and
* gmin stepping then settled on a false solution with vbp at vdd and 74 mA in the load
.option reltol=1e-6 abstol=1e-13 vntol=1e-9 klu bypass=1 itl1=500

.control
save i(vout) i(viref) v(vdd) v(xdut.n_0) v(xdut.n_1) v(xdut.n_2) v(xdut.n_3) v(xdut.n_4) v(xdut.n_5) v(xdut.n_6) v(xdut.n_7) v(xdut.n_8) v(xdut.n_9) v(xdut.n_10) v(xdut.n_11) v(xdut.n_12) v(xdut.n_13) v(xdut.n_14) v(xdut.n_15)

* HSPICE mode, which the kit's models are read in, solves every point of a DC sweep as a new
* operating point. We clear it once the netlist is read (it is applied when a command file is
* read), so that each code starts from the previous code's solution. The solution is the same.
set ngbehavior=a
echo "*ng_script" > sweep_mode.ngs
source sweep_mode.ngs
dc vcode 0 1023 1
let iout = i(vout)
let iref = i(viref)
set wr_singlescale
set wr_vecnames
wrdata sweep.dat iout iref

* smallest main-device Vsd at code 1023
let top = length(iout) - 1
let vsd = v(vdd)[top] - v(xdut.n_0)[top]
foreach index 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let vsd = min(vsd, v(vdd)[top] - v(xdut.n_$index)[top])
end
let main_vsd_mv = 1000 * vsd
print main_vsd_mv
.endc
.end
