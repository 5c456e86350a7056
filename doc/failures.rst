Design failures
===============

Each failure met while building rakmono, with its cause and its fix.

Steering-pair well on the branch node leaks at ff_hot
-----------------------------------------------------

The first circuit put both low-Vt devices of each steering pair in one n-well tied to the branch node, as the
plan had it. At ff_hot the DC sweep lost 0.24 LSB at the carry into code 64, growing to 6.6 LSB (a falling
step) at 960. A branch that is steered to dump sits only a few hundred millivolts above vss, because its
dump-side device has its gate at vss. The out-side device's drain is at the output, up to 0.66 V at that
corner, so its drain-to-well junction was forward biased by up to 0.4 V at 125 C, and the leak grew with the
number of dumping branches. The out-side device's well is now tied to out. Its source-to-well junction is then
forward biased only by the pair's drop when the branch is steered to out, which also lowers its threshold. The
dump side keeps its own well on the branch node. The draft sweep at ff_hot then gave 0.004 LSB DNL.

Load diode too small for the output range
-----------------------------------------

A first load of W 60 um put code 1023 at 0.93 V at tt, above the 0.8 V the specification allows, and the
steering pairs' junctions leaked there as above. The load is now W 400 um, L 0.3 um in 80 fingers, which
keeps code 1023 at 0.78 V at ss_cold and 0.66 V at ff_hot.
