rakmono datasheet
=================

rakmono is a 10-bit current-output DAC for the bias and power-control current of a burst-mode laser driver on
SKY130. It sources 1.5625 uA a code, 1598.4 uA at code 1023, from a 10 uA reference, into the driver's
diode-connected mirror. A segment-following fine divider makes every step positive by construction.

The matched core (reference, unit sources and divider units) is drawn in common centroid and clean in DRC and
LVS. Every DAC figure below simulates that core from its extraction, with the switches, cascodes, steering
pairs, drivers, reference mirror and logic from their schematics. Each figure names the run that made it.
The sign-off run is the one that `.ci/run` made on a clean clone of this tree on 2026-12-21.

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

Sixteen PMOS unit sources of 100 uA take the top four bits. Each is 40 fingers of W 14 um, L 2 um (1120 um2),
biased near 0.1 V of overdrive. For segment k = code[9:6], the sources below k are switched to their out
cascodes, source k to the divider and the rest to their dump cascodes. The divider is 64 unit cells
(W 3 um, L 3 um) with a common source, grouped 32, 16, 8, 4, 2, 1 and a terminating 1 that always dumps, and
code[5:0] steers each group to out or dump through a low-Vt pair. Going from (k, 63) to (k+1, 0), 63 units of
source k leave the output while source k arrives whole, so the step is one unit of source k. Each cascode is
64 copies of the divider unit cell, so the node n between a main device and its three switches sits at the
same voltage whichever path is on, and a carry cannot shift.

The reference is 4 fingers of the same finger, so the mirror ratio is exactly 10 in whole fingers. A replica
switch and replica cascode hold its drain at the level of n. Its mismatch is common to all 16 sources and
sets the spread of the full-scale current, which is why the finger was scaled in W and L together from the
first cut's W 14 um, L 1 um. The cascode bias vbc follows 0.3 V plus a unit cell's Vsg below vdd, from a
5 uA copy through two source fingers, and bottoms out at vss at ss_cold. vbc carries 200 pF of pfet gate to
vdd, because each out cascode that turns on draws about 1 pC from it.

The logic decodes the code first and then registers all 54 lines, so no decoder glitch reaches a switch. The
steering pairs take both polarities from one flip-flop's Q and Q_N.

The drawn core
--------------

.. image:: core_layout.png

The core (doc/core_layout.py draws the picture from `make layout`, without the metal4 vdd plate) holds the
16 main devices, the reference and the 64 divider units. Each main device is four quarters of 10 fingers in an
8 by 8 grid: source i takes one place in the top-left quadrant and its mirror images in the other three, so a
linear gradient in either axis cancels for every source. The reference's four fingers sit in the centre
column, one in each quadrant. The divider units form a band across the centre in two rows of 32, the lower
turned by 180 degrees, with branches b5 to b1 centred exactly and b0 and the terminating unit the nearest
single units to the centre. Dummy fingers and dummy units ring both, with n-tap strips in every gap, an
n-tap ring and a substrate ring. vdd is a metal4 plate fed along its top edge. By hand, the drop between the
reference and any main device at 1.6 mA is about 30 uV against a budget of 0.3 mV (the working is beside the
plate in layout/core.tcl), because the capacitance-only extraction cannot show it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Area
     - 46,827 um2 (222.8 um by 210.05 um)
     - core sign-off in CI
   * - DRC (KLayout deck and Magic full rules), LVS
     - 0 errors, match
     - core sign-off in CI
   * - Largest divider DNL that the core sets, worst of 10 seeds (tt, ss_cold, ff_hot)
     - 0.339, 0.384, 0.293 LSB (limit 0.8)
     - core sign-off in CI
   * - Wiring capacitance on each n, on div and on vbp
     - 229 to 238 fF, 124 fF, 2.6 pF
     - `signoff extract signoff/core.toml core`, 2026-12-20

The main devices take 17,920 um2 of gate, four times the first cut's 4,480 um2, for a full-scale sigma under
1 % (`make fullscale-seeds`) where the first cut's was 1.7 % (the second design review's 40-seed run).

Magic extracts the core finger by finger (1004 devices, 296 of them dummies). The build writes each group of
parallel fingers with equal terminals as one device whose mult carries the finger count, so that the kit
scales its mismatch by the group's whole area, and the DAC's benches simulate that netlist. On it, a nominal
sweep at tt gave the same smallest step, DNL, INL and full-scale error to five digits as on the
finger-by-finger netlist, in a fifth of the CPU time (hand runs of `signoff sim` at tt, 2026-12-20).

Performance
-----------

Conditions: tt is 1.8 V and 27 C, ss_cold 1.62 V and -40 C with high R and C, ff_hot 1.98 V and 125 C with low
R and C. Mismatch takes 10 fixed seeds at each corner. The load is a W 400 um, L 0.3 um diode-connected
nfet_01v8 with 2 pF. Figures without mismatch come from `signoff sim ... --samples 0` (ss_cold, ff_hot,
2026-12-21) and `make crossings` (tt, 2026-12-20), all others from the sign-off run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Largest \|DNL\|, no mismatch (LSB)
     - 0.0035
     - 0.0026
     - 0.0038
   * - Largest \|DNL\|, worst of 10 samples (LSB)
     - 0.296
     - 0.335
     - 0.255
   * - Smallest step, worst of 10 samples (LSB)
     - 0.704
     - 0.665
     - 0.745
   * - Largest carry-step \|DNL\|, worst of 10 samples (LSB)
     - 0.030
     - 0.047
     - 0.024
   * - Endpoint INL, no mismatch and worst of 10 samples (LSB)
     - 0.054, 0.88
     - 0.040, 1.00
     - 0.060, 0.75
   * - Full-scale error, no mismatch and range over 10 samples (%)
     - +0.05, -1.70 to +2.32
     - +0.24, -1.73 to +2.84
     - +0.06, -1.38 to +1.93
   * - Smallest main-device Vsd at code 1023, over 10 samples (mV)
     - 270
     - 151
     - 292
   * - 511 to 512 settling, and 512 to 511 (ns)
     - 10.8, 52.9
     - 12.8, 41.8
     - 13.0, 55.5
   * - Ramp at 20 MHz: smallest landed step, largest landed error (LSB)
     - 0.910, 0.069
     - 0.559, 0.281
     - 0.938, 0.048
   * - Overhead supply current with the ramp running (uA)
     - 30.8
     - 27.6
     - 37.8

The output compliance at ss_cold, code 1023, out from 0.2 to 0.8 V, is 0.017 %, with 153 mV left across the
main devices (compliance bench of the sign-off run). The reference pin current read 10.004 to 10.010 uA.

Full-scale current and INL over mismatch
----------------------------------------

The full-scale current follows the reference. `make fullscale-seeds` (2026-12-20) solved code 1023 for 100
fixed seeds at tt and at ss_cold on the extracted core and measured a sigma of 0.80 % and 0.92 %, means
within 0.16 % of the runs without mismatch, and a worst seed of +2.84 %, against the specification's 4 %
(the full-scale seeds note has both its runs). Untrimmed endpoint INL over the sign-off run's samples reached
1.00 LSB (ss_cold), set by the unit sources' mismatch. The first cut's smaller devices reached 1.83 LSB there
in its own sign-off run.
DNL is set by the divider's units and stayed within 0.34 LSB.

Crossings of the ranges
-----------------------

The compliance, linearity and settle benches also ran without mismatch at ff with 1.62 V and 125 C, at ss with
1.62 V, -40 C and low R and C, and at ff with 1.98 V, 125 C and high R and C (`make crossings`, 2026-12-20,
extracted core). Every figure met its row, and the least margin was settling at ff and 1.62 V, 13.7 ns. The
crossings note has the tables.

Tail after a downward step, and the carry glitch
------------------------------------------------

An out cascode whose switch opens discharges its own source node into out through its subthreshold current,
which decays as 1/t. After 1023 to 511 the output moved by a further 0.25 LSB at tt, 0.78 LSB at ss_cold and
0.22 LSB at ff_hot between 1 us and 3 us after the step (drop_tail_lsb, sign-off run). The downward carry,
512 to 511, settles in 42 to 56 ns for the same reason. No row of the specification holds either.

At the 511 to 512 carry the load current first dips by several hundred LSB for about 2 ns. The net charge of
its error over the first 25 ns is 0.91 pC at tt, 0.64 pC at ss_cold and 1.19 pC at ff_hot (glitch_pc,
sign-off run), and 1.86 pC at the crossing of ff with 1.62 V. About 0.7 pC of it comes from source 7's out
cascode forming its channel, and 0.37 pC from the steering pairs, which join out to dump through their branch
nodes for about 2 ns while the drivers make before they break (the carry glitch note). Keeping the idle out
cascodes alive would remove the tail and the cascode's share, and is left for later work.

Supply current
--------------

The overhead current, everything from vdd except the 1.6 mA that goes to out or dump, is 30.8 uA at tt with
the ramp running, against 150 uA (ramp bench of the sign-off run).

Not met yet
-----------

The model rows are not measured, because the Verilog-A model is not built: the model's agreement with the
transistors on largest \|DNL\| (within 0.1 LSB) and the model's endpoint INL over seeds (stretch, 1 LSB). The
list in signoff/pending names them. The switches, cascodes, steering pairs, drivers and reference mirror are
not drawn, and signoff therefore labels the DAC's rows as met on the schematic.

.. image:: linearity_tt.png

DNL and INL at tt on the extracted core, without mismatch (`make crossings`) and for mismatch sample 1 of the
sign-off run, drawn by doc/plots.py.

.. image:: settle_tt.png

Output error after the clock edge that registers code 512 after 511, at tt on the extracted core (settle bench
of the sign-off run, drawn by doc/plots.py).
