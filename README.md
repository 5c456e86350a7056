# rakmono

rakmono is a 10-bit current-output DAC on SKY130 that sets the bias and power-control current of a burst-mode
laser driver. Its output sources 0 to 1598.4 uA (1.5625 uA a step) into the driver's diode-connected nfet_01v8
mirror, or in range 1 0 to 799.2 uA (0.78125 uA a step) for lasers that need half the drive at twice the
resolution. The APC loop moves the code by one step between slots, so one backward step would make it hunt, and the
DAC is monotonic by construction rather than by matching. Sixteen PMOS cascode unit sources of 100 uA carry the
top four bits. For segment code k, sources below k go to the output, source k feeds a 6-bit binary current
divider, and the rest go to a dump node. At a carry the divider's share of source k leaves the output while
source k arrives whole, so the step is one 64th of that source and cannot reverse, whatever the unit sources'
mismatch. Out and dump share one cascode a source, with a low-Vt switch to each above it, so no cascode is ever
cut off, the downward carry settles as fast as the upward one, and a large step only changes which switch
conducts: 0 to 1023 settles in about 20 ns with no tail. Each switch's driver waits until the path taking
over is on before it turns its switch off. The range
input, registered with the code, switches a second group of 4 reference fingers into the mirror, so every unit
current halves and every step is still positive by construction.

With loop_en high the IP sets its own code from a monitor photodiode (the detector loop). The monitor holds the
photodiode's anode (mon) below 0.7 V and copies its current 1:1, the comparator weighs the copy against the
target sunk from itgt times 1, 2 or 4 at one node that it equalizes between decisions and resolves with a
latch, and the loop's logic runs a binary search under the ceiling that code[9:0] gives, then steps the code
by one LSB a decision. A decision takes two rising clock edges: the sample edge fires the latch, the update
edge loads the next code into the code register and the 54-line register together. Because no step can go
backward, the loop settles into alternating between two adjacent codes.

```
 mon (photodiode anode)      itgt (target sink)
     |                            |
 +---v------+  imon, vm  +--------v---------+  above   +--------------------------+
 | monitor  |----------->|   comparator     |--------->| loop: state machine and  |
 +----------+            | x1, x2, x4 (plm) |<---------| datapath; plm, meas in;  |
   bias from vbp         +------------------+ eq, strb | level_ok, fail out       |
                                                       +------------+-------------+
                     loop_code[9:0], loop_on                        |
        +-----------------------------------------------------------+
        |   iref (10 uA sink)
        |      |
        |  +---v---------+  vbp, vbc; ref, refb from the core's two reference groups
        |  |  refmirror  |-----------------------------------+
        |  +-------------+                                   |
        |  clk, rst_n, code[9:0], range, loop_en             |
 +------v-------+ sel_out/div/dump[15:0] +-------------------v----------+
 |    logic     |----------------------->| drivers                      |
 | next code,   |  bit_p[5:0], bit_n[5:0]| 16 x main source -> n_i ->   |
 | decoder, then|----------------------->|  switch, then divider input, |
 | 55-bit reg,  |                        |  or switch, cascode and two  |
 | code_q[9:0]  |                        |  low-Vt switches, out / dump |
 +--------------+                        | divider: 64 units, 7 branch  |
                                         |  steering pairs              |
                                         +----------+-----------+-------+
                                                    | out       | dump
                                          load: nfet_01v8 diode, 2 pF   to vss
```

The loop's state machine and datapath (rtl/rakmono_loop.sv) are a block of their own beside the decoder and
register (rtl/rakmono_logic.sv). With loop_en low they do not act, so the DAC's transient benches (settle,
ramp, range change) run spice/rakmono.spice's rakmono_dac, which holds everything else, with that block's
outputs at their off levels, while the loop bench runs the whole of rakmono.

A host holds rst_n low at power-up until vbp and vbc have settled: a code loaded earlier drives out to several
times its current for microseconds. The itgt pin sits one Vsg of the comparator's target diode below vdd, close
to vss at 100 uA at the slow, cold corner, so the host's target sink must hold its current there. The
datasheet's Ports table and Normal operation give both.

## Results

The matched core (reference in two groups of 4 fingers, 16 unit sources, 64 divider units and their dummies) is
drawn in Magic in common centroid, with zero DRC errors and an LVS match, 46,827 um2. Every DAC figure below
simulates that core from its extraction, with the other leaves (switches and cascodes, steering pairs,
drivers, reference mirror) and the logic from their schematics, in ngspice, from the release run (`signoff run
--release` on signoff/core.toml and signoff/rakmono.toml on a clean clone of 0d3c060, 2026-12-21). Signoff
labels the DAC's rows "met on the schematic", because those other leaves are not drawn. Mismatch rows take 10
fixed seeds at each corner, the model's rows 4. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R
and C) and ff_hot (1.98 V, 125 C, low R and C). The datasheet has every figure by corner.

| Row of the specification | Limit | Worst figure | Where | Bench | Status |
|---|---|---|---|---|---|
| Every step positive (monotonic) | at least 0.01 LSB | 0.655 LSB | ss_cold, sample 5 | linearity | met, extracted core |
| Largest \|DNL\|, over mismatch | at most 0.8 LSB | 0.345 LSB | ss_cold, sample 5 | linearity | met, extracted core |
| Largest \|DNL\|, stretch | at most 0.5 LSB | 0.345 LSB | ss_cold, sample 5 | linearity | met, extracted core |
| Code-1023 current against 159.84375 times the reference, over mismatch | within 4 % | -1.32 % | ff_hot, sample 9 | linearity | met, extracted core |
| Code-1023 current change, out 0.2 to 0.8 V | at most 1 % | 0.0058 % | ss_cold | compliance | met, extracted core |
| Ramp through the register rises on every code, tt | at least 0.01 LSB | 0.975 LSB (CI run) | tt | ramp | met, extracted core |
| Ramp 480 to 543 at 20 MHz, smallest landed step | at least 0.01 LSB | 0.964 LSB | ss_cold | ramp | met, extracted core |
| Ramp 480 to 543 at 20 MHz, largest landed error | at most 1 LSB | 0.261 LSB (CI run) | ss_cold | ramp | met, extracted core |
| Overhead supply current with the ramp running | at most 150 uA | 33.8 uA (CI run), the logic's cells from the kit's netlists without junction or wiring capacitance, so the logic's share reads low | tt | ramp | met, extracted core |
| Code 511 to 512 within 1 LSB | at most 25 ns | 14.1 ns (10.1 at tt) | ss_cold | settle | met, extracted core |
| Model against transistors, largest \|DNL\|, same corner and seed | within 0.1 LSB | 0.0088 LSB | ff_hot, sample 3 | model | met, model against extracted core (CI run) |
| Model endpoint INL over seeds, stretch | at most 1 LSB | 1.17 LSB | ss_cold, sample 2 | model | missed (stretch, gates nothing) |
| Logic bench failures, unknown outputs after reset | 0 and 0 | 0 and 0 | Icarus | logic | met |
| Routed logic: violations, setup and hold slack at slow and fast, 5 % derate | 0, at least 0, at least 0 | 0, 2.676 ns, 0.138 ns (CI run) | sky130hd | flow | met |
| Divider DNL that the drawn core sets, over mismatch (core) | at most 0.8 LSB | 0.384 LSB | ss_cold, sample 9 | divider | met, extracted core |

Range 1 (799.2 uA at code 1023, 0.78125 uA a step) has rows of our own, with range 0's bars, because the
specification gives it no limits:

| Row of our own, range 1 | Limit | Worst figure | Where | Bench |
|---|---|---|---|---|
| Every step positive, without mismatch | at least 0.01 LSB | 0.990 LSB | ff_hot | linearity |
| Largest \|DNL\| and largest carry deviation, without mismatch | at most 0.8 and 0.1 LSB | 0.044 and 0.044 LSB | ff_hot | linearity |
| Code-1023 current against 79.921875 times the reference, over mismatch | within 4 % | -1.39 % | ss_cold, sample 10 | fullscale |
| Smallest main-device Vsd at code 1023, over mismatch | at least 120 mV | 207 mV | ss_cold, sample 1 | fullscale |
| 511 to 512, and 512 to 511 or 32 to 31, within 1 LSB | at most 25 ns | 13.9 and 22.5 ns | ss_cold, ff_hot | settle |
| 0 to 1023 and 1023 to 0 within 1 LSB | at most 250 ns | 195 ns | ff_hot | settle |
| Output peak over every settle step | under 1.5 times full scale | 1.48 | ss_cold | settle |
| Carry margin past the old-new midpoint from 25 ns, 511/512 and 31/32 | at least 0.1 LSB | 0.19 LSB | ss_cold | settle |
| Range 0 to 1 and 1 to 0 at code 1023, within 1 LSB of the new operating point | at most 10 us | 3.73 and 4.93 us (CI run) | ff_hot | range_step |
| Code-0 current, without mismatch, with the diode load | at most 1 LSB | 0.020 LSB | ff_hot | linearity |
| Reference drains against n, code 512 (both ranges) | at most 1 mV | 0.85 mV (range 0), 0.71 mV | ff_hot | replica |

Rows of our own in range 0 hold the carries at every corner: 512 to 511 and the divider's own 32 to 31 within
1 LSB in at most 25 ns (worst 18.0 ns, at ff_hot), and from 25 ns after any carry's edge the output stays at
least 0.1 LSB on the new code's side of the old-new midpoint (worst 0.32 LSB, at ss_cold). 0 to 1023 and
1023 to 0 come within 1 LSB in at most 250 ns (worst 104 ns), and no step of the settle bench drives the output
past 1.5 times full scale (worst 1.30). Code 0 gives at most 0.022 LSB with the diode load, which holds out
low at code 0; with out held near the top of its range at 125 C, the dumped sources' out switches conduct from
their drains on out into their wells, and code 0 sinks current from out and fails that row. The largest carry step's \|DNL\|
without mismatch, which shows whether n sits at the same voltage on every path, is held to 0.1 LSB (worst
0.026 LSB). The main devices keep at least 120 mV of Vsd: 151 mV over the samples at code 1023 (ss_cold,
sample 1), and 153 mV over the compliance sweep. Nine planted faults (five in circuits, one in the layout, three
in the logic) are each caught in the CI run, the out switch's well tied to out by range 1's carry row. The overshoot above the larger of a step's old and new currents (goal 10 % of full scale) and
its charge over 25 ns (goal 0.3 pC) are printed as stretch rows and missed: up to 30 % and 1.56 pC in range 0
and 48 % and 1.40 pC in range 1, on the large upward steps at ss_cold (datasheet, Normal operation).

The detector loop has rows of our own, from the CI run (`.ci/run` on a clean clone of 3c37381, 2026-12-21). The whole loop on transistors, with a
laser and photodiode described in the bench, locks in a different segment at each corner:

| Corner | Lock codes | Decisions to level_ok | Spread over the last 6 of 8 tracking decisions | Photocurrent off the target |
|---|---|---|---|---|
| tt | 511 and 512, the carry from segment 7 to 8 | 10 | 1 LSB | 0.006 % |
| ss_cold | 348 and 349, segment 5 | 10 | 1 LSB | 0.227 % |
| ff_hot | 945 and 946, segment 14 | 10 | 1 LSB | 0.089 % |

| Row of our own, detector loop | Limit | Worst figure | Where | Bench | Status |
|---|---|---|---|---|---|
| Copy 25.6 ns after the light steps from zero to 10 or 400 uA, 15 pF | within 0.5 % | 0.325 % | ff_hot | monitor | met |
| Highest voltage on mon, 10 to 400 uA | at most 700 mV | 691 mV | ss_cold | monitor | met |
| Monitor's phase margin, 10 to 400 uA, 1 to 15 pF | at least 60 degrees | 33.7 degrees | ff_hot | loop_gain | missed, pending after three attempts |
| Monitor and comparator with the loop off | at most 1 uA | 0.72 uA | ff_hot | comparator | met |
| Trip point off the target, 10 uA and 400 uA, over mismatch | within 3 % | 2.30 % | ss_cold, sample 2 | comparator | met |
| plm ratios 2 and 4 | within 1 % | 0.016 % | ff_hot | comparator | met |
| Trip point's move after a slot at +100 % and -100 % | under 0.1 % | 0.0094 % | tt | comparator | met |
| Monitor and comparator with the loop on at 10 uA, tt | at most 1000 uA | 821 uA | tt | comparator | met |
| Noise over the window, estimate from .noise (stretch) | at most 0.1 % | 0.76 % | ff_hot | comparator | missed (stretch) |
| Decisions from loop_en to level_ok | at most 10 | 10 | every corner | loop | met |
| Code spread over the last 6 tracking decisions | at most 1 LSB | 1 LSB | every corner | loop | met |
| Photocurrent over those decisions, off the target | within 3 % | 0.227 % | ss_cold | loop | met |
| Output 250 ns after loop_en is registered, against 5 us later | at most 1 LSB | 51.6 LSB | ss_cold | loop | missed, pending |

The loop's planted fault (the fourth target finger on the x2 gate) is caught by the plm row, and the loop
logic's (tracking that reads the comparator's pin instead of its captured flip-flop) by the logic bench. With
two rows of our own missed, the sign-off of signoff/rakmono.toml reads SIGNOFF OPEN: every failing item is on
signoff/pending, and nothing else fails. At 400 uA of photocurrent the monitor draws 1725 uA at tt, over the
1 mA budget of amplifiers, latch and bias, which is listed too.

`make crossings` met every range 0 row at the three crossings of the ranges, and missed two range 1 rows at ff
with 1.62 V and 125 C, which signoff/pending lists: 512 to 511 (26.0 ns) and the carry margin of 31 to 32
(-0.054 LSB). `make fullscale-seeds` measured a full-scale sigma of 0.79 % at tt and 0.91 % at ss_cold over 100
seeds in range 0, and 0.69 % and 0.85 % in range 1, and `make seeds` ran the model over 300 fixed seeds at tt
and ss_cold in both ranges. Both ran on the matrix before the large-step repair and were not repeated on the
repaired one.

CI took 24.4 minutes and 144.3 CPU-minutes on 8 cores (`.ci/run` on a clean clone of 3c37381, with an empty
HOME and Debian's python3 first on PATH, 2026-12-21), with 302 pytest tests passed. signoff/core.toml signed
off (SIGNOFF PASS). signoff/rakmono.toml read SIGNOFF OPEN, because two rows of our own, the monitor's phase
margin and the loop's wake disturbance, are missed, and both stand on signoff/pending; every other item
passed, the eight planted faults included, and CI exited 0. Its DAC rows equal the release run's (a clean
clone of 0d3c060) to the digits given above, except those that the larger logic moved, which the tables give
from the CI run: the overhead current (33.8 uA at tt, against 31.1), the ramp's steps (0.975 LSB at tt), the
range change (3.73 and 4.93 us) and the flow (2.676 and 0.138 ns). After 3c37381 only documents, notes in the
comparator's schematic and signoff/pending changed, and a last clean-clone run of 4e13fb4 took 24.4 minutes and
146.4 CPU-minutes with the same verdicts and every figure the same.

`signoff/pending`, which CI prints, lists the rows not met: the two range 1 crossing misses above, the
monitor's phase margin and its two crossing misses, the loop's wake disturbance, and the monitor's supply
current at 400 uA.

## Use

The project needs the `signoff` command installed on this machine; it runs the benches over corners and
mismatch and holds every figure to the specification. Only a run whose last line reads SIGNOFF PASS is signed
off. It also needs ngspice, OpenVAF (installed here as OpenVAF-reloaded, its maintained fork), xschem, Magic,
Netgen, KLayout, Yosys, Icarus Verilog, OpenROAD-flow-scripts ($FLOW_HOME) and the sky130A kit under
$PDK_ROOT.

The main job, the typical sweep of all 1024 codes (it prints DNL, INL and the smallest step):

    make sweep

The tests (the Python measurements, the model's parameters, the extraction merge, the gate-netlist converter
and the symbol check, after building the netlists, the logic, the core layout and the model):

    make test

Both targets first take numpy and pytest from pip, or from Debian's packages (python3-numpy, python3-pytest)
where pip is refused because the python3 on PATH is Debian's own, externally managed one (`make
python-packages`). The datasheet's plots and `make seeds` also need matplotlib, which neither target installs.

`make signoff` runs the whole sign-off of both configurations, `make layout` draws the core and `make
extracted` writes its extraction for the benches. `make model` compiles the Verilog-A model with OpenVAF, and
`make symbol` checks xschem/rakmono.sym against `.subckt rakmono` and the datasheet's Ports table. `make flow`
runs the OpenROAD flow of the logic (both blocks, placed as one), `make logic-sim` the Icarus bench and `make
logic-smoke` both gate netlists at transistor level. Outside CI, `make crossings` runs the shortest benches at
the crossings of the ranges,
`make fullscale-seeds` the code-1023 current over 100 seeds at tt and ss_cold, and `make seeds` the model's
linearity over 300 seeds at both, each in both ranges. A bench runs in range 1 with `signoff sim
signoff/rakmono.toml BENCH --at range=1`. CI runs `.ci/run`.

## Layout of the repository

| Folder | Holds |
|---|---|
| xschem/ | Leaf schematics (refmirror, core, switches, steering, drivers, monitor, comparator) and the IP's symbol |
| spice/ | Top level (rakmono_analog, rakmono_dac and rakmono) |
| rtl/, tb/ | Decoder and register, the loop's state machine, their wrapper for the flow, the synthesis script and the Icarus bench |
| benches/ | ngspice decks and the ramp, model, loop, loop-gain and logic commands |
| model/ | Verilog-A model of the DAC |
| layout/ | Magic script that draws the core |
| rakmono/ | Python: sweep reader, deck runner, DNL and INL, settle, ramp, loop, loop-gain and comparator figures, model parameters and many-seed statistics, extraction merge, gate-netlist converter, symbol check |
| flow/ | OpenROAD configuration, constraints and run script |
| signoff/ | Sign-off configurations (core, rakmono), the locked limits' copies, pending rows |
| studies/ | Configurations of the crossing and many-seed runs, outside CI |
| tests/ | pytest, own cases in tests/cases/, planted faults in tests/faults/ |
| doc/ | Datasheet, design review, design failures, notes on the crossings, the full-scale seeds and the carry glitch, plots |
