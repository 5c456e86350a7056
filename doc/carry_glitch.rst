Glitch at the 511 to 512 carry
==============================

This note analyses the carry of the circuit before the carry repair, whose out switches sat below their
cascodes. The repair put the out and dump switches above the cascodes, and an out cascode no longer forms its
channel from out when it turns on. The settle bench now prints the glitch of both carries as rise_glitch_pc
and fall_glitch_pc, and the datasheet gives their figures. The runs below were not repeated on the repaired
circuit, nor on the matrix of the large-step repair, where out and dump share one cascode.

At the carry from 511 to 512, source 7 leaves the divider for its out cascode, and the six divider branches
that carried 63 units of it to the output move to dump. The exchange is meant to be even, but the load current
first falls by up to 460 LSB (720 uA) at 0.4 ns after the clock edge. It is still 285 LSB low at 1 ns and
45 LSB low at 3 ns, and out dips by 40 mV while vbc moves by 1.5 mV. The settle bench prints the net charge
of this error as glitch_pc: the load current less its final value (the held 512 at the end of its 1 us hold),
integrated from the clock edge over 25 ns. No row of the specification holds it.

Where the charge goes
---------------------

To find what draws the charge, we ran the settle deck at tt once by hand on 2026-12-20, from a scratch copy
of the deck and netlist that `signoff sim` wrote for it, with 0 V sources added in series: one in the switch
block's out pin, one in the steering block's out pin, and one in the drain of source 7's out cascode. Its load
current gives 0.91 pC, as does the settle bench at tt in `make crossings`. All figures here come from the schematic. The table splits the
charge over the first 25 ns by where it flows.

.. list-table::
   :header-rows: 1

   * - Path at out
     - Charge (pC)
     - When (ns after the edge)
   * - Steering pairs, out-side devices passing current from out into the falling branch nodes
     - 0.37 drawn
     - 0.3 to 2.5
   * - Steering pairs, divider share still reaching out before its branches leave
     - 0.16 given
     - 0 to 0.3, and 2.6 onwards
   * - Out cascode of source 7, drain current reversed while its channel forms
     - 0.18 drawn
     - 0.2 to 2.4
   * - Out cascode of source 7, short of 100 uA while its source node charges
     - 0.52 missing
     - 0.5 to 10
   * - Out cascodes of sources 0 to 6 and the out wire
     - 0.00
     - a capacitive swing that returns within 2 ns
   * - Load, net
     - 0.91 missing
     -

The fast part of the dip comes from two paths. The drivers make before they break. gn falls within 0.5 ns
and turns on the dump-side devices of the steering pairs, but gp rises slowly and is still below 0.35 V at
2.6 ns, so the out-side devices stay on. The branch nodes fall from 0.70 V, just above out, to 0.34 V, and for
about 2 ns each pair joins out to dump through its branch node, with up to 600 uA at 0.4 ns. At the same
time source 7's switch closes. Its out cascode's source node had decayed to 1.03 V in the 3 us at code 511,
and it now rises to 1.51 V (half way at 0.6 ns, 90 % at 3.8 ns). As the cascode's channel forms, its drain
takes part of that charge from out, up to 390 uA at 0.4 ns. For the next few nanoseconds the cascode passes
less than the 100 uA of its main device, which is the turn-on that the settling budget allows for. The
switch's gate coupling moves the cascode's source node by only 14 mV and draws nothing from out directly.

A later fix
-----------

Keeping the idle out cascodes alive, with a small current into each idle cascode's source node so that it stays
near 1.5 V with its channel formed, would remove the cascode's share (0.70 pC) and the 1/t tail after a
downward step. It would leave the steering pairs' 0.37 pC. That part needs the pairs' gates to cross near
the level where both devices share the branch current (a faster gp rise or a slower gn fall), while the branch
node must still never float. Nothing is changed now, because the 511 to 512 row is met with margin.

The hand run took 253 s of CPU for 5.65 us of transient, and it is not part of any make target.
