rakmono datasheet
=================

rakmono is a 10-bit current-output DAC for the bias and power-control current of a burst-mode laser driver on
SKY130. It sources 1.5625 uA a code, 1598.4 uA at code 1023, from a 10 uA reference, into the driver's
diode-connected mirror. A second full-scale range halves that to 0.78125 uA a code and 799.2 uA at code 1023,
for lasers that need half the drive at twice the resolution. A segment-following fine divider makes every step positive by construction, whatever
the unit sources' mismatch.

The matched core (reference, unit sources and divider units) is drawn in common centroid and clean in DRC and
LVS. The switches, cascodes, steering pairs, drivers, reference mirror, the detector loop's monitor and
comparator, and the logic are simulated from their schematics. Every figure below names the run that made
it. "Release run" is `signoff run --release` on both sign-off configurations, made on a clean clone of commit
0d3c060 on 2026-12-21, before the detector loop. "CI run" is `.ci/run` on a clean clone of 3c37381 (2026-12-21), which ran
every row again with the loop built: the detector loop's figures, the model's, and those that the larger
logic moved (the ramp, the overhead current, the range change and the flow) come from it. Every other row of
the CI run read the same as the release run to the digits given here.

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
     - 0 to 1598.4 uA (range 0) or 0 to 799.2 uA (range 1) into the driver's diode-connected nfet_01v8 mirror,
       0.2 to 0.8 V
   * - dump
     - output
     - the steered-away current, tied to vss
   * - clk
     - input
     - register clock, 20 MHz
   * - rst_n
     - input
     - active-low asynchronous reset to code 0 and range 0; hold it low at power-up until vbp and vbc have
       settled (Normal operation)
   * - code[9:0]
     - input
     - DAC code, decoded and then registered on the rising edge of clk
   * - range
     - input
     - full-scale range, registered with code: 0 gives 1598.4 uA at code 1023 (LSB 1.5625 uA), 1 gives 799.2 uA
       (LSB 0.78125 uA); rst_n clears it to 0
   * - mon
     - input
     - monitor photodiode's anode, 10 to 400 uA sunk and held at or below 0.7 V, 1 to 15 pF (detector loop)
   * - itgt
     - input
     - target current, 10 to 100 uA, sunk from this pin (detector loop). The pin is the gate and drain of the
       comparator's target diode (pfet_01v8, W 100 um, L 4 um, behind its rail switch), so it sits one Vsg of
       that diode below vdd, close to vss at 100 uA at the slow, cold corner: the host's sink must hold its
       current there. The comparator and loop benches sink itgt from an ideal current source with a 100 MOhm
       shunt, which holds its current at any pin voltage.
   * - plm[1:0]
     - input
     - power levelling, registered on clk: the target times 1, 2 or 4; plm 3 acts as plm 2 (detector loop)
   * - loop_en
     - input
     - registered on clk: 0 takes the code from code[9:0]; its rise starts ranging, and while it is 1 code[9:0]
       is the ceiling (detector loop)
   * - meas
     - input
     - registered on clk: a rising edge with meas high samples the comparator, and the next rising edge applies
       the decision; meas changes only while clk is high (detector loop)
   * - level_ok
     - output
     - ranging has ended; cleared by rst_n, by loop_en falling and by a plm change (detector loop)
   * - fail
     - output
     - a decision asked the code past 0 or the ceiling, or a range change clamped it; held until loop_en falls
       (detector loop)
   * - code_q[9:0]
     - output
     - the code that the DAC is driven with, in both modes

Normal operation
----------------

The code on code[9:0] is decoded and registered on the rising edge of clk. A carry is the slowest single-code
step. At tt the output is within 1 LSB of the new current 10.1 ns after the edge going up (511 to 512) and
16.3 ns going down (512 to 511), and at worst 14.1 and 18.0 ns over the corners. The divider's own carry
(31 to 32, where all six branches switch) takes 9.7 ns both ways at tt and at worst 12.2 and 12.7 ns. In range
1 the carries take at worst 13.9 and 22.5 ns, and the divider's carry 19.0 and 19.7 ns. From 25 ns after any
of these carries' edges until the next edge, the output stays on the new code's side of the midpoint between
the old and new currents by at least 0.32 LSB in range 0 and 0.19 LSB in range 1, so a loop that samples 25 ns
or more after its clock edge never sees a step backward (settle bench of the release run).

A large step is as quick as a carry going up and is limited by the load going down. 0 to 1023 comes within
1 LSB of its final value in 13 ns at tt and at worst 90 ns (ss_cold, where a shoulder of about 1 LSB lasts
until about 100 ns). 1023 to 0 takes 87 ns at tt and at worst 104 ns, because the load diode's 2 pF
discharges through the diode itself as its current falls. 1 us after the edge the output is within 0.15 LSB
of the value it holds 3 us later in both directions, and vbc moves by less than 2.3 mV. In range 1 the same
steps take at worst 21 and 195 ns, and are within 0.14 LSB after 1 us. The datasheet's plot of both steps
at tt is below.

Each step overshoots for a few nanoseconds in its own direction. Going up, the output peaks at 1.30 times full
scale at tt and at worst 1.48 (31 to 1023 in range 1 at ss_cold), against a row of 1.5. A step down never
rises more than 4.3 % of full scale above its old current. The overshoot above the larger of the old and new
currents is at most 30 % of full scale in range 0 and 48 % in range 1, and its charge over 25 ns at most
1.56 pC, both on 0 or 31 to 1023 at ss_cold, against goals of 10 % and 0.3 pC that no row holds. A single
carry up overshoots by 15 to 25 % of full scale for about 2 ns with 0.32 to 0.48 pC. rst_n low clears the
register to code 0 at once, with no clock.

At power-up, rst_n must be held low until vbp and vbc have settled, because a code loaded earlier drives out
to several times that code's current for microseconds while vbc's 200 pF settles from its 5 uA branch, and
the driver's mirror passes that on to the laser. With rst_n low, code 0 dumps every source and none of it
reaches out. No bench here ramps the supply, so this datasheet gives no settling time for power-up.

.. image:: steps_tt.png

Both large steps through the register at tt, in both ranges, from the settle bench of the release run, drawn
by doc/plots.py. The upper plots give the output over full scale in the first 30 ns, the lower ones the error
from the final value up to 1.2 us.

The output current is 1.5625 uA a code for a 10 uA reference, so it scales with the current sunk from iref
(159.84375 times it at code 1023). out must stay between 0.2 and 0.8 V. The current that is not at out flows
from dump, which is tied to vss. The 10 uA reference and the load's 2 pF set the specified conditions, and the
supply is 1.62 to 1.98 V from -40 to 125 C. At 125 C the off out switches leak into out, so code 0 gives
35 nA at ff_hot (0.022 LSB) in range 0 and 15 nA (0.020 LSB) in range 1, against under 0.001 uA at tt
(linearity bench of the release run, without mismatch, held by the zero-scale rows at 1 LSB). These code-0
figures hold with the diode load, which carries only that leakage at code 0 and so holds out low; the
linearity bench always has the diode on out. With out held near the top of its range at 125 C, the out
switches of the dumped sources, whose p+ drains sit on out and whose n-wells are tied to their a, conduct
from drain into well, so code 0 sinks current from out and fails the zero-scale row.

The range input is registered with the code, so range 1 takes effect at a clock edge, and rst_n clears it
to range 0. Range 1 passes the reference through 8 fingers instead of 4, so every unit current halves, code
1023 gives 79.921875 times the reference current (799.2 uA for 10 uA) and the LSB is 0.78125 uA. Every step is
still positive by construction. A range change at code 1023 settles through vbp's and vbc's decoupling: the
output comes within 1 LSB of the new range's operating point 3.73 us after the edge going to range 1 and
4.93 us going back to range 0, at worst over the corners (range-change bench of the CI run), and has no
overshoot past 1 LSB. A loop that changes range should therefore wait 10 us before it trusts the output.

To place the DAC in an xschem schematic, use xschem/rakmono.sym, whose pins netlist in the order of
`.subckt rakmono` (the build checks this with `make symbol`), and include spice/rakmono.spice after
`make logic`, which writes the two logic netlists that it includes (the decoder and register, and the loop's
state machine and datapath). For system simulation, the Verilog-A model
below stands in for the whole DAC.

How it works
------------

Sixteen PMOS unit sources of 100 uA take the top four bits. Each is 40 fingers of W 14 um, L 2 um (1120 um2),
biased near 0.1 V of overdrive. For segment k = code[9:6], the sources below k are switched to out, source k
to the divider and the rest to dump. The divider is 64 unit cells (W 3 um, L 3 um) with a common source,
grouped 32, 16, 8, 4, 2, 1 and a terminating 1 that always dumps, and code[5:0] steers each group to out or
dump through a low-Vt pair. Going from (k, 63) to (k+1, 0), 63 units of source k leave the output while
source k arrives whole, so the step is one unit of source k.

Each source's drain, n, has two paths, and both pass the same devices below the cascode level: a regular
pfet switch (W 24 um, L 0.15 um) and then 64 copies of the divider unit cell on vbc. On the divider path the
64 cells are the divider itself. The other path has a cascode of its own, and above it, on its drain a, sit
two low-Vt switches side by side: one to out (24 cells of W 2 um, L 0.5 um) and one to dump (24 cells of
W 2 um, L 0.75 um), each in an n-well tied to a. So n sits at the same voltage whichever path is on, within a
few hundredths of an LSB of carry shift (carry_dnl, below), and the main device's output conductance cannot
move a carry. Moving a source between out and dump changes only which switch conducts, so a moves by about
0.1 V and the cascode stays in saturation. That is what keeps a large step clean: from 0 to 1023, fourteen
sources move from dump to out and only two (the one that leaves the divider and the one that enters it)
change state, as at a single carry.

The cascode of a source that is on the divider is idle. When a source moves to the divider, its out or dump
switch opens, the cascode charges a to n through the lower switch and sits in triode with its channel formed,
and 5 to 10 ns later the lower switch opens too, so that the idle cascode's channel, about 4.8 pF by hand,
no longer loads n. A keeper (W 0.42 um, L 10 um) holds the idle cascode at n against leakage and makes up
what the lower switch left, a few tens of mV, over microseconds. Every carry idles one cascode and wakes
another, so the charge that vbc sees nearly cancels.

The reference is 8 fingers of the same finger in two groups of 4, both centred in the core. Group A is always
in the mirror. Group B's drain, refb, has its own replica path, whose switch closes only in range 1, so the
10 uA flows through 4 fingers in range 0 and through 8 in range 1, and the mirror ratio is exactly 10 or 5 in
whole fingers. Each group's replica switch and replica cascode hold its drain at the level of n. The replica
cascode is 6 unit cells and two strings of 5 in series, 6.4 cells, so at 10 uA (or 5 uA a group in range 1) it
runs at exactly the cascodes' current a cell. At code 512 the reference drains sit within 0.88 mV of every
n in range 0 and 0.73 mV in range 1, at worst at ff_hot (replica bench of the release run, held by rows of our
own at 1 mV). The reference's mismatch is common to all 16 sources and sets the spread of the full-scale
current, which is why the finger was scaled in W and L together from the first cut's W 14 um, L 1 um.

The cascode bias vbc follows 0.3 V plus a unit cell's Vsg below vdd, from a 5 uA copy through two source
fingers (four at range 1's half current a finger), and comes down to 88 mV at ss_cold in range 0 and 93 mV in
range 1. Its three cells stay the same in both ranges, so vbc sits 5 to 18 mV apart between the ranges over the
corners and the cascodes' sources sit lower in range 1, which the main devices take as headroom (operating
points at code 512 on the schematic leaves, from a scratch deck in `signoff sim`, 2026-12-21). vbc carries 200 pF of pfet gate to vdd.

Each switch gate has its own inverter, and each inverter's pull-up passes two PMOS in parallel whose gates are
the gates of the source's other two switches. A switch therefore turns off only once the path that takes over
is on, so n never floats, and an out switch never turns off while it still holds its channel charge over out.
Without that interlock, 1023 to 0 first rose to 1.49 times full scale in range 1 at tt, because the out
switches started to turn off a tenth of a nanosecond before the dump switches turned on (settle bench,
`signoff sim`, 2026-12-21). The steering pairs have the
same interlock between their two sides. The low-Vt switches and the steering pairs pull up with W 1 um,
L 0.15 um and open within a nanosecond once released. The divider switches pull up with W 0.42 um,
L 0.5 um, and the lower switches with W 0.42 um, L 3 um, which opens them after the idle cascode has mostly
charged.

The logic decodes the code first and then registers all 54 lines and the range, so no decoder glitch reaches
a switch and the range changes at a clock edge. The steering pairs take both polarities from one flip-flop's Q
and Q_N, and group B's switches take range_n from the range flip-flop's Q_N.

Detector loop
-------------

With loop_en high, rakmono sets its own code from a monitor photodiode at the laser's back facet, as the
burst-mode transmitter of A High-Resolution Burst-Mode Laser Transmitter With Fast and Accurate Level
Monitoring for 1.25 Gb/s Upstream GPONs (Sections I and III) does. The photodiode's anode goes to mon and its
cathode to vdd. The monitor holds mon at the Vgs of a low-Vt sense device (0.50 to 0.69 V) and copies the
photocurrent 1:1 through an NMOS pair whose gates its amplifier drives. The comparator weighs that copy
against the current sunk from itgt, mirrored by 1, 2 or 4 (plm) in four unit fingers, at one node. The loop
logic runs a binary search from the MSB at start-up and then steps the code by one LSB a decision. Because no
step of the DAC can go backward, the loop then alternates between two adjacent codes and never hunts wider.

A decision takes two rising edges of clk. The host raises meas while clk is high. The falling edge that
follows releases the comparison node, which an amplifier in the comparator has held at the monitor's mon
voltage, and the node integrates the difference between copy and target for the clock's low phase (25 ns at
20 MHz). The next rising edge, the sample edge, fires a StrongARM latch, whose SR latch holds `above`, and
leaves the code alone. A flip-flop takes `above` at the falling edge after that, and the next rising edge, the
update edge, loads the loop's code register and the 54-line register with the same next code. So the DAC
shows each decision at the edge that makes it, and `above` reaches one flip-flop only. The clock may stop
high between decisions, and the node stays equalized while it does.

.. list-table::
   :header-rows: 1

   * - Phase
     - What the logic does
   * - loop_en registered high
     - the code register loads the first trial, 512 (or 0 with a ceiling below 512)
   * - ranging, 10 decisions
     - each keeps its trial bit if the photocurrent was below the target and loads the next trial; a trial
       above the ceiling (code[9:0] while the loop runs) is not applied and its bit is 0; level_ok rises at
       the tenth update edge
   * - tracking
     - one LSB up while the photocurrent is below the target, down while above, saturating at 0 and the
       ceiling; fail rises when a decision asks past either and holds until loop_en falls
   * - range change while running
     - during tracking the code halves (into range 0) or doubles (into range 1, clamped to the ceiling with
       fail), so the current stays put; during ranging the search restarts
   * - plm change while running
     - level_ok falls and the search reruns under the ceiling
   * - loop_en falls
     - the DAC takes code[9:0] at that edge; level_ok and fail clear

code_q[9:0] reads back the code the DAC is driven with, in both modes. rst_n clears the loop with the rest of
the logic. After loop_en rises, the host must wait 5 us before the first decision (below), and a ranging slot
should last at least 250 ns, the large step's settling, plus the monitor's 25.6 ns. Tracking slots of 100 ns
between the update edge and the next falling edge are enough.

Turning the loop on disturbs the DAC. The monitor's and comparator's bias branches hang on the reference's
gate line, the iref pin, and their gate and channel charge pulls it as they switch on. 250 ns after the edge
that registers loop_en, the output at code 512 is 46.7 LSB off its value 5 us later at tt, 51.6 LSB at
ss_cold and 36.2 LSB at ff_hot. In the first loop run at tt, which waited only 1 us, it recovered with a time
constant of about 0.7 us. This is listed in signoff/pending.

The loop bench (benches/loop.py) runs the whole IP on transistors with a laser and photodiode described in the
bench. The laser driver mirrors the load diode's drain current by 20. The laser's threshold is 6 mA at 27 C
and rises as exp(T / 110 K), and its slope efficiency is 0.25 W/A at 27 C and falls as exp(-T / 250 K). The
photodiode gives 0.02 A for each watt the laser emits (its responsivity times the back facet's share) and has
15 pF. The target is 50 uA at plm 0. These put the lock in a different segment at each corner, and at tt
between codes 511 and 512, the segment carry that the fine divider keeps monotonic. From reset, loop_en rises
with the ceiling at 1023, the first decision comes 5 us later, ranging slots are 0.4 us and tracking slots
0.1 us, and the bench judges the last 6 of 8 tracking decisions.

.. list-table::
   :header-rows: 1

   * - Loop bench (CI run)
     - tt
     - ss_cold
     - ff_hot
   * - Lock codes (the dither's two codes)
     - 511, 512
     - 348, 349
     - 945, 946
   * - Segment
     - 7 and 8 (the carry)
     - 5
     - 14
   * - Decisions from loop_en to level_ok (at most 10)
     - 10
     - 10
     - 10
   * - Spread of the code over the last 6 of 8 tracking decisions (at most 1 LSB)
     - 1
     - 1
     - 1
   * - Photocurrent over those decisions, off the target (at most 3 %)
     - 0.006 %
     - 0.227 %
     - 0.089 %
   * - Photocurrent step of one LSB at the lock, of the target (no row)
     - 0.338 %
     - 0.404 %
     - 0.211 %
   * - Output 250 ns after loop_en is registered, off its value 5 us later (at most 1 LSB, missed)
     - 46.7 LSB
     - 51.6 LSB
     - 36.2 LSB

.. image:: loop.png

The code and the photocurrent of the three runs, drawn by doc/plots.py from the CI run's loop records. At tt
every bit of code_q changes between 511 and 512, and the upper plot catches them passing through other values
within the edge. In the lower plot each update edge shows as the DAC's own carry glitch, and the zigzag of
about 0.1 % from point to point is the trapezoidal rule's ringing, which the comparator's 25 ns window
averages (the loop's codes were the same with Gear).

The monitor and comparator have rows of their own, from the monitor bench, the loop-gain bench (Middlebrook's
double injection at 10, 100 and 400 uA with 1, 5 and 15 pF on mon) and the comparator deck, which runs the
monitor and comparator alone and searches the photocurrent at which `above` flips to 0.016 % of the target.

.. list-table::
   :header-rows: 1

   * - Row of our own
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Copy 25.6 ns after the light steps from zero to 10 or 400 uA, 15 pF, off its final value
     - at most 0.5 %
     - 0.010 %
     - 0.007 %
     - 0.325 %
   * - Highest voltage on mon, 10 to 400 uA
     - at most 700 mV
     - 626 mV
     - 691 mV
     - 573 mV
   * - Monitor's least phase margin, 10 to 400 uA and 1 to 15 pF
     - at least 60 degrees
     - 41.4 (missed)
     - 41.6 (missed)
     - 33.7 (missed)
   * - Trip point off the target at 10 uA (x1) and 400 uA (100 uA x4), worst of 10 seeds
     - at most 3 %
     - 1.70 %
     - 2.30 %
     - 1.52 %
   * - plm ratios 2 and 4, off
     - at most 1 %
     - 0 %
     - 0 %
     - 0.016 %
   * - Trip point's move after a slot at +100 % and at -100 %
     - at most 0.1 %
     - 0.0094 %
     - 0.0094 %
     - 0.0031 %
   * - above's sense, width of the last bracket, distance from a rail
     - 1, 0.05 %, 10 %
     - 1, 0.016 %, 0 %
     - 1, 0.016 %, 0 %
     - 1, 0.016 %, 0 %
   * - Monitor and comparator with the loop on at 10 uA, the target's copies left out
     - at most 1000 uA at tt
     - 821 uA
     - 817 uA
     - 794 uA
   * - Monitor and comparator with the loop off
     - at most 1 uA
     - 0.0007 uA
     - 0.0001 uA
     - 0.72 uA
   * - Noise, rms over the window, of a 10 uA target (estimate, stretch)
     - at most 0.1 %
     - 0.61 %
     - 0.56 %
     - 0.76 %

All come from the CI run (the loop-on current and the noise at ss_cold and ff_hot from its comparator runs
there, which no row judges). Without mismatch the trip point is at most 0.40 % off (ff_hot, 10 uA). Over the
10 seeds its sigma is 0.48 %, 0.63 % and 0.44 % at tt, ss_cold and ff_hot (`signoff sim` of the comparator
deck over the same seeds, 2026-12-21), so the worst seed's 2.30 % leaves little margin. At the crossings of
the ranges (`make crossings` for the monitor, loop-gain and comparator benches, 2026-12-21) the monitor misses
two rows more, listed in signoff/pending: 7.30 % of settling error at ff with 1.62 V and 125 C, 1.98 % at ff
with high R and C, and 700.03 mV on mon at ss with low R and C. Its margin there reads 54.3, 40.9 and 22.6
degrees. The comparator's rows all hold at the crossings.

With the loop off, monitor and comparator draw under 1 uA (0.72 uA at ff_hot, mostly leakage), so the
specification's overhead row keeps its margin. With the loop on at 10 uA they draw 821 uA at tt, against the
1 mA that amplifiers, latch and bias may draw, and the target's copies add itgt times (1 + plm factor). At
400 uA of photocurrent the monitor alone draws 1725 uA at tt (monitor bench of the CI run), because its gate stage is biased in proportion
to the photocurrent; that is over the budget and listed in signoff/pending.

The noise is an estimate, because ngspice's devices are silent in a transient. The comparator deck runs .noise
between decisions at 10 uA and x1 and integrates the input-referred current noise under the window's sinc
squared: 0.61 % of the target rms at tt (0.56 % and 0.76 % at ss_cold and ff_hot). Half the photocurrent step of one LSB at the bench's lock codes is about
0.1 % of the target, so the dither will not stay clean at a 10 uA target with this first cut; the monitor's
input stage sets most of it (0.21 % with the comparator alone). The stretch row comparator_noise records it.

Performance
-----------

Conditions: tt is 1.8 V and 27 C, ss_cold 1.62 V and -40 C with high R and C, ff_hot 1.98 V and 125 C with low
R and C. Mismatch takes 10 fixed seeds at each corner (4 for the model's rows). The load is a W 400 um,
L 0.3 um diode-connected nfet_01v8 with 2 pF, and the output current is its drain current. Every figure is
from the release run, on the core's extraction, in range 0 unless a table says range 1. Schematic runs of the
core were not repeated for this release, so the tables give the extracted core alone.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Figure (limit)
     - tt
     - ss_cold
     - ff_hot
   * - Smallest step, worst of 10 seeds (at least 0.01 LSB)
     - 0.696
     - 0.655
     - 0.737
   * - Largest \|DNL\|, worst of 10 seeds (at most 0.8 LSB, stretch 0.5)
     - 0.304
     - 0.345
     - 0.263
   * - Largest carry-step \|DNL\| without mismatch (at most 0.1 LSB, own row)
     - 0.0028
     - 0.0039
     - 0.026
   * - Endpoint INL, worst of 10 seeds (LSB, no row)
     - 1.02
     - 1.17
     - 0.83
   * - Full-scale error, range over 10 seeds (within 4 %)
     - -1.15 to +0.93
     - -1.32 to +1.01
     - -1.32 to +0.37
   * - Smallest main-device Vsd at code 1023, over 10 seeds (at least 120 mV, own row)
     - 270
     - 151
     - 290
   * - Code-1023 change for out from 0.2 to 0.8 V (at most 1 %), and the least main-device Vsd over it
     - 
     - 0.0058 %, 153 mV
     - 
   * - 511 to 512 within 1 LSB of the clock edge (at most 25 ns)
     - 10.1
     - 14.1
     - 6.5
   * - 512 to 511 and 32 to 31 within 1 LSB (at most 25 ns, own row)
     - 16.3, 9.7
     - 16.6, 12.7
     - 18.0, 8.0
   * - Carry margin, 511/512 and 31/32 both ways, from 25 ns to the next edge (at least 0.1 LSB, own row)
     - 0.45
     - 0.32
     - 0.49
   * - Glitch charge over 25 ns, 511 to 512 and 512 to 511 (pC, goal 0.3, no row)
     - 0.38, 0.37
     - 0.47, 0.29
     - 0.35, 0.47
   * - Largest excursion past the old code, rise and fall (LSB, no row)
     - 76, 25
     - 8.5, 36
     - 99, 14
   * - 0 to 1023 and 1023 to 0 within 1 LSB (at most 250 ns, own row)
     - 13, 87
     - 90, 77
     - 17, 104
   * - Distance from the final value 1 us after 0 to 1023 and 1023 to 0 (LSB, no row)
     - 0.006, 0.056
     - 0.15, 0.047
     - 0.069, 0.065
   * - Output peak over every settle step (under 1.5 times full scale, own row)
     - 1.30
     - 1.29
     - 1.16
   * - Largest overshoot above the larger of old and new, of full scale, and its charge over 25 ns (goals 10 % and 0.3 pC, stretch)
     - 30 %, 1.08 pC
     - 29 %, 1.56 pC
     - 20 %, 0.50 pC
   * - Code-0 current without mismatch, with the diode load (at most 1 LSB, own row)
     - 0.0002
     - 0.0002
     - 0.022
   * - vbc's largest excursion after 511 to 512, 512 to 511 and 0 to 1023 (mV, no row)
     - 1.6, 1.2, 1.9
     - 1.5, 1.2, 1.9
     - 2.0, 1.4, 1.9
   * - Ramp 480 to 543 at 20 MHz, smallest landed step (at least 0.01 LSB; CI run)
     - 0.975
     - 0.964
     - 0.971
   * - Ramp, largest landed error (at most 1 LSB; CI run)
     - 0.141
     - 0.261
     - 0.157
   * - Overhead supply current with the ramp running, the logic's cells from the kit's netlists without
       junction or wiring capacitance, so the logic's share reads low (at most 150 uA at tt; CI run)
     - 33.8
     - 30.1
     - 45.5
   * - Model against transistors, largest \|DNL\|, worst of 4 seeds (within 0.1 LSB)
     - 0.0081
     - 0.0030
     - 0.0088
   * - Model's endpoint INL, worst of 4 seeds (at most 1 LSB, stretch)
     - 1.03
     - 1.17
     - 0.86
   * - Reference drains against n at code 512 (at most 1 mV, own row)
     - 0.30
     - 0.50
     - 0.85

The compliance sweep runs at ss_cold only, as the specification sets it. The reference pin current read 10.004
to 10.011 uA in every run. The model's own row at tt without mismatch, which the model's planted fault aims
at, read 0.0081 LSB against 0.8 (CI run). The carry glitch has no row, and reads 0.29 to 0.47 pC against a
goal of 0.3 pC. The settle bench holds 1023 and the last 0 for 3 us and 511 for 2 us after the drop from 1023,
and takes each code's final value at the end of its hold.

Range 1
~~~~~~~

Range 1 runs one transistor sweep a corner without mismatch, its full scale and main-device Vsd over 10 seeds
from the one-point full-scale deck, both carries through the register, the replica's offset, and the range
change both ways. Its linearity over many seeds comes from the model (below). The rows are our own, with range
0's bars, because the specification gives range 1 no limits.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Figure (limit)
     - tt
     - ss_cold
     - ff_hot
   * - Smallest step without mismatch (at least 0.01 LSB)
     - 0.996
     - 0.997
     - 0.996
   * - Largest \|DNL\| without mismatch (at most 0.8 LSB)
     - 0.0036
     - 0.0026
     - 0.044
   * - Largest carry-step \|DNL\| without mismatch (at most 0.1 LSB)
     - 0.0034
     - 0.0020
     - 0.044
   * - Endpoint INL without mismatch (LSB, no row)
     - 0.055
     - 0.040
     - 0.154
   * - Full-scale error against 79.921875 times the reference, range over 10 seeds (within 4 %)
     - -1.13 to +0.51
     - -1.39 to +0.62
     - -0.94 to +0.41
   * - Smallest main-device Vsd at code 1023, over 10 seeds (at least 120 mV)
     - 325
     - 207
     - 350
   * - 511 to 512 within 1 LSB of the clock edge (at most 25 ns)
     - 10.9
     - 13.9
     - 10.3
   * - 512 to 511 and 32 to 31 within 1 LSB (at most 25 ns)
     - 20.2, 11.2
     - 20.3, 19.7
     - 22.5, 18.7
   * - Carry margin, 511/512 and 31/32 both ways (at least 0.1 LSB)
     - 0.39
     - 0.19
     - 0.31
   * - Glitch charge over 25 ns, 511 to 512 and 512 to 511 (pC, no row)
     - 0.31, 0.28
     - 0.37, 0.22
     - 0.32, 0.36
   * - 0 to 1023 and 1023 to 0 within 1 LSB (at most 250 ns)
     - 13, 161
     - 21, 141
     - 21, 195
   * - Distance from the final value 1 us after 0 to 1023 and 1023 to 0 (LSB, no row)
     - 0.069, 0.11
     - 0.056, 0.094
     - 0.14, 0.14
   * - Output peak over every settle step (under 1.5 times full scale)
     - 1.32
     - 1.48
     - 1.06
   * - Largest overshoot above the larger of old and new, of full scale, and its charge over 25 ns (goals 10 % and 0.3 pC, stretch)
     - 32 %, 0.76 pC
     - 48 %, 1.40 pC
     - 16 %, 0.33 pC
   * - Code-0 current without mismatch (at most 1 LSB)
     - 0.0003
     - 0.0003
     - 0.020
   * - Reference drains against n at code 512 (at most 1 mV)
     - 0.17
     - 0.35
     - 0.71
   * - Range 0 to 1 at code 1023, within 1 LSB of range 1's operating point (at most 10 us; CI run)
     - 3.27
     - 2.90
     - 3.73
   * - Range 1 to 0 at code 1023, within 1 LSB of range 0's operating point (at most 10 us; CI run)
     - 4.48
     - 4.12
     - 4.93
   * - Distance from the operating point 10 us after each change, to range 1 and to range 0 (LSB, no row)
     - 0.18, 0.15
     - 0.15, 0.47
     - 0.22, 0.25

The range change is measured through the register at code 1023: range 0 to 1 and, 11 us later, back to 0, with
the clock stopped after each edge, against each range's operating point with the drivers' inputs forced. Both
directions approach the new value monotonically and pass it by at most 0.37 LSB going to range 1, then drift
back over microseconds. At ss_cold the change back to range 0 comes within 1 LSB at 4.10 us, passes range 0's
operating point by 0.97 LSB at 6 us and is 0.57 LSB above it at 10 us, as vbp and vbc settle (the release run's
waveforms, read at 0.1 to 10 us after each edge). In range 1 the main devices keep 207 mV of Vsd at worst, against 151 mV in range 0, because the
cascodes run at half the current a cell with vbc at about the same level.

.. image:: linearity_range1.png

Range 1's DNL at the three corners without mismatch, on the extracted core, from the release run, drawn by
doc/plots.py. Without mismatch every step stays within 0.01 LSB of one LSB, in a sawtooth that repeats every 64 codes.

.. image:: linearity_tt.png

DNL and INL at tt on the extracted core, without mismatch and for mismatch seed 1, from the release run,
drawn by doc/plots.py.

.. image:: settle_tt.png

Output error after the clock edges that register 512 after 511 and 511 after 512, at tt on the extracted core
(settle bench of the release run, drawn by doc/plots.py). The dotted line is the midpoint between the two
codes, which the output must not cross back over after 25 ns.

Linearity over many seeds, from the model
-----------------------------------------

The sign-off's 10 seeds a corner are too few for the share of parts that meet a row. `make seeds` takes the
model's block runs and its 1024-code sweep, without the transistor sweep, over 300 fixed seeds at tt and at
ss_cold in each range, on the extracted core with the switch matrix before the large-step repair (it was not
repeated on the repaired matrix), each range's model taking its parameters from block runs in that
range (1200 runs, 135 CPU-minutes in all, 2026-12-21). The figures come from the model. Its agreement with the
transistors on largest \|DNL\| was measured in range 0 in the release run, within 0.008 LSB at tt and 0.003 LSB
at ss_cold. Seeds 1 to 300 are the same at both corners, so each range's columns are 300 draws at two corners,
not 600 draws.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Figure
     - tt mean, sigma, worst
     - ss_cold mean, sigma, worst
     - Seeds meeting (tt, ss_cold)
   * - Range 0, largest \|DNL\| (LSB)
     - 0.152, 0.076, 0.420
     - 0.173, 0.086, 0.470
     - dnl (0.8): 100 %, 100 %. Stretch (0.5): 100 %, 100 %
   * - Range 0, smallest step (LSB)
     - 0.897, 0.066, 0.622
     - 0.881, 0.076, 0.566
     - monotonic (0.01): 100 %, 100 %
   * - Range 0, endpoint INL (LSB)
     - 0.526, 0.164, 1.025
     - 0.604, 0.189, 1.168
     - model_inl stretch (1): 99.7 %, 96.0 %
   * - Range 0, full-scale error (%)
     - -0.004, 0.782, -2.25
     - -0.019, 0.899, -2.58
     - fullscale (4 %): 100 %, 100 %
   * - Range 1, largest \|DNL\| (LSB)
     - 0.198, 0.099, 0.545
     - 0.229, 0.114, 0.624
     - 0.8: 100 %, 100 %. Stretch (0.5): 99.3 %, 96.7 %
   * - Range 1, smallest step (LSB)
     - 0.866, 0.086, 0.507
     - 0.843, 0.101, 0.423
     - 0.01: 100 %, 100 %
   * - Range 1, endpoint INL (LSB)
     - 0.613, 0.188, 1.17
     - 0.742, 0.229, 1.43
     - stretch (1): 95.7 %, 85.3 %
   * - Range 1, full-scale error against 79.921875 times the reference (%)
     - -0.014, 0.691, +1.81
     - -0.019, 0.844, +2.20
     - 4 %: 100 %, 100 %

Every seed of both ranges is monotonic, within 0.8 LSB of DNL and within 4 % of full scale. Range 1's DNL
spread is about 1.3 times range 0's, which divider units at half the current and lower overdrive lead one to
expect, and 3.3 % of its parts at ss_cold miss the 0.5 LSB stretch. Its INL, which the main devices' matching sets, misses
the 1 LSB stretch goal in 15 % of parts at ss_cold.

.. image:: model_seeds.png

Largest \|DNL\| and endpoint INL from the model over the 300 seeds in each range, with the stretch goals
dashed, drawn by rakmono/seeds.py from `make seeds`.

The model leaves out one effect that the transistors show without mismatch. At tt the transistor sweep bows
the top two segments by up to 0.05 LSB of INL (the steps within segment 15 grow from 0.9993 to 1.0007 LSB),
and the model does not, so its INL reads up to about 0.05 LSB low near code 992. We have not run down the
cause. DNL and the model's agreement on it are not affected.

Full-scale current
------------------

The full-scale current follows the reference. `make fullscale-seeds` (2026-12-21) solved code 1023 for 100
fixed seeds at tt and at ss_cold, in both ranges, on the extracted core with the switch matrix before the
large-step repair (not repeated since), and measured:

.. list-table::
   :header-rows: 1

   * - Range
     - Sigma, tt and ss_cold
     - Mean, tt and ss_cold
     - Worst seed
     - Without mismatch, tt and ss_cold
   * - 0 (against 159.84375 times the reference)
     - 0.79 %, 0.91 %
     - +0.09 %, +0.09 %
     - +2.16 % (ss_cold, seed 45)
     - -0.003 %, -0.020 %
   * - 1 (against 79.921875 times the reference)
     - 0.69 %, 0.85 %
     - +0.02 %, +0.02 %
     - +1.84 % (ss_cold, seed 45)
     - -0.001 %, -0.004 %

Range 1's reference has twice the gate area, yet its spread is only about an eighth smaller. We read this as
gm over I rising at half the current a finger, which takes back most of what the area gains. Both ranges stay
well inside the specification's 4 % and the reference mirror's 1.2 % sigma budget. The full-scale seeds note
has the earlier runs.

The drawn core
--------------

.. image:: core_layout.png

The core (doc/core_layout.py draws the picture from `make layout`, without the metal4 vdd plate) holds the
16 main devices, the reference and the 64 divider units. Each main device is four quarters of 10 fingers in an
8 by 8 grid: source i takes one place in the top-left quadrant and its mirror images in the other three, so a
linear gradient in either axis cancels for every source. The reference's eight fingers sit in the centre
column: group A in the two rows nearest the centre and group B in the next two out, each group one pair above
and one below the centre, so both groups and both ranges share the array's centroid. The divider units form a band across the centre in two rows of 32, the lower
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

The compliance, linearity, settle, range-change and replica benches also ran without mismatch, in both ranges
where a bench has range 1 rows, at ff with 1.62 V and 125 C, at ss with 1.62 V, -40 C and low R and C, and at
ff with 1.98 V, 125 C and high R and C (`make crossings`, 2026-12-21, extracted core). Every range 0 figure met
its row. Two range 1 figures did not, both at ff with 1.62 V and 125 C, and both stay listed in
signoff/pending:

* 512 to 511 takes 26.0 ns against 25, where a charges from n at half the current until the lower switch opens
  (27.6 ns before the large-step repair; range 0 takes 20.4 ns there).
* 31 to 32 is still 0.56 LSB short of its new value 25 ns after the edge, a margin of -0.054 LSB against 0.1,
  as the branch nodes that move from dump to out recharge from the divider's 25 uA.

The closest figures that met are 0 to 1023 at ss with low R and C in range 0 (239 ns against 250), its output
peak in range 1 (1.49 times full scale against 1.5), and the change back to range 0 there (9.97 us against
10). The crossings note has the tables.

Carries and large steps
-----------------------

The figures in this section come from the settle and ramp benches of the release run. Within 25 ns of a carry
the output does swing past the old code. At 511 to 512 the load current first dips by up to 99 LSB for about
a nanosecond, and at 512 to 511 it first rises by up to 36 LSB above the old code (range 0). Both are over
within about 3 ns. What follows is in the step's own direction. After 511 to 512 the cascode of the source
that leaves the divider gives up a's charge into out, and after 512 to 511 the cascode that goes idle charges
a from n, which takes current from the divider until its lower switch opens 5 to 10 ns after the edge. The
plot above shows both.

An idle cascode ends a few tens of mV short of n, because it charges while n itself is pulled down, and its
keeper makes up the difference over microseconds. A carry idles one cascode and wakes another, and so does a
large step, so vbc moves by at most 2 mV at a carry and 4.4 mV at 0 to 1023, and the tail that follows stays
under 0.15 LSB 1 us after the edge. The ramp's landing error, 1 us after its step from 0 to 479, is
0.26 LSB at ss_cold. Before the repair, fifteen idle cascodes were left short at once, vbc fell by 21 mV, and
the output was still 1.28 LSB high 1 us after 0 to 1023 at ss_cold (design failures). The model leaves the
tail out.

Supply current and area
-----------------------

The overhead current, everything from vdd except the 1.6 mA that goes to out or dump, is 33.8 uA at tt
with the ramp running in range 0, against 150 uA (ramp bench, CI run). The ramp bench takes the logic's
standard cells from the kit's netlists, which carry neither junction areas nor wiring capacitance, so the
logic's switching current reads low; no run here has taken the cells with them. The release run read
31.1 uA, before the logic gained the code register and the loop's clock gate, both clocked at every edge. The loop's own
blocks draw under 1 uA with the loop off. Range 1 adds no current to it:
the vbc generator stays at 5 uA and the reference at 10 uA. The drawn core takes 46,827 um2. The other
blocks are not drawn.

Verilog-A model
---------------

model/rakmono.va describes the DAC for system simulation, and OpenVAF compiles it (`make model` writes
build/model/rakmono.osdi, which ngspice loads with pre_osdi). Its ports are vdd, vss, out, dump and code_9 to
code_0, read against half of vdd. It has no register, so out follows the code pins. For segment k and fine
code f the target output current is

    I(out) = sum of output_current_i for i < k  +  divider_current_k * S(f)  -  k * output_conductance * V(out)

where S(f) is the sum of the branch currents whose bits are set in f over the sum of all seven, and the out
switches that are off (16 - k of them) each add idle_leakage_current - idle_leakage_conductance * V(out). The
output reaches that target as a first-order lag, with rise_time_constant while the target is above the output
and fall_time_constant otherwise, and dump takes the rest of the 16 sources' current. On top of that, each out
switch has a gate that follows its source's state as a first-order edge, and the switch changes state when
its gate crosses switch_threshold. A switch that turns on then passes switch_on_charge to out, spread over
switch_on_time_constant, and one that turns off takes away switch_off_charge over its own time constant. That
glitch is what makes a carry take time to settle to 1 LSB, which a first-order lag of a 1-LSB step never does.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Meaning
     - Value at tt, no mismatch (model bench, `signoff sim`, same tree as the CI run)
   * - output_current_0 to output_current_15
     - A
     - each source at out, at 0 V on out
     - 100.07 uA
   * - divider_current_0 to divider_current_15
     - A
     - each source on the divider
     - 100.07 uA
   * - branch_current_32, _16, _8, _4, _2, _1
     - A
     - each divider branch with source 8 on the divider
     - 49.99, 24.99, 12.49, 6.247, 3.124, 1.562 uA
   * - terminating_current
     - A
     - the terminating unit, always at dump
     - 1.567 uA
   * - output_conductance
     - S
     - each source at out
     - 4.75 nS
   * - idle_leakage_current, idle_leakage_conductance
     - A, S
     - each off out switch's leakage into out at 0 V, and its fall per volt of out
     - 16 pA, 28 pS (at ff_hot 0.45 nA and 2.3 nS)
   * - rise_time_constant, fall_time_constant
     - s
     - time to 1 - 1/e of a code 0 to 1023 step and of the step back to 0, from the drivers' inputs
     - 2.06, 0.021 ns
   * - switch_edge_time_constant, switch_threshold
     - s, 1
     - the out switches' gate edge and the fraction of its swing where a switch changes state, solved from
       the on and off delays of the transistors' carry run
     - 2.88 ns, 0.141
   * - switch_on_charge, switch_on_time_constant, switch_off_charge, switch_off_time_constant
     - C, s
     - the last excursion of the transistors' carries, up and down: its area and its decay to 1 LSB
     - 0.58 pC, 2.07 ns, 0.22 pC, 2.60 ns

The model bench (benches/model.py) makes the block runs at the corner and seed of the run, through exactly the
netlist of the transistor sweep, so that every device gets the same mismatch draw. It drives the switch
drivers' inputs through a sequence of states: every source at dump, each source alone at out, each source on
the divider with its branches at dump and then at out, each branch alone, and code 1023 at two out voltages
for the conductance. With every source at dump it also raises out from 0 to 0.7 V on its source in series
with the load, which takes out to about 0.65 V, for the off switches' leakage. The line is fitted through
those points and reaches up to a fifth past them to code 1023's voltage: raising out further lost the
operating point near the dump state's a at tt and ss_cold, where the leakage is a few pA. Each state's
currents then lose the leakage at that state's own V(out) before the parameters are formed. A transient from
code 0 to 1023 and back gives the two time constants, and a carry run of the transistors gives the glitch.
The bench then sweeps the compiled model through all 1024 codes into the same load, sweeps the transistors,
and prints model.dnl_agreement_lsb, the difference of their largest \|DNL\|. It also runs the model's carries
against the transistors' and prints both settle times and their difference in per cent, and compares the
model's 0 to 1023 step and the step back with the transistors'. It also prints the block runs' code-1023
current against the transistor sweep's, which differed by at most 0.2 pA, so the draws matched.

The model's 511 to 512 and 512 to 511 settle times come within 1.1 % of the transistors' at tt (11.28 and
16.14 ns against 11.16 and 16.01 ns). It does not reproduce the first two nanoseconds of a carry, when the
output swings by tens to hundreds of LSB either way, nor the divider's own carry, whose six branches switch
at once. On a large step it gives each switching source the carry's charge in the step's direction, so its
0 to 1023 differs from the transistors' by up to 235 % of full scale within the first nanoseconds, and it
settles to 1 LSB in 16.1 ns against the transistors' 13.6 ns at tt (bench figures step_rise_difference_pct
and model_step_rise_settle_ns). It also leaves out the input register, and a static bow of about 0.01 LSB
within each segment, where the six branches measured one at a time sum to 0.13 % less than all six together at
ff_hot.

A loop simulated with the model sees the carries' settling and the large steps' first nanoseconds only
roughly. Because every carry stays on the new code's side of the midpoint from 25 ns on, a loop that samples
25 ns or more after its clock edge sees the same code with the model as with the transistors. Its currents hold for the reference current of its block runs.

Rows not met
------------

Every binding row of the specification and every row of our own for the DAC, in both ranges, is met at every
corner on the extracted core. Two rows of our own for the detector loop miss at every corner and stand on
signoff/pending, so the sign-off of signoff/rakmono.toml reads SIGNOFF OPEN (CI run): the monitor's phase
margin (33.7 degrees at worst against 60, after three recorded attempts in the design failures) and the
output's disturbance when the loop is turned on (51.6 LSB at worst against 1, no fix tried yet). The
monitor's supply current at 400 uA of photocurrent (1725 uA at tt, monitor bench of the CI run) is over the
loop's 1 mA budget, and the monitor misses its settling and hold rows at crossings of the ranges; both are
listed there too. The stretch goals miss: the loop's noise estimate (0.76 % of a 10 uA target at worst
against 0.1 %, CI run), the model's endpoint INL at one seed of four at ss_cold (1.17 LSB against 1, CI run),
where the transistors read the same, and the large steps' overshoot and charge (30 % and
1.56 pC in range 0, 48 % and 1.40 pC in range 1, against 10 % and 0.3 pC, release run). Two range 1 figures
miss their rows at the crossings of the ranges, outside the sign-off's corners (above), and stay listed in
signoff/pending. The switches, cascodes, steering pairs, drivers and reference mirror are not drawn, and
signoff therefore labels the DAC's rows as met on the schematic.

The zero-scale rows have no planted fault of their own. The slip planted for them, an out switch's n-well
tied to out instead of to its source (tests/faults/out_switch_well_on_out.patch), put 3 to 10 uA on code 0
while each source had its own idle out cascode. With out and dump on one cascode, only the divider's source
holds its a near n at code 0, and the slip puts 0.16 to 0.58 LSB on code 0 in range 0 and 0.23 to 0.68 LSB in
range 1, under the 1 LSB bar. It still moves every carry, by up to 0.59 LSB in range 1 at ff_hot, so it is a
[[fault]] aimed at carry_dnl_range1 (linearity bench without mismatch on a patched copy, `signoff sim`,
2026-12-21).
