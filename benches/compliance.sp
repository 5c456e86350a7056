* rakmono compliance: code 1023 with the output swept from 0.2 to 0.8 V by a source in series with the load

.include ../spice/rakmono.spice
.include decoded.spice
.include load.spice
.param vdd=1.8 range=0

vvdd vdd 0 {vdd}
vcode code 0 1023
.include analog_pins.spice

viref iref iref_sink 0
iref iref_sink 0 10u
rref iref_sink 0 100meg
cref iref_sink 0 0.5p

vdump dump 0 0
vshift out load 0
xload load 0 driver_load

* bypass skips the devices whose voltages moved less than the tolerances
* itl1=500: with mismatch, the first point of some samples took over the default 100 Newton iterations, and
* gmin stepping then settled on a false solution with vbp at vdd and 74 mA in the load
.option reltol=1e-6 abstol=1e-13 vntol=1e-9 klu bypass=1 itl1=500

.control
save i(vshift) v(out) v(xdut.n_0) v(xdut.n_1) v(xdut.n_2) v(xdut.n_3) v(xdut.n_4) v(xdut.n_5) v(xdut.n_6) v(xdut.n_7)
+ v(xdut.n_8) v(xdut.n_9) v(xdut.n_10) v(xdut.n_11) v(xdut.n_12) v(xdut.n_13) v(xdut.n_14) v(xdut.n_15) v(vdd)

* HSPICE mode, which the kit's models are read in, solves every point of a DC sweep as a new
* operating point. Clearing it once the netlist is read lets each point start from the last one.
set ngbehavior=a
echo "*ng_script" > sweep_mode.ngs
source sweep_mode.ngs
dc vshift -0.8 0.15 0.002
let iout = i(vshift)

* window 0.2 V to 0.8 V, with its ends interpolated
meas dc i_low find iout when v(out)=0.2
meas dc i_high find iout when v(out)=0.8
let inside = (v(out) ge 0.2) * (v(out) le 0.8)
let greatest = vecmax(iout * inside)
let least = vecmin(iout * inside + (1 - inside))
let greatest = max(greatest, max(i_low, i_high))
let least = min(least, min(i_low, i_high))
let change_pct = 100 * (greatest - least) / ((greatest + least) / 2)

* smallest main-device Vsd inside the window
let vsd = v(vdd) - v(xdut.n_0)
let vsd = min(vsd, v(vdd) - v(xdut.n_1))
let vsd = min(vsd, v(vdd) - v(xdut.n_2))
let vsd = min(vsd, v(vdd) - v(xdut.n_3))
let vsd = min(vsd, v(vdd) - v(xdut.n_4))
let vsd = min(vsd, v(vdd) - v(xdut.n_5))
let vsd = min(vsd, v(vdd) - v(xdut.n_6))
let vsd = min(vsd, v(vdd) - v(xdut.n_7))
let vsd = min(vsd, v(vdd) - v(xdut.n_8))
let vsd = min(vsd, v(vdd) - v(xdut.n_9))
let vsd = min(vsd, v(vdd) - v(xdut.n_10))
let vsd = min(vsd, v(vdd) - v(xdut.n_11))
let vsd = min(vsd, v(vdd) - v(xdut.n_12))
let vsd = min(vsd, v(vdd) - v(xdut.n_13))
let vsd = min(vsd, v(vdd) - v(xdut.n_14))
let vsd = min(vsd, v(vdd) - v(xdut.n_15))
let main_vsd_mv = 1000 * vecmin(vsd * inside + 10 * (1 - inside))
let iout_ua = 1e6 * (greatest + least) / 2
print change_pct main_vsd_mv iout_ua
.endc
.end
