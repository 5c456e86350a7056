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

All figures come from the schematic, from `make fullscale-seeds` run on 2026-12-20 with `JOBS=2`. Sigma is
the sample standard deviation over the 100 seeds.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - No mismatch (%)
     - +0.048
     - +0.304
   * - Mean over 100 seeds (%)
     - +0.116
     - +0.381
   * - Mean less the no-mismatch figure (%)
     - +0.068
     - +0.077
   * - Sigma (%)
     - 0.864
     - 0.992
   * - Least and greatest (%)
     - -1.89 (seed 5), +1.99 (seed 28)
     - -1.95 (seed 5), +2.51 (seed 28)
   * - Reference pin current (uA)
     - 10.007
     - 10.004

.. list-table::
   :header-rows: 1

   * - Requirement
     - Limit
     - Worst figure
     - Status
   * - Specification, code-1023 current against 159.84 times the reference
     - within 4 %
     - +2.51 % (ss_cold, seed 28)
     - met, schematic
   * - Budget, sigma
     - at most 1.2 %
     - 0.992 % (ss_cold)
     - met, schematic
   * - Budget, mean against the no-mismatch run
     - within 0.5 %
     - +0.077 % (ss_cold)
     - met, schematic

With 100 seeds the sigma is known to about 7 %, and the 95 % interval of the ss_cold figure, 0.87 % to
1.15 %, stays under the budget. The mean's own spread is about 0.1 %. The worst seed stays 1.49 % inside
the specification's 4 %.

The 200 seeded runs took 629 CPU seconds (3.1 s each) and the two runs without mismatch 10 s, counting signoff
and ngspice together.
