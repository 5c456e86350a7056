Design review
=============

The plan was read, before any circuit was drawn, by reviewers who had no part in it and were given only the
specification, the plan and the locked limits. They worked concrete cases by hand from the kit's model files,
with no simulation. Each finding below was fixed in the plan before the first circuit; the last column names
the bench or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 33 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold the long-channel pfet_01v8 threshold is about 1.21 V, so a 0.2 V cascode needs vbc near
       -0.14 V. With vbc at vss the main devices fall into triode and 1 mV between a source's two states moves
       a carry by about 0.6 LSB.
     - Serious
     - vbc tracks the cascode level's Vsg and bottoms out at vss. Main devices run near 0.1 V overdrive.
     - compliance (main_vsd_mv at ss_cold), monotonic and dnl at ss_cold
   * - R2
     - The iref pin sits at vbp (0.26 to 0.9 V), so a 1 MOhm bench shunt adds 2.6 to 9 % to the reference.
     - Serious
     - 100 MOhm shunt, pin current measured by a 0 V source, full scale taken against 159.84375 times it.
     - fullscale, with iref_ua printed beside it
   * - R3
     - A 100 uA cascode drawn as one wide device sits in another model bin, about 31 mV off the divider unit,
       which shifts every carry by 0.5 to 1 LSB.
     - Serious
     - Out and dump cascodes are 64 parallel copies of the divider unit cell. The replica cascode is built of
       the same unit cell.
     - dnl, model_agreement, max_carry_dnl_lsb printed by the linearity post
   * - R4
     - A reference one tenth as wide as a unit has a lower threshold, and the units copy 3 to 4.4 % low.
     - Serious
     - Main device of 20 fingers and reference of 2 fingers of the same finger.
     - fullscale at every corner
   * - R5
     - At 511 to 512 the out cascode of source 7 turns on from cut-off, and its channel charge comes from the
       100 uA source, about 15 ns.
     - Serious
     - Internal-node budget of 16 ns, settle run early at tt and ss_cold, downward carry printed.
     - settle at every corner, fall_settle_ns printed
   * - R6
     - A decoder after the register can pass 0111 to 1000 through 1111 and turn on out switches for a
       nanosecond, about 4 LSB at 25 ns.
     - Serious
     - Decoder first, then all 54 decoded lines registered.
     - settle and ramp_lands at every corner
   * - R7
     - Steering pairs near the output cannot turn on as regular PMOS at 80 mV.
     - Serious
     - Low-Vt pairs in their own wells, budgeted at 100 mV. As built, the out-side device's well is tied to
       out rather than to the branch node (see the design failures).
     - compliance at ss_cold, dnl and monotonic at ff_hot
   * - R8
     - Ramp and settle had no LSB or static reference a deck could produce, and a register that never
       clocked would read 0 ns.
     - Serious
     - Settle holds 0 and 1023 for 1 us and 511 for 3 us, takes its final value after a 1 us hold and counts
       only a rise above 0.5 LSB. Ramp compares with a DC sweep of the same codes.
     - settle, ramp_rises, ramp_lands
   * - R9
     - CPU time was undercounted.
     - Minor
     - Bench table corrected, minutes set on the long benches.
     - CI time reported at each landing
   * - R10
     - Transient tolerance unset, so a landed value can be 0.5 LSB off.
     - Minor
     - reltol 1e-5 in settle and ramp, code 511 landed twice in settle.
     - ramp_lands, settle
   * - R11
     - A source to ground at out leaves the diode current undefined, and a signed change meets a lone maximum.
     - Minor
     - Source in series between out and the diode, changes printed as magnitudes.
     - compliance, ramp_lands
   * - R12
     - One inverter per gate fed from bit alone drives both devices of a pair alike.
     - Minor
     - bit_n from the flip-flops' inverted outputs.
     - linearity, ramp, logic bench
   * - R13
     - 8 um2 units give 2.07 %, over the 2 % budget, and the 2-finger reference spreads full scale by 1.6 %.
     - Minor
     - Divider units of 9 um2, INL stretch left as a stretch, spread stated in the datasheet.
     - dnl, model_inl (stretch), datasheet
