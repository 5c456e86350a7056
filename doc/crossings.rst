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

The figures below come from `make crossings JOBS=2` run on 2026-12-21 on the drawn core's extraction, with
the rest of the DAC, the repaired switch matrix included, from its schematic. Every figure meets its row's
limit at every crossing, the rows of our own included.

.. list-table:: Compliance, code 1023, out from 0.2 to 0.8 V
   :header-rows: 1

   * - Corner
     - Current change (%), at most 1
     - Smallest main-device Vsd (mV)
     - CPU (s)
   * - tt
     - 0.0026
     - 273
     - 103
   * - ff_hot_low_supply
     - 0.0117
     - 229
     - 37
   * - ss_cold_low_rc
     - 0.0084
     - 137
     - 36
   * - ff_hot_high_rc
     - 0.0026
     - 387
     - 37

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
     - 53
   * - ff_hot_low_supply
     - 0.9891
     - 0.0109
     - 0.0032
     - +0.058
     - 10.007
     - 229
     - 50
   * - ss_cold_low_rc
     - 0.9933
     - 0.0067
     - 0.0067
     - +0.373
     - 10.004
     - 137
     - 60
   * - ff_hot_high_rc
     - 0.9943
     - 0.0057
     - 0.0015
     - +0.028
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
     - 17.6
     - 0.48
     - 1.06, 0.96
     - 0.004, 0.42
     - 515
     - 241
   * - ff_hot_low_supply
     - 13.1
     - 22.7
     - 0.51
     - 1.05, 1.03
     - 1.01, 0.58
     - 30
     - 218
   * - ss_cold_low_rc
     - 19.7
     - 18.6
     - 0.40
     - 0.93, 0.80
     - 0.35, 0.36
     - 809
     - 266
   * - ff_hot_high_rc
     - 12.5
     - 18.5
     - 0.49
     - 1.09, 0.98
     - 0.32, 0.50
     - 389
     - 249

Convergence and run time
------------------------

No DC sweep needed gmin or source stepping at any point. Each settle run needs dynamic gmin stepping once,
for its initial operating point, at tt as at every crossing. No crossing run took noticeably longer than its
tt run. The compliance run at tt took three times the CPU time of the other three compliance runs, as in the
earlier crossings run, and the cause was not looked into.

Notes
-----

ff_hot_low_supply is the crossing with the least settling margin, 2.3 ns on 512 to 511. At 1.62 V and 125 C
the lower switches' weak pull-up is weakest, so they open last and n of the source that joins the divider
carries the idle cascode longest. The same crossing has the largest glitch on the upward carry, 1.01 pC.

The large step from 0 to 1023 takes 30 to 809 ns to come within 1 LSB, and longest at the cold corners, where
the main devices have the least Vsd. No row holds it. At ss_cold_low_rc the held 511 and 512 still drift 1 us
after their edges, so the rise and fall read 0.93 and 0.80 LSB. Both stay above the bench's 0.5 LSB floor, so
the settling times count.

A first run of these benches on 2026-12-21, with the matrix's first out switches (16 low-Vt cells of L 0.35
um, see the design failures), also met every row, with 512 to 511 at 22.3 ns at ff_hot_low_supply.
