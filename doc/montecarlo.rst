Mismatch runs
=============

This file is written by ``benches/montecarlo.py`` from the runs of ``make montecarlo``, which
simulates the ``detector`` bench with 100 fixed-seed mismatch samples at each locked corner and the
``startup`` bench with 20 samples at tt and coil Q 6, on the netlists of ``signoff/vco.toml`` (the
core and the tuning network extracted). A sample that gave no value is listed as missing and counts
as a failure. The start-up runs give one amplitude for each of their two cases (code 15 at 0.2 V and
code 0 at 1.6 V), so each sample holds two values.

.. list-table::
   :header-rows: 1

   * - Run
     - Figure
     - Samples with a value
     - Missing samples
     - Mean
     - Sigma
     - Range
     - Mean +/- 3 sigma
   * - tt
     - detector.balance_amplitude_v
     - 100 of 100
     - none
     - 0.8042
     - 0.01
     - 0.7772 to 0.8307
     - 0.7741 to 0.8344
   * - ss_cold
     - detector.balance_amplitude_v
     - 100 of 100
     - none
     - 0.8008
     - 0.0111
     - 0.772 to 0.829
     - 0.7674 to 0.8342
   * - ff_hot
     - detector.balance_amplitude_v
     - 100 of 100
     - none
     - 0.8182
     - 0.00907
     - 0.7918 to 0.8418
     - 0.791 to 0.8454
   * - tt, Q 6
     - startup.amp_v
     - 20 of 20
     - none
     - 0.7767
     - 0.00805
     - 0.7625 to 0.7962
     - 0.7526 to 0.8009
