# rakmono

rakmono is a 10-bit current-output DAC on SKY130 that sets the bias and power-control current of a burst-mode
laser driver. Its output sources 0 to 1598.4 uA (1.5625 uA a step) into the driver's diode-connected nfet_01v8
mirror. The APC loop moves the code by one step between slots, so one backward step would make it hunt, and the
DAC is monotonic by construction rather than by matching. Sixteen PMOS cascode unit sources of 100 uA carry the
top four bits. For segment code k, sources below k go to the output, source k feeds a 6-bit binary current
divider, and the rest go to a dump node. At a carry the divider's share of source k leaves the output while
source k arrives whole, so the step is one 64th of that source and cannot reverse, whatever the unit sources'
mismatch.

```
            iref (10 uA sink)
               |
        +------v------+  vbp, vbc
        |  refmirror  |-----------------------------------+
        +-------------+                                   |
 clk, rst_n, code[9:0]                                    |
        +--------------+ sel_out/div/dump[15:0] +---------v--------------------+
        |    logic     |----------------------->| drivers                      |
        | decoder, then|  bit_p[5:0], bit_n[5:0]| 16 x main source -> n_i ->   |
        | 54-bit reg   |----------------------->|  switch to: out cascode,     |
        +--------------+                        |  divider input, dump cascode |
                                                | divider: 64 units, 7 branch  |
                                                |  steering pairs              |
                                                +----------+-----------+-------+
                                                           | out       | dump
                                                 load: nfet_01v8 diode, 2 pF   to vss
```

## Results

Every figure below is from the schematic (xschem leaves and hand-written top level, with junction areas and
estimated wire loads), simulated in ngspice by `signoff run signoff/rakmono.toml` on this tree. Nothing is
drawn or extracted yet. Mismatch rows take 10 fixed seeds at each corner. Corners are tt (1.8 V, 27 C), ss_cold
(1.62 V, -40 C, high R and C) and ff_hot (1.98 V, 125 C, low R and C).

| Row of the specification | Limit | Worst figure | Where | Bench, run | Status |
|---|---|---|---|---|---|
| Every step positive (monotonic) | at least 0.01 LSB | 0.721 LSB | ss_cold, sample 10 | linearity, sign-off run | met, schematic |
| Largest \|DNL\|, over mismatch | at most 0.8 LSB | 0.283 LSB | ss_cold, sample 5 | linearity, sign-off run | met, schematic |
| Largest \|DNL\|, stretch | at most 0.5 LSB | 0.283 LSB | ss_cold, sample 5 | linearity, sign-off run | met, schematic |
| Code-1023 current against 159.84375 times the reference | within 4 % | +0.41 % | ss_cold | linearity, sign-off run | met, schematic |
| Code-1023 current change, out 0.2 to 0.8 V | at most 1 % | 0.019 % | ss_cold | compliance, sign-off run | met, schematic |
| Ramp through the register rises on every code, tt | at least 0.01 LSB | 0.895 LSB | tt | ramp, sign-off run | met, schematic |
| Ramp 480 to 543 at 20 MHz, smallest landed step | at least 0.01 LSB | 0.628 LSB | ss_cold | ramp, sign-off run | met, schematic |
| Ramp 480 to 543 at 20 MHz, largest landed error | at most 1 LSB | 0.336 LSB | ss_cold | ramp, sign-off run | met, schematic |
| Overhead supply current with the ramp running | at most 150 uA | 31.0 uA | tt | ramp, sign-off run | met, schematic |
| Code 511 to 512 within 1 LSB | at most 25 ns | 13.7 ns | ss_cold | settle, sign-off run | met on the schematic; the specification asks for the extracted core |
| Model against transistors, largest \|DNL\| | within 0.1 LSB | none | | model (not built) | pending |
| Model endpoint INL over seeds, stretch | at most 1 LSB | none | | model (not built) | pending |
| Logic bench failures, unknown outputs after reset | 0 and 0 | 0 and 0 | Icarus | logic, sign-off run | met |
| Routed logic: violations, setup and hold slack at slow and fast, 5 % derate | 0, at least 0, at least 0 | 0, 3.071 ns, 0.175 ns | sky130hd | flow, sign-off run | met |

The review's checks printed beside the rows, from the same run: the smallest main-device Vsd over the
compliance sweep was 153 mV at ss_cold; the reference pin current was 10.004 to 10.011 uA; the largest
carry-step DNL was 0.004 LSB without mismatch and 0.055 LSB over all 30 mismatch samples; the settle bench's
511 to 512 rise read 0.99 LSB at every corner, and the 512 to 511 fall settled in 43 to 57 ns (no row).

The rows that are not met yet, and the parts not built yet, are listed in `signoff/pending`, which CI prints.

## Use

The project needs the `signoff` command installed on this machine; it runs the benches over corners and
mismatch and holds every figure to the specification. Only a run whose last line reads SIGNOFF PASS is signed
off. It also needs ngspice, xschem, Yosys, Icarus Verilog, OpenROAD-flow-scripts ($FLOW_HOME) and the sky130A
kit under $PDK_ROOT.

The main job, the typical sweep of all 1024 codes (it prints DNL, INL and the smallest step):

    make sweep

The tests (the Python measurements and the gate-netlist converter, after building the netlists and the logic):

    make test

`make signoff` runs the whole sign-off, `make flow` the OpenROAD flow of the logic, `make logic-sim` the Icarus
bench and `make logic-smoke` the gate netlist at transistor level. CI runs `.ci/run`.

## Layout of the repository

| Folder | Holds |
|---|---|
| xschem/ | Leaf schematics: refmirror, sources, switches, divider, drivers |
| spice/ | Top level (rakmono_analog and rakmono) |
| rtl/, tb/ | Decoder and register, their synthesis script and Icarus bench |
| benches/ | ngspice decks and the ramp and logic commands |
| rakmono/ | Python: sweep reader, DNL and INL, settle and ramp figures, gate-netlist converter |
| flow/ | OpenROAD configuration, constraints and run script |
| signoff/ | Sign-off configuration, the locked limits' copy, pending rows |
| tests/ | pytest, own cases in tests/cases/, planted faults in tests/faults/ |
| doc/ | Datasheet, design review, design failures, plots |
