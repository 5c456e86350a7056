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
and limits, and it will simulate the drawn core once the core's layout key is added there. `make crossings`
runs each bench at each corner through `signoff sim`, three at a time unless `JOBS` says otherwise, and
prints the figures with the CPU seconds of each run (signoff and ngspice together, one core each).

Results
-------

All figures come from the schematic, from `make crossings JOBS=2` run on 2026-12-20. While it ran, the core's
schematic gained its dummy devices, whose four terminals all sit on vdd. The settle runs at tt and at
ff_hot_low_supply were netlisted before that change and the other ten after it. The dummies carry no current
and are not in series with anything, so no figure moves, but they add devices to every run.

Every figure meets its row's limit at every crossing. The smallest main-device Vsd comes from the compliance
sweep, because the linearity bench of this tree does not print it.

.. list-table:: Compliance, code 1023, out from 0.2 to 0.8 V
   :header-rows: 1

   * - Corner
     - Current change (%), at most 1
     - Smallest main-device Vsd (mV)
     - CPU (s)
   * - tt
     - 0.0040
     - 273
     - 116
   * - ff_hot_low_supply
     - 0.0121
     - 230
     - 138
   * - ss_cold_low_rc
     - 0.0254
     - 137
     - 119
   * - ff_hot_high_rc
     - 0.0029
     - 388
     - 196

.. list-table:: Linearity, all 1024 codes, no mismatch
   :header-rows: 1

   * - Corner
     - Smallest step (LSB), at least 0.01
     - Largest \|DNL\| (LSB), at most 0.8
     - Full-scale error (%), within 4
     - Reference pin current (uA)
     - CPU (s)
   * - tt
     - 0.9965
     - 0.0035
     - +0.048
     - 10.007
     - 204
   * - ff_hot_low_supply
     - 0.9948
     - 0.0053
     - +0.072
     - 10.007
     - 253
   * - ss_cold_low_rc
     - 0.9975
     - 0.0033
     - +0.436
     - 10.004
     - 226
   * - ff_hot_high_rc
     - 0.9958
     - 0.0042
     - -0.010
     - 10.010
     - 402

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
     - 9.9
     - 0.98
     - 53.8
     - 0.22
     - 0.91
     - 239
   * - ff_hot_low_supply
     - 12.9
     - 0.97
     - 55.4
     - 0.31
     - 1.86
     - 224
   * - ss_cold_low_rc
     - 12.6
     - 0.89
     - 40.0
     - 0.97
     - 0.64
     - 198
   * - ff_hot_high_rc
     - 12.5
     - 0.98
     - 58.5
     - 0.16
     - 1.22
     - 167

Convergence and run time
------------------------

No DC sweep needed gmin or source stepping at any point. Each settle run needed dynamic gmin stepping once,
for its initial operating point, at tt as at every crossing. The slowest run is linearity at ff_hot_high_rc,
at twice its tt time, and compliance there takes 1.7 times its tt time. No run took many times its tt time,
so none counts as a failure on that account.

Notes
-----

At ss_cold_low_rc the rise from 511 to 512 reads 0.89 LSB, because the 1/t tail of the out cascodes left by
the 1023 to 511 step still moves the held 511 by 0.97 LSB between 1 us and 3 us after it. The rise is still
above the bench's 0.5 LSB floor, so the settling time counts. The glitch at the carry is largest at
ff_hot_low_supply (1.86 pC, twice that at tt). Where it comes from is described in the note on the glitch at
the 511 to 512 carry. No row of the specification holds either figure.
