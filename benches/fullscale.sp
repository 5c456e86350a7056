* rakmono full scale: one operating point at code 1023 against the measured reference current

.include ../spice/rakmono.spice
.include decoded.spice
.include load.spice
.param vdd=1.8

vvdd vdd 0 {vdd}
vcode code 0 1023
.include analog_pins.spice

* reference: 10 uA sink with 100 MOhm and 0.5 pF, pin current measured
viref iref iref_sink 0
iref iref_sink 0 10u
rref iref_sink 0 100meg
cref iref_sink 0 0.5p

vdump dump 0 0
vout out load 0
xload load 0 driver_load

.option reltol=1e-6 abstol=1e-13 vntol=1e-9 klu

.control
save i(vout) i(viref)
op
let iout_ua = 1e6 * i(vout)
let iref_ua = 1e6 * i(viref)
let fullscale_error_pct = 100 * (i(vout) / (159.84375 * i(viref)) - 1)
print fullscale_error_pct iout_ua iref_ua
.endc
.end
