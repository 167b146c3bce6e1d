Design review
=============

The table holds each finding of the design review and each later case, the
failing case in brief, its severity, the fix, and the run that covers it
with that run's figure. Figures are from the schematic at tt_3v3_27 unless
a corner is named; the runs are benches of signoff/ishquadosc.toml.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Run and figure
DR_ROWS
