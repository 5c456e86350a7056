Runs at the crossings of the ranges
===================================

The specification's corners hold process, supply, temperature and the passives together: ss_cold is slow,
1.62 V, -40 C with high R and C, and ff_hot is fast, 1.98 V, 125 C with low R and C. The crossings below
take them apart. Each of the shortest benches of the specification's rows (compliance, linearity and settle)
ran once at each crossing without mismatch, with tt beside them for reference.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - R and C
   * - ff_hot_low_supply
     - ff
     - 1.62
     - 125
     - low
   * - ss_cold_low_rc
     - ss
     - 1.62
     - -40
     - low
   * - ff_hot_high_rc
     - ff
     - 1.98
     - 125
     - high

The crossings are [[corner]] entries of their own configuration, outside signoff/ so that CI does not run
them. That configuration includes the project's sign-off configuration, so it runs the same cells, benches
and limits, and it simulates the drawn core from its extraction, as the sign-off does. `make crossings`
runs each bench at each corner through `signoff sim`, three at a time unless `JOBS` says otherwise, and
prints the figures with the CPU seconds of each run (signoff and ngspice together, one core each).

Results
-------

The figures below come from `make crossings JOBS=3` run on 2026-12-21 on the drawn core's extraction, with
the rest of the DAC, the repaired switch matrix included, from its schematic. Every figure meets its row's
limit at every crossing, the rows of our own included.

.. list-table:: Compliance, code 1023, out from 0.2 to 0.8 V
   :header-rows: 1

   * - Corner
     - Current change (%), at most 1
     - Smallest main-device Vsd (mV)
     - CPU (s)
   * - tt
     - 0.0029
     - 273
     - 96
   * - ff_hot_low_supply
     - 0.0124
     - 229
     - 31
   * - ss_cold_low_rc
     - 0.0110
     - 137
     - 38
   * - ff_hot_high_rc
     - 0.0030
     - 387
     - 35

.. list-table:: Linearity, all 1024 codes, no mismatch
   :header-rows: 1

   * - Corner
     - Smallest step (LSB), at least 0.01
     - Largest \|DNL\| (LSB), at most 0.8
     - Largest carry \|DNL\| (LSB), at most 0.1
     - Full-scale error (%), within 4
     - Reference pin current (uA)
     - Main-device Vsd at code 1023 (mV)
     - CPU (s)
   * - tt
     - 0.9965
     - 0.0035
     - 0.0028
     - +0.048
     - 10.007
     - 273
     - 62
   * - ff_hot_low_supply
     - 0.9885
     - 0.0115
     - 0.0043
     - -0.024
     - 10.007
     - 230
     - 52
   * - ss_cold_low_rc
     - 0.9945
     - 0.0055
     - 0.0055
     - +0.374
     - 10.004
     - 137
     - 63
   * - ff_hot_high_rc
     - 0.9875
     - 0.0126
     - 0.0014
     - -0.009
     - 10.010
     - 387
     - 54

.. list-table:: Settle, through the register
   :header-rows: 1

   * - Corner
     - 511 to 512 (ns), at most 25
     - 512 to 511 (ns), at most 25
     - Carry margin (LSB), at least 0.1
     - Rise, fall (LSB)
     - Glitch, rise and fall (pC)
     - 0 to 1023 (ns)
     - CPU (s)
   * - tt
     - 14.3
     - 17.7
     - 0.48
     - 1.06, 0.96
     - 0.03, 0.45
     - 538
     - 257
   * - ff_hot_low_supply
     - 12.8
     - 22.3
     - 0.38
     - 0.76, 1.22
     - 1.08, 0.65
     - 645
     - 241
   * - ss_cold_low_rc
     - 19.8
     - 18.9
     - 0.39
     - 0.93, 0.78
     - 0.38, 0.39
     - 823
     - 269
   * - ff_hot_high_rc
     - 12.2
     - 18.6
     - 0.48
     - 1.12, 0.97
     - 0.29, 0.55
     - 253
     - 237

Convergence and run time
------------------------

The linearity sweep at ss_cold_low_rc needed dynamic gmin stepping at 8 of its 1024 points, and the settle runs
at ff_hot_low_supply and ff_hot_high_rc needed it once each, for their initial operating point. No other run
needed it. No crossing run took noticeably longer than its tt run. The compliance run at tt took three times
the CPU time of the other three compliance runs, as in the earlier crossings run, and the cause was not looked
into.

Notes
-----

ff_hot_low_supply is the crossing with the least settling margin, 2.7 ns on 512 to 511. At 1.62 V and 125 C
the lower switches' weak pull-up is weakest, so they open last and n of the source that joins the divider
carries the idle cascode longest. The same crossing reads the rise as 0.76 LSB and the fall as 1.22 LSB,
because the held 511 and 512 still drift 1 us after their edges: the idle cascodes left a few tens of mV short
of n recharge through their keepers over microseconds. Both steps stay above the bench's 0.5 LSB floor, so
the settling times count, and the carry margin is 0.38 LSB.

The large step from 0 to 1023 takes 250 to 820 ns to come within 1 LSB, set by the same recharge, which also
holds vbc 13 to 26 mV low at first. No row holds it.
