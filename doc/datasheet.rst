rakmono datasheet
=================

rakmono is a 10-bit current-output DAC for the bias and power-control current of a burst-mode laser driver on
SKY130. It sources 1.5625 uA a code, 1598.4 uA at code 1023, from a 10 uA reference, into the driver's
diode-connected mirror. A segment-following fine divider makes every step positive by construction, whatever
the unit sources' mismatch.

The matched core (reference, unit sources and divider units) is drawn in common centroid and clean in DRC and
LVS. The switches, cascodes, steering pairs, drivers, reference mirror and logic are simulated from their
schematics. Every figure below names the run that made it. "Release run" is `signoff run --release` on both
sign-off configurations, made on a clean clone of this tree on 2026-12-21, and "schematic runs" are
`signoff sim ... --schematic` of the same benches, same corners and same seeds, made the same day.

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

Normal operation
----------------

The code on code[9:0] is decoded and registered on the rising edge of clk, and the output reaches the new
current within 1 LSB about 11 ns after that edge at tt (13 ns at worst over the corners, settle bench of the
release run). rst_n low clears the register to code 0 at once, with no clock. The output current is 1.5625 uA
a code for a 10 uA reference, so it scales with the current sunk from iref (159.84375 times it at code 1023).
out must stay between 0.2 and 0.8 V. The current that is not at out flows from dump, which is tied to vss. The
10 uA reference and the load's 2 pF set the specified conditions, and the supply is 1.62 to 1.98 V from -40 to
125 C.

To place the DAC in an xschem schematic, use xschem/rakmono.sym, whose pins netlist in the order of
`.subckt rakmono` (the build checks this with `make symbol`), and include spice/rakmono.spice after
`make logic`, which writes the logic's netlist that it includes. For system simulation, the Verilog-A model
below stands in for the whole DAC.

How it works
------------

Sixteen PMOS unit sources of 100 uA take the top four bits. Each is 40 fingers of W 14 um, L 2 um (1120 um2),
biased near 0.1 V of overdrive. For segment k = code[9:6], the sources below k are switched to out, source k
to the divider and the rest to dump. The divider is 64 unit cells (W 3 um, L 3 um) with a common source,
grouped 32, 16, 8, 4, 2, 1 and a terminating 1 that always dumps, and code[5:0] steers each group to out or
dump through a low-Vt pair. Going from (k, 63) to (k+1, 0), 63 units of source k leave the output while
source k arrives whole, so the step is one unit of source k.

Each source's drain, n, has three paths, and each passes the same devices below its cascode level: a regular
pfet switch (W 24 um, L 0.15 um) and then 64 copies of the divider unit cell on vbc. On the divider path the
64 cells are the divider itself. On the out and dump paths they are the path's own cascode, and above it sits
a low-Vt switch (16 cells of W 2 um, L 0.35 um) to out or to dump, in an n-well tied to its own source. So n
sits at the same voltage whichever path is on, within 0.003 LSB of carry shift (carry_dnl, below), and the
main device's output conductance cannot move a carry. No cascode is ever cut off. When a path goes idle, its
low-Vt switch opens first, the cascode charges to n through the lower switch and sits in triode with its
channel formed, and about 10 ns later the lower switch opens too, so that the idle cascode's 4.8 pF of channel
no longer loads n. A keeper (W 0.42 um, L 10 um) holds the idle cascode at n against leakage. When a path
turns on, both switches close within a nanosecond, and the cascode gives up a third of its channel charge,
most of it toward out. Every segment change swaps one idle cascode for another, so the charge that vbc sees
nearly cancels.

The reference is 4 fingers of the same finger, so the mirror ratio is exactly 10 in whole fingers. A replica
switch and replica cascode hold its drain at the level of n. Its mismatch is common to all 16 sources and
sets the spread of the full-scale current, which is why the finger was scaled in W and L together from the
first cut's W 14 um, L 1 um. The cascode bias vbc follows 0.3 V plus a unit cell's Vsg below vdd, from a
5 uA copy through two source fingers, and bottoms out at vss at ss_cold. vbc carries 200 pF of pfet gate to
vdd. The generator restores vbc only slowly, at about its 5 uA, which sets the settling of large steps.

Each switch gate has its own inverter. The divider switches and the steering pairs turn on fast and off slowly,
so a new path is on before the old one opens and n never floats. The low-Vt switches' inverters pull up with
W 1 um, L 0.15 um, so they open within a nanosecond, and the lower switches' pull up with W 0.42 um, L 4 um,
which opens them after the idle cascode has charged.

The logic decodes the code first and then registers all 54 lines, so no decoder glitch reaches a switch. The
steering pairs take both polarities from one flip-flop's Q and Q_N.

Performance
-----------

Conditions: tt is 1.8 V and 27 C, ss_cold 1.62 V and -40 C with high R and C, ff_hot 1.98 V and 125 C with low
R and C. Mismatch takes 10 fixed seeds at each corner (4 for the model's rows). The load is a W 400 um,
L 0.3 um diode-connected nfet_01v8 with 2 pF. Each corner has two columns, the core from its schematic (sch.)
and from its extraction (ext.). The extraction lists the core's devices in another order than the
schematic, so a seed draws differently in each, and the columns compare spreads, not parts. The extracted
column comes from the release run, the schematic column from the schematic runs, except where a row says
otherwise.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Figure (limit)
     - tt sch.
     - tt ext.
     - ss_cold sch.
     - ss_cold ext.
     - ff_hot sch.
     - ff_hot ext.
   * - Smallest step, worst of 10 seeds (at least 0.01 LSB)
     - 0.778
     - 0.704
     - 0.750
     - 0.665
     - 0.808
     - 0.745
   * - Largest \|DNL\|, worst of 10 seeds (at most 0.8 LSB, stretch 0.5)
     - 0.356
     - 0.296
     - 0.404
     - 0.335
     - 0.306
     - 0.255
   * - Largest carry-step \|DNL\|, worst of 10 seeds (LSB, no row)
     - 0.041
     - 0.030
     - 0.056
     - 0.047
     - 0.034
     - 0.024
   * - Endpoint INL, worst of 10 seeds (LSB, no row)
     - 0.89
     - 0.88
     - 1.03
     - 1.00
     - 0.73
     - 0.75
   * - Largest \|DNL\| and endpoint INL without mismatch (LSB), the model bench's transistor sweep in `signoff sim`, 2026-12-21
     - 0.0035, 0.054
     - 0.0035, 0.054
     - 0.0031, 0.039
     - 0.0026, 0.040
     - 0.0038, 0.060
     - 0.0038, 0.060
   * - Full-scale error, range over 10 seeds (within 4 %)
     - -1.89 to +0.83
     - -1.70 to +2.32
     - -1.95 to +1.20
     - -1.73 to +2.84
     - -1.59 to +0.65
     - -1.38 to +1.93
   * - Smallest main-device Vsd at code 1023, over 10 seeds (at least 120 mV, own row)
     - 271
     - 270
     - 151
     - 151
     - 293
     - 292
   * - Code-1023 change for out from 0.2 to 0.8 V (at most 1 %), and the least main-device Vsd over it
     -
     -
     - 0.0170 %, 153 mV
     - 0.0170 %, 153 mV
     -
     -
   * - 511 to 512 settling from the clock edge (at most 25 ns)
     - 9.7
     - 10.8
     - 13.6
     - 12.8
     - 12.1
     - 13.0
   * - 512 to 511 settling (ns, no row)
     - 54.6
     - 52.9
     - 42.4
     - 41.8
     - 57.2
     - 55.5
   * - Ramp 480 to 543 at 20 MHz, smallest landed step (at least 0.01 LSB)
     - 0.913
     - 0.910
     - 0.560
     - 0.559
     - 0.925
     - 0.938
   * - Ramp, largest landed error (at most 1 LSB)
     - 0.065
     - 0.069
     - 0.288
     - 0.281
     - 0.051
     - 0.048
   * - Overhead supply current with the ramp running (at most 150 uA at tt)
     - 30.8
     - 30.8
     - 27.6
     - 27.6
     - 37.8
     - 37.8
   * - Model against transistors, largest \|DNL\|, worst of 4 seeds (within 0.1 LSB)
     - 0.0093
     - 0.0091
     - 0.0047
     - 0.0041
     - 0.0125
     - 0.0123
   * - Model's endpoint INL, worst of 4 seeds (at most 1 LSB, stretch)
     - 0.91
     - 0.43
     - 1.05
     - 0.48
     - 0.76
     - 0.36
   * - Divider DNL that the core sets, worst of 10 seeds (at most 0.8 LSB, core)
     - 0.347
     - 0.339
     - 0.393
     - 0.384
     - 0.299
     - 0.293

The model's endpoint INL on the schematic core reached 1.05 LSB at ss_cold on seed 2, past the stretch goal.
It is the same seed's transistor INL (1.03 LSB) read by the model, and the stretch row gates nothing. The
many-seed run below gives its share. The reference pin current read 10.004 to 10.010 uA in every run. The
model's own row at tt without mismatch, which the model's planted fault aims at, read 0.0088 LSB against
0.8.

.. image:: linearity_tt.png

DNL and INL at tt on the extracted core, without mismatch (`make crossings`, 2026-12-20) and for mismatch
seed 1 of the sign-off run of 2026-12-21, drawn by doc/plots.py. The circuit has not changed since.

.. image:: settle_tt.png

Output error after the clock edge that registers code 512 after 511, at tt on the extracted core (settle bench
of the same sign-off run, drawn by doc/plots.py).

Linearity over many seeds, from the model
-----------------------------------------

The sign-off's 10 seeds a corner are too few for the share of parts that meet a row. `make seeds` takes the
model's block runs and its 1024-code sweep, without the transistor sweep, over 300 fixed seeds at tt and at
ss_cold on the extracted core (4.6 CPU-seconds a seed, 46 CPU-minutes in all, 2026-12-21). The figures come
from the model. Its agreement with the transistors was last measured in the release run, within 0.013 LSB on
largest \|DNL\| at every corner. Seeds 1 to 300 are the same at both corners, so the two columns are 300 draws
at two corners, not 600 draws.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Figure
     - tt mean, sigma, worst
     - ss_cold mean, sigma, worst
     - Seeds meeting (tt, ss_cold)
   * - Largest \|DNL\| (LSB)
     - 0.145, 0.069, 0.409
     - 0.163, 0.078, 0.458
     - dnl (0.8): 100 %, 100 %. Stretch (0.5): 100 %, 100 %
   * - Smallest step (LSB)
     - 0.903, 0.063, 0.623
     - 0.888, 0.072, 0.567
     - monotonic (0.01): 100 %, 100 %
   * - Endpoint INL (LSB)
     - 0.532, 0.167, 1.188
     - 0.610, 0.192, 1.373
     - model_inl stretch (1): 98.3 %, 97.0 %
   * - Full-scale error (%)
     - -0.002, 0.804, +2.323
     - +0.188, 0.919, +2.843
     - fullscale (4 %): 100 %, 100 %

.. image:: model_seeds.png

Largest \|DNL\| and endpoint INL from the model over the 300 seeds, with the stretch goals dashed, drawn by
rakmono/seeds.py from `make seeds`.

The model leaves out one effect that the transistors show without mismatch. At tt the transistor sweep bows
the top two segments by up to 0.05 LSB of INL (the steps within segment 15 grow from 0.9993 to 1.0007 LSB),
and the model does not, so its INL reads up to about 0.05 LSB low near code 992. We have not run down the
cause. DNL and the model's agreement on it are not affected.

Full-scale current
------------------

The full-scale current follows the reference. `make fullscale-seeds` (2026-12-20) solved code 1023 for 100
fixed seeds at tt and at ss_cold on the extracted core and measured a sigma of 0.80 % and 0.92 %, means
within 0.16 % of the runs without mismatch, and a worst seed of +2.84 %, against the specification's 4 %
(the full-scale seeds note has both its runs). The model's 300 seeds above give the same sigmas, 0.80 % and
0.92 %, and the same worst seed.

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
     - core configuration, release run
   * - DRC (KLayout deck and Magic full rules), LVS
     - 0 errors, match
     - core configuration, release run
   * - Largest divider DNL that the core sets, worst of 10 seeds (tt, ss_cold, ff_hot)
     - 0.339, 0.384, 0.293 LSB (limit 0.8)
     - core configuration, release run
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

Crossings of the ranges
-----------------------

The compliance, linearity and settle benches also ran without mismatch at ff with 1.62 V and 125 C, at ss with
1.62 V, -40 C and low R and C, and at ff with 1.98 V, 125 C and high R and C (`make crossings`, 2026-12-20,
extracted core). Every figure met its row, and the least margin was settling at ff and 1.62 V, 13.7 ns. The
crossings note has the tables.

Tail after a downward step, and the carry glitch
------------------------------------------------

An out cascode whose switch opens discharges its own source node into out through its subthreshold current,
which decays as 1/t. After 1023 to 511 the output moved by a further 0.25 LSB at tt, 0.78 LSB at
ss_cold and 0.22 LSB at ff_hot between 1 us and 3 us after the step (drop_tail_lsb, release run). The
downward carry, 512 to 511, settles in 42 to 56 ns for the same reason. No row of the specification holds
either.

At the 511 to 512 carry the load current first dips by several hundred LSB for about 2 ns. The net charge of
its error over the first 25 ns is 0.91 pC at tt, 0.64 pC at ss_cold and 1.19 pC at
ff_hot (glitch_pc, release run), and 1.86 pC at the crossing of ff with 1.62 V (`make crossings`). About 0.7 pC of it comes from
source 7's out cascode forming its channel, and 0.37 pC from the steering pairs, which join out to dump through
their branch nodes for about 2 ns while the drivers make before they break (the carry glitch note). Keeping
the idle out cascodes alive would remove the tail and the cascode's share, and is left for later work.

Supply current and area
-----------------------

The overhead current, everything from vdd except the 1.6 mA that goes to out or dump, is 30.8 uA at tt
with the ramp running, against 150 uA (ramp bench, release run). The drawn core takes 46,827 um2. The other
blocks are not drawn.

Verilog-A model
---------------

model/rakmono.va describes the DAC for system simulation, and OpenVAF compiles it (`make model` writes
build/model/rakmono.osdi, which ngspice loads with pre_osdi). Its ports are vdd, vss, out, dump and code_9 to
code_0, read against half of vdd. It has no register, so out follows the code pins. For segment k and fine
code f the target output current is

    I(out) = sum of output_current_i for i < k  +  divider_current_k * S(f)  -  k * output_conductance * V(out)

where S(f) is the sum of the branch currents whose bits are set in f over the sum of all seven. The output
reaches that target as a first-order lag, with rise_time_constant while the target is above the output and
fall_time_constant otherwise, and dump takes the rest of the 16 sources' current.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Meaning
     - Value at tt, no mismatch (model bench in `signoff sim`, 2026-12-21)
   * - output_current_0 to output_current_15
     - A
     - each source at out, at 0 V on out
     - 100.12 uA
   * - divider_current_0 to divider_current_15
     - A
     - each source on the divider
     - 100.12 uA
   * - branch_current_32, _16, _8, _4, _2, _1
     - A
     - each divider branch with source 8 on the divider
     - 50.01, 25.00, 12.50, 6.250, 3.125, 1.563 uA
   * - terminating_current
     - A
     - the terminating unit, always at dump
     - 1.568 uA
   * - output_conductance
     - S
     - each source at out
     - 5.4 nS
   * - rise_time_constant, fall_time_constant
     - s
     - time to 1 - 1/e of a code 0 to 1023 step and of the step back to 0, from the drivers' inputs
     - 0.19, 0.36 ns

The model bench (benches/model.py) makes the block runs at the corner and seed of the run, through exactly the
netlist of the transistor sweep, so that every device gets the same mismatch draw. It drives the switch
drivers' inputs through a sequence of states: every source at dump, each source alone at out, each source on
the divider with its branches at dump and then at out, each branch alone, and code 1023 at two out voltages
for the conductance. Every current at out is taken against a state with the same switches off, so that the off
switches' leakage cancels, as it does between the transistor sweep's codes. That leakage is larger since the
repair, because an idle low-Vt out switch now holds n's voltage off out: 1.9 uA at code 0 at ff_hot without
mismatch, 0.003 uA at tt (linearity bench in `signoff sim`, 2026-12-21). A transient from code 0 to 1023 and
back gives the two time constants. The bench then sweeps the compiled model through all 1024 codes into the
same load, sweeps the transistors, and prints model.dnl_agreement_lsb, the difference of their largest
\|DNL\|. It also prints the block runs' code-1023 current against the transistor sweep's, which differed by at
most DRAW_CHECK pA in the release run, so the draws matched.

Last, the bench steps the drivers' inputs from 511 to 512 and back, on the transistors and on the model, and
prints each carry's time to within 1 LSB for both. At tt without mismatch the transistors took 14.2 ns
and 17.1 ns, and the model, whose lag starts within 1 LSB of a 1 LSB step, 0 ns (model bench in
`signoff sim`, 2026-12-21). The model leaves out what happens inside those nanoseconds: the carry glitch
(an excursion of tens of LSB past the new code, in the step's direction, that decays in 15 to 20 ns), the
large steps' slow tail while vbc recovers (the model's time constants are the first swing's, under a
nanosecond), the register, the INL bow above and the leakage offset at code 0. A loop simulated with the model
sees each code at once. Because both carries stay on the new code's side of the midpoint from 25 ns on, a loop
that samples 25 ns or more after its clock edge sees the same code with the model as with the transistors.
Its currents hold for the reference current of its block runs.

Rows not met
------------

Every binding row of the specification is met at every corner on the extracted core, and signoff/pending is
empty. The stretch goal on the model's endpoint INL, which gates nothing, is met in the release run but not
for every part. The model's endpoint INL stays within 1 LSB for 98.3 % of seeds at tt and 97.0 % at ss_cold
(`make seeds`), and reached 1.05 LSB on one seed of the schematic runs. The switches, cascodes, steering
pairs, drivers and reference mirror are not drawn, and signoff therefore labels the DAC's rows as met on the
schematic.
