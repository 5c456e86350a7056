* rakmono full scale: one operating point at code 1023 against the measured reference current

.include ../spice/rakmono.spice
.include decoded.spice
.include load.spice
.param vdd=1.8 range=0

vvdd vdd 0 {vdd}
vcode code 0 1023
.include analog_pins.spice

* reference: 10 uA sink with 100 MOhm and 0.5 pF, pin current measured
viref iref iref_sink 0
iref iref_sink 0 10u
rref iref_sink 0 100meg
cref iref_sink 0 0.5p

* code-1023 gain over the reference: 159.84375 in range 0, half of it in range 1
vgain gain 0 {159.84375 / (1 + range)}

vdump dump 0 0
vout out load 0
xload load 0 driver_load

* itl1=500: with mismatch, the first point of some samples took over the default 100 Newton iterations, and
* gmin stepping then settled on a false solution with vbp at vdd and 74 mA in the load
.option reltol=1e-6 abstol=1e-13 vntol=1e-9 klu itl1=500

.control
save i(vout) i(viref) v(gain) v(vdd) v(xdut.n_0) v(xdut.n_1) v(xdut.n_2) v(xdut.n_3) v(xdut.n_4) v(xdut.n_5) v(xdut.n_6)
+ v(xdut.n_7) v(xdut.n_8) v(xdut.n_9) v(xdut.n_10) v(xdut.n_11) v(xdut.n_12) v(xdut.n_13) v(xdut.n_14) v(xdut.n_15)
op
let iout_ua = 1e6 * i(vout)
let iref_ua = 1e6 * i(viref)
let fullscale_error_pct = 100 * (i(vout) / (v(gain) * i(viref)) - 1)
print fullscale_error_pct iout_ua iref_ua

* smallest main-device Vsd
let vsd = v(vdd) - v(xdut.n_0)
foreach index 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let vsd = min(vsd, v(vdd) - v(xdut.n_$index))
end
let main_vsd_mv = 1000 * vsd
print main_vsd_mv
.endc
.end
