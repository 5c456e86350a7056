Full-scale error over many seeds
================================

The code-1023 current follows the reference device, because all 16 main devices copy it. The reference is 4
fingers of W 14 um, L 2 um, and its mismatch is common to every source, so it sets the spread of the full-scale
error that the specification holds within 4 %. The sign-off takes 10 seeds a corner, which is too few to
measure that spread. `make fullscale-seeds` measures it over 100 fixed seeds at tt and at ss_cold, outside CI.

The bench (benches/fullscale.sp) solves one operating point at code 1023. The drivers' inputs sit at the
decoded levels, the load is the driver's diode-connected mirror with 2 pF, and the reference is a 10 uA sink
with 100 MOhm and 0.5 pF, whose pin current is measured by a 0 V source. The figure is the output current
against 159.84375 times that measured current, less one, in percent. Its own configuration, outside
signoff/, includes the project's sign-off configuration and adds this bench and three rows: every seed within
4 %, the mean, and the sigma against the budget of 1.2 %.

`signoff sim` with `--samples 100` runs seeds 1 to 100 at each corner of the rows that take samples. The two
corners therefore get the same draws, and their errors move together (correlation 0.9996), so the run holds
100 draws at two corners, not 200 draws. With `-j N` it runs N ngspice processes at once. The make target
uses 3 (`JOBS`).

Results
-------

The target ran twice on 2026-12-20 with `JOBS=2`. The first run simulated the core from its schematic. The
second simulated the drawn core from its extraction (each group of parallel fingers merged into one device
whose mult carries the finger count, so the kit scales its mismatch by the group's whole area), with the rest
of the DAC from its schematic. The two netlists order their devices differently, so a given seed draws
differently in each, and only the statistics compare. Sigma is the sample standard deviation over the 100
seeds.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, schematic
     - tt, extracted core
     - ss_cold, schematic
     - ss_cold, extracted core
   * - No mismatch (%)
     - +0.048
     - +0.049
     - +0.304
     - +0.244
   * - Mean over 100 seeds (%)
     - +0.116
     - -0.087
     - +0.381
     - +0.088
   * - Mean less the no-mismatch figure (%)
     - +0.068
     - -0.136
     - +0.077
     - -0.156
   * - Sigma (%)
     - 0.864
     - 0.802
     - 0.992
     - 0.918
   * - Least and greatest (%)
     - -1.89, +1.99
     - -2.08, +2.32
     - -1.95, +2.51
     - -2.11, +2.84
   * - Reference pin current (uA)
     - 10.007
     - 10.007
     - 10.004
     - 10.004

.. list-table::
   :header-rows: 1

   * - Requirement
     - Limit
     - Worst figure, extracted core
     - Status
   * - Specification, code-1023 current against 159.84 times the reference
     - within 4 %
     - +2.84 % (ss_cold, seed 4)
     - met
   * - Budget, sigma
     - at most 1.2 %
     - 0.918 % (ss_cold)
     - met
   * - Budget, mean against the no-mismatch run
     - within 0.5 %
     - -0.156 % (ss_cold)
     - met

With 100 seeds the sigma is known to about 7 %, so the 95 % interval of the ss_cold figure on the extracted
core, 0.81 % to 1.07 %, stays under the budget. The mean's own spread is about 0.1 %. The worst seed
stays 1.16 % inside the specification's 4 %. For comparison, the second design review's 40-seed run on the
first cut, with its 2-finger reference, gave a sigma of 1.71 % at tt.

The target ran a third time on 2026-12-21 with `JOBS=4`, on the extracted core with the repaired switch
matrix. It gave +0.048 % and +0.241 % without mismatch at tt and ss_cold, means of -0.087 % and +0.085 %
(-0.135 % and -0.156 % against the runs without mismatch), sigmas of 0.802 % and 0.919 %, and seeds from
-2.08 % to +2.32 % at tt and from -2.13 % to +2.84 % at ss_cold, so the matrix left the full-scale spread as
it was. Its 200 seeded runs took 434 CPU seconds.

The 200 seeded runs of the first two runs took 629 CPU seconds on the schematic and 321 on the extracted core (3.1 and 1.6 s each),
counting signoff and ngspice together.

Both ranges
-----------

With the second range the reference is 8 fingers in two groups of 4, and each group's replica now runs at the
cascodes' current a cell, which moved the reference drain from 6 to 8 mV above n to within 0.9 mV. The target
ran on 2026-12-21 with `JOBS=2` in both ranges on the extracted core, range 1 against 79.921875 times the
measured reference current. Range 0's runs without mismatch came to -0.003 % and -0.020 % at tt and ss_cold,
about 0.05 % and 0.26 % lower than before, which is the replica's correction.

.. list-table::
   :header-rows: 1

   * - Figure
     - Range 0, tt
     - Range 0, ss_cold
     - Range 1, tt
     - Range 1, ss_cold
   * - No mismatch (%)
     - -0.003
     - -0.020
     - -0.001
     - -0.004
   * - Mean over 100 seeds (%)
     - +0.088
     - +0.086
     - +0.015
     - +0.016
   * - Sigma (%)
     - 0.795
     - 0.914
     - 0.695
     - 0.849
   * - Least and greatest seed (%)
     - -1.72, +1.90
     - -1.99, +2.16
     - -1.46, +1.51
     - -1.78, +1.84

Every seed of both ranges is within 4 %, and both sigmas are under the 1.2 % budget. `signoff sim` also ran
the ff_hot corner of the seeded rows (sigma 0.651 % in range 0 and 0.569 % in range 1). Its 600 seeded runs (three corners in
both ranges) took 1020 CPU seconds, counting signoff and ngspice together, with other simulations sharing the
machine.
