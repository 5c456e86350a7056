* rakmono divider: source 7 into the drawn core's 64 units, the seven branch currents and the DNL they set

.include ../build/xschem/refmirror.spice
.param vdd=1.8

vvdd vdd 0 {vdd}

* reference: 10 uA sink with 100 MOhm and 0.5 pF, through the reference mirror as in the DAC
iref iref 0 10u
rref iref 0 100meg
cref iref 0 0.5p
* range 0: range_n high, so group B's replica switch is open
vrange_n range_n 0 {vdd}
xref vdd 0 iref vbc ref refb range_n refmirror

* source 7 feeds div, the other fifteen sit at the cascodes' level
xcore vdd iref ref refb rest rest rest rest rest rest rest rest div rest rest rest rest rest rest rest
+ vbc div b5 b4 b3 b2 b1 b0 bt core
vrest rest 0 {vdd-0.3}

* branches held at the steering pairs' level
vb5 b5 0 0.75
vb4 b4 0 0.75
vb3 b3 0 0.75
vb2 b2 0 0.75
vb1 b1 0 0.75
vb0 b0 0 0.75
vbt bt 0 0.75

* 0.01 LSB of the divider is 16 nA on 100 uA
.option reltol=1e-6 abstol=1e-13 vntol=1e-9

.control
op
let i5 = i(vb5)
let i4 = i(vb4)
let i3 = i(vb3)
let i2 = i(vb2)
let i1 = i(vb1)
let i0 = i(vb0)
let it = i(vbt)
let lsb = (i5 + i4 + i3 + i2 + i1 + i0 + it) / 64

* a fine step is set by the trailing ones it clears; the carry step is the terminating branch
let steps = unitvec(7)
let steps[0] = i0
let steps[1] = i1 - i0
let steps[2] = i2 - i1 - i0
let steps[3] = i3 - i2 - i1 - i0
let steps[4] = i4 - i3 - i2 - i1 - i0
let steps[5] = i5 - i4 - i3 - i2 - i1 - i0
let steps[6] = it
let max_dnl_lsb = vecmax(abs(steps / lsb - 1))

let lsb_ua = 1e6 * lsb
let div_v = v(div)
let vbc_v = v(vbc)
print max_dnl_lsb lsb_ua div_v vbc_v
.endc
.end
