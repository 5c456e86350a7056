Runs at the crossings of the ranges
===================================

The specification's corners hold process, supply, temperature and the passives together: ss_cold is slow,
1.62 V, -40 C with high R and C, and ff_hot is fast, 1.98 V, 125 C with low R and C. The crossings below
take them apart. Each of the shortest benches of the specification's rows and of our own (compliance,
linearity, settle, the range change and the replica) ran once at each crossing without mismatch, with tt
beside them for reference. Where a bench has rows in range 1, the same run also made the range 1 figures.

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

The figures below come from `make crossings JOBS=3` run on 2026-12-21 on the drawn core's extraction, with the
rest of the DAC from its schematic, while other simulations shared the machine. The replica bench ran
afterwards by the same rule, with `make build/crossings/replica.CORNER.log`. CPU is signoff and ngspice
together, one core each, and a settle or linearity run's CPU covers both ranges.

Two figures miss their rows, both at a crossing and both in rows of our own. Going back from range 1 to range 0
at ss_cold_low_rc the output creeps 1.6 LSB above range 0's operating point and is still 1.5 LSB above it 11 us
after the edge, so the bench reads 11.0 us against 10. 512 to 511 in range 1 at ff_hot_low_supply takes
27.6 ns against 25. Both stay listed in signoff/pending. Every other figure meets its row.

.. list-table:: Compliance, code 1023 in range 0, out from 0.2 to 0.8 V
   :header-rows: 1

   * - Corner
     - Current change (%), at most 1
     - Smallest main-device Vsd (mV)
     - CPU (s)
   * - tt
     - 0.0026
     - 273
     - 24
   * - ff_hot_low_supply
     - 0.0117
     - 230
     - 24
   * - ss_cold_low_rc
     - 0.0083
     - 137
     - 25
   * - ff_hot_high_rc
     - 0.0026
     - 387
     - 25

.. list-table:: Linearity, all 1024 codes, range 0, no mismatch
   :header-rows: 1

   * - Corner
     - Smallest step (LSB), at least 0.01
     - Largest \|DNL\| (LSB), at most 0.8
     - Largest carry \|DNL\| (LSB), at most 0.1
     - Full-scale error (%), within 4
     - Reference pin current (uA)
     - Main-device Vsd at code 1023 (mV)
   * - tt
     - 0.9965
     - 0.0035
     - 0.0028
     - -0.003
     - 10.007
     - 273
   * - ff_hot_low_supply
     - 0.9891
     - 0.0109
     - 0.0031
     - -0.415
     - 10.007
     - 230
   * - ss_cold_low_rc
     - 0.9934
     - 0.0066
     - 0.0066
     - -0.027
     - 10.004
     - 137
   * - ff_hot_high_rc
     - 0.9942
     - 0.0058
     - 0.0015
     - -0.467
     - 10.010
     - 387

.. list-table:: Linearity, all 1024 codes, range 1, no mismatch
   :header-rows: 1

   * - Corner
     - Smallest step (LSB), at least 0.01
     - Largest \|DNL\| (LSB), at most 0.8
     - Largest carry \|DNL\| (LSB), at most 0.1
     - Full-scale error (%), within 4
     - Reference pin current (uA)
     - Main-device Vsd at code 1023 (mV)
   * - tt
     - 0.9964
     - 0.0036
     - 0.0033
     - -0.001
     - 10.007
     - 329
   * - ff_hot_low_supply
     - 0.9872
     - 0.0128
     - 0.0022
     - -0.059
     - 10.007
     - 298
   * - ss_cold_low_rc
     - 0.9975
     - 0.0025
     - 0.0018
     - -0.004
     - 10.004
     - 192
   * - ff_hot_high_rc
     - 0.9949
     - 0.0051
     - 0.0019
     - -0.008
     - 10.011
     - 446

.. list-table:: Settle through the register, range 0
   :header-rows: 1

   * - Corner
     - 511 to 512 (ns), at most 25
     - 512 to 511 (ns), at most 25
     - Carry margin (LSB), at least 0.1
     - Glitch, rise and fall (pC)
     - 0 to 1023 (ns)
   * - tt
     - 14.8
     - 17.3
     - 0.51
     - 0.13, 0.42
     - 511
   * - ff_hot_low_supply
     - 13.4
     - 22.7
     - 0.51
     - 1.00, 0.58
     - 30
   * - ss_cold_low_rc
     - 20.5
     - 18.1
     - 0.38
     - 0.44, 0.35
     - 803
   * - ff_hot_high_rc
     - 13.4
     - 18.3
     - 0.52
     - 0.19, 0.49
     - 391

.. list-table:: Settle through the register, range 1
   :header-rows: 1

   * - Corner
     - 511 to 512 (ns), at most 25
     - 512 to 511 (ns), at most 25
     - Carry margin (LSB), at least 0.1
     - Glitch, rise and fall (pC)
     - 0 to 1023 (ns)
   * - tt
     - 18.2
     - 21.7
     - 0.52
     - 0.14, 0.31
     - 983
   * - ff_hot_low_supply
     - 17.2
     - 27.6
     - 0.51
     - 0.70, 0.44
     - 993
   * - ss_cold_low_rc
     - 22.1
     - 21.4
     - 0.52
     - 0.38, 0.26
     - 978
   * - ff_hot_high_rc
     - 17.4
     - 23.3
     - 0.51
     - 0.12, 0.38
     - 992

.. list-table:: Range change at code 1023
   :header-rows: 1

   * - Corner
     - To range 1 (us), at most 10
     - To range 0 (us), at most 10
     - Distance from the operating point 10 us after the change, to range 1 and to range 0 (LSB)
     - CPU (s)
   * - tt
     - 3.77
     - 5.15
     - 0.18, 0.14
     - 156
   * - ff_hot_low_supply
     - 4.13
     - 5.28
     - 0.13, 0.45
     - 151
   * - ss_cold_low_rc
     - 3.37
     - 11.00
     - 0.29, 1.62
     - 150
   * - ff_hot_high_rc
     - 4.31
     - 5.33
     - 0.15, 0.17
     - 145

.. list-table:: Replica, reference drains against n at code 512
   :header-rows: 1

   * - Corner
     - Range 0 (mV), at most 1
     - Range 1 (mV), at most 1
   * - tt
     - 0.30
     - 0.17
   * - ff_hot_low_supply
     - 0.38
     - 0.34
   * - ss_cold_low_rc
     - 0.45
     - 0.31
   * - ff_hot_high_rc
     - 0.93
     - 0.82

Convergence and run time
------------------------

No DC sweep needed gmin or source stepping at any point. Each settle run needs dynamic gmin stepping once,
for its initial operating point, at tt as at every crossing. No crossing run took noticeably longer than its
tt run.

Notes
-----

The change back to range 0 at ss_cold_low_rc is the range-change tail that ss_cold already shows. vbc, which
the 5 uA generator holds near its clamp at the cold corners, settles over about 10 us, and the idle dump
cascodes' sources trail n through their keepers. At ss_cold the output comes within 1 LSB at 5.0 us and then
creeps to 0.97 LSB above the operating point by 10 us (range-change bench of the release run). The low R and C
crossing differs from ss_cold in the generator's 60 kOhm and in the wiring, and this run does not separate
which of them takes the creep past 1 LSB. Holding vbc stiff against the idle cascodes' charge, or keepers that
finish within the step, is the large-step repair's, and this case is kept for it.

512 to 511 in range 1 at ff_hot_low_supply is R30's case at half the current. The idle cascode charges from n
at half the range 0 current, and at 1.62 V and 125 C the lower switches' weak pull-up opens them last, so the
new divider source carries the idle cascode longest. Range 1 reads 24.4 ns at ff_hot in the sign-off, 0.6 ns
inside the row. The drivers' and switches' sizes are left as they are until the large-step repair, which
changes the same turn-on and turn-off.

The large step from 0 to 1023 takes 30 to 803 ns to come within 1 LSB in range 0 and about a microsecond in
range 1, and longest at the cold corners, where the main devices have the least Vsd. No row holds it yet.

A run of the compliance, linearity and settle benches on 2026-12-21, before the second range, met every row,
with 512 to 511 at 22.7 ns at ff_hot_low_supply.
