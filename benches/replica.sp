* rakmono replica: reference drains against n in the out, divider and dump states, code 512

.include ../spice/rakmono.spice
.include decoded.spice
.include load.spice
.param vdd=1.8 range=0

vvdd vdd 0 {vdd}
vcode code 0 512
.include analog_pins.spice

viref iref iref_sink 0
iref iref_sink 0 10u
rref iref_sink 0 100meg
cref iref_sink 0 0.5p

vdump dump 0 0
vout out load 0
xload load 0 driver_load

* group B's drain counts only in range 1, where its switch is closed
vrange in_range1 0 {range}

* itl1=500: with mismatch, the first point of some samples took over the default 100 Newton iterations, and
* gmin stepping then settled on a false solution with vbp at vdd and 74 mA in the load
.option reltol=1e-6 abstol=1e-13 vntol=1e-9 klu itl1=500

.control
save v(xdut.ref) v(xdut.refb) v(xdut.n_0) v(xdut.n_8) v(xdut.n_15) v(in_range1)
op
let offset = 0
foreach node n_0 n_8 n_15
  let offset = max(offset, abs(v(xdut.ref) - v(xdut.$node)))
  let offset = max(offset, v(in_range1) * abs(v(xdut.refb) - v(xdut.$node)))
end
let replica_offset_mv = 1000 * offset
let ref_mv = 1000 * v(xdut.ref)
let n_out_mv = 1000 * v(xdut.n_0)
print replica_offset_mv ref_mv n_out_mv
.endc
.end
