rakmono datasheet
=================

rakmono is a 10-bit current-output DAC for the bias and power-control current of a burst-mode laser driver on
SKY130. It sources 1.5625 uA a code, 1598.4 uA at code 1023, from a 10 uA reference, into the driver's
diode-connected mirror. A segment-following fine divider makes every step positive by construction. All
figures here are from the schematic in ngspice, from the sign-off run named beside each one. Nothing is drawn
or extracted yet.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - 1.62 to 1.98 V, shared by the analog blocks and the logic
   * - vss
     - ground
     -
   * - iref
     - input
     - 10 uA reference, sunk from this pin. The pin sits at vbp, one main-device Vsg below vdd.
   * - out
     - output
     - 0 to 1598.4 uA into the driver's diode-connected nfet_01v8 mirror, 0.2 to 0.8 V
   * - dump
     - output
     - the steered-away current, tied to vss
   * - clk
     - input
     - register clock, 20 MHz
   * - rst_n
     - input
     - active-low asynchronous reset to code 0
   * - code[9:0]
     - input
     - DAC code, decoded and then registered on the rising edge of clk

How it works
------------

Sixteen PMOS unit sources of 100 uA (20 fingers of W 14 um, L 1 um each) take the top four bits. For segment
k = code[9:6], the sources below k are switched to their out cascodes, source k to the divider and the rest to
their dump cascodes. The divider is 64 unit cells (W 3 um, L 3 um) with a common source, grouped 32, 16, 8, 4,
2, 1 and a terminating 1 that always dumps, and code[5:0] steers each group to out or dump through a low-Vt
pair. Going from (k, 63) to (k+1, 0), 63 units of source k leave the output while source k arrives whole, so
the step is one unit of source k. Each cascode is 64 copies of the divider unit cell, so the node n between a
main device and its three switches sits at the same voltage whichever path is on, and a carry cannot shift.

The reference mirror copies iref into the main devices at a ratio of 10 in whole fingers, with a replica switch
and replica cascode holding its drain at the level of n. The cascode bias vbc follows 0.3 V plus a unit cell's
Vsg below vdd and bottoms out at vss, which happens at ss_cold. vbc carries 200 pF of pfet gate to vdd, because
each out cascode that turns on draws about 1 pC from it.

The logic decodes the code first and then registers all 54 lines, so no decoder glitch reaches a switch. The
steering pairs take both polarities from one flip-flop's Q and Q_N.

Performance
-----------

Conditions: tt is 1.8 V and 27 C, ss_cold 1.62 V and -40 C with high R and C, ff_hot 1.98 V and 125 C with low
R and C. Mismatch takes 10 fixed seeds at each corner. The load is a W 400 um, L 0.3 um diode-connected
nfet_01v8 with 2 pF.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Largest \|DNL\|, no mismatch (LSB)
     - 0.0036
     - 0.0032
     - 0.0038
   * - Largest \|DNL\|, worst of 10 samples (LSB)
     - 0.250
     - 0.283
     - 0.215
   * - Smallest step, worst of 10 samples (LSB)
     - 0.753
     - 0.721
     - 0.787
   * - Largest carry-step \|DNL\|, worst of 10 samples (LSB)
     - 0.046
     - 0.055
     - 0.037
   * - Endpoint INL, no mismatch and worst of 10 samples (LSB)
     - 0.054, 1.58
     - 0.038, 1.83
     - 0.060, 1.30
   * - Full-scale error, no mismatch and range over 10 samples (%)
     - +0.07, -1.90 to +3.02
     - +0.41, -1.92 to +3.76
     - -0.01, -1.64 to +2.41
   * - 511 to 512 settling, and 512 to 511 (ns)
     - 9.2, 53.7
     - 13.7, 43.4
     - 12.2, 56.8
   * - Ramp at 20 MHz: smallest landed step, largest landed error (LSB)
     - 0.895, 0.100
     - 0.628, 0.336
     - 0.904, 0.087
   * - Overhead supply current with the ramp running (uA)
     - 31.0
     - 27.7
     - 38.0

The output compliance at ss_cold, code 1023, out from 0.2 to 0.8 V, is 0.019 %, with 153 mV left across the
main devices (compliance bench). All figures are from the sign-off run of this tree.

The full-scale current follows the reference device, which is 2 fingers. Over the 30 mismatch samples it
ranged from -1.92 % to +3.76 % against 159.84375 times the measured reference current. A hand estimate
from the kit's mismatch coefficient puts its sigma near 1.6 %; ten seeds a corner are too few to measure it. Untrimmed endpoint INL over the same samples reached
1.83 LSB (ss_cold), set by the unit sources' mismatch. DNL is set by the divider's units and stayed within
0.29 LSB.

After a large downward step the out cascodes that lose their switch discharge into out with a 1/t tail. After
1023 to 511 the output moved by a further 0.15 LSB at tt and 0.34 LSB at ss_cold between 1 us and 3 us after
the step (drop_tail_lsb). The 511 to 512 carry, the slowest single step, settled in 9.2 to 13.7 ns.

.. image:: linearity_tt.png

DNL and INL at tt without mismatch and for mismatch sample 10 (linearity bench of the sign-off run, drawn by doc/plots.py).

.. image:: settle_tt.png

Output error after the clock edge that registers code 512 after 511, at tt (settle bench of the sign-off run, drawn by doc/plots.py).
