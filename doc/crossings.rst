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

The figures below come from `make crossings JOBS=3` run on 2026-12-20 on the drawn core's extraction, with
the rest of the DAC from its schematic. The settle runs were repeated the same day with `make` on their four
logs, after the settle deck moved to Gear integration (see the design failures). A first run on the schematic
core, earlier that day, met every limit too. Every figure meets its row's limit at every crossing.

.. list-table:: Compliance, code 1023, out from 0.2 to 0.8 V
   :header-rows: 1

   * - Corner
     - Current change (%), at most 1
     - Smallest main-device Vsd (mV)
     - CPU (s)
   * - tt
     - 0.0040
     - 273
     - 73
   * - ff_hot_low_supply
     - 0.0122
     - 229
     - 34
   * - ss_cold_low_rc
     - 0.0253
     - 137
     - 34
   * - ff_hot_high_rc
     - 0.0029
     - 387
     - 31

.. list-table:: Linearity, all 1024 codes, no mismatch
   :header-rows: 1

   * - Corner
     - Smallest step (LSB), at least 0.01
     - Largest \|DNL\| (LSB), at most 0.8
     - Full-scale error (%), within 4
     - Reference pin current (uA)
     - Main-device Vsd at code 1023 (mV)
     - CPU (s)
   * - tt
     - 0.9965
     - 0.0035
     - +0.049
     - 10.007
     - 273
     - 56
   * - ff_hot_low_supply
     - 0.9948
     - 0.0053
     - +0.115
     - 10.007
     - 230
     - 43
   * - ss_cold_low_rc
     - 0.9976
     - 0.0024
     - +0.378
     - 10.004
     - 137
     - 49
   * - ff_hot_high_rc
     - 0.9958
     - 0.0042
     - +0.033
     - 10.010
     - 387
     - 42

.. list-table:: Settle, through the register
   :header-rows: 1

   * - Corner
     - 511 to 512 (ns), at most 25
     - Rise (LSB)
     - 512 to 511 (ns)
     - Drop tail (LSB)
     - Glitch (pC)
     - CPU (s)
   * - tt
     - 10.8
     - 0.99
     - 52.9
     - 0.25
     - 0.91
     - 211
   * - ff_hot_low_supply
     - 13.7
     - 0.97
     - 53.8
     - 0.33
     - 1.86
     - 191
   * - ss_cold_low_rc
     - 11.8
     - 0.88
     - 39.3
     - 0.98
     - 0.63
     - 213
   * - ff_hot_high_rc
     - 13.2
     - 0.99
     - 56.5
     - 0.19
     - 1.21
     - 206

Convergence and run time
------------------------

No DC sweep needed gmin or source stepping at any point. Each settle run needs dynamic gmin stepping once,
for its initial operating point, at tt as at every crossing. No crossing run took noticeably longer than its
tt run. The compliance run at tt took twice the CPU time of the other three compliance runs, and the cause
was not looked into.

Notes
-----

At ff_hot_low_supply the first settle run on the extracted core, still with trapezoidal integration, read
24.6 ns. That figure came from the integration ringing between widely spaced points after the carry, not
from the circuit, and the Gear run reads 13.7 ns. It is the crossing with the least settling margin, 11.3 ns.

At ss_cold_low_rc the rise from 511 to 512 reads 0.88 LSB, because the 1/t tail of the out cascodes left by
the 1023 to 511 step still moves the held 511 by 0.98 LSB between 1 us and 3 us after it. The rise is still
above the bench's 0.5 LSB floor, so the settling time counts. The glitch at the carry is largest at
ff_hot_low_supply (1.86 pC, twice that at tt). Where it comes from is described in the note on the glitch at
the 511 to 512 carry. No row of the specification holds either figure.
