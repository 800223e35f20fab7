Bench time budget
=================

CI must end within 60 minutes on a machine with two cores, and ``signoff run`` runs every bench
that a locked row uses, at every corner, code and mismatch sample. The table gives the time of one
run of each bench on the schematic at each corner, in seconds. It was measured on this machine with
``signoff sim -j 2 signoff/gaincell6.toml BENCH --schematic`` for each bench in turn, on a clone of
the project at the commit that enlarged CBP, as the time from a run folder's command file to its
log. Two runs shared the two cores, and other work ran on the machine's remaining cores.

.. list-table::
   :header-rows: 1
   :widths: 12 10 11 11 11 11 11 23

   * - Bench
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - fast_hot
     - Runs
     - Core-seconds, all runs
   * - ac
     - 1.06
     - 0.82
     - 1.14
     - 1.03
     - 1.02
     - 50 (5 codes, 2 loads)
     - 51
   * - step
     - 39.2
     - 31.3
     - 37.6
     - 38.6
     - 31.3
     - 25
     - 890
   * - cascade
     - 1.51
     - 1.53
     - 1.94
     - 2.19
     - 1.31
     - 25
     - 42
   * - psrr
     - 1.02
     - 0.92
     - 0.98
     - 0.79
     - 0.79
     - 150 (30 samples)
     - 135
   * - offset
     - 0.81
     - 0.70
     - 0.66
     - 0.62
     - 0.67
     - 150 (30 samples)
     - 104
   * - hd3
     - 5.22
     - 6.06
     - 6.34
     - 5.52
     - 6.06
     - 25
     - 146
   * - op
     - 1.52
     - 1.50
     - 1.90
     - 1.52
     - 1.55
     - no locked row
     - 
   * - loop
     - 7.3
     - 5.6
     - 12.1
     - 8.3
     - 7.4
     - no locked row
     - 

The locked rows take about 1,370 core-seconds, or 11.4 minutes of the two cores, of which the
step bench takes two thirds: its record runs 200 ns past each of two steps at a fine time step. The
op and loop benches have no locked row, so ``signoff run`` does not run them; ``make op`` and
``make loop`` do.

A whole ``.ci/run`` on a clean clone, pinned to two cores, took 12.4 minutes before the cascade,
psrr, offset and hd3 benches existed, with the spec check at 460 seconds. With them it took 16.0
to 16.2 minutes, the tests 4.8 to 4.9 minutes and the spec check 653 to 654 seconds (two runs at
the commit that refreshed the operating points for the 12 pF CBP). That leaves about 44 minutes
under the 60 for the extracted netlists, whose runs will take longer than the schematic's. The
closing note of each landing gives the time that CI took.
