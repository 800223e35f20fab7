Bench time budget
=================

CI must end within 60 minutes on a machine with two cores, and ``signoff run`` runs every bench
that a locked row uses, at every corner, code and mismatch sample. The table gives the time of one
run of each bench on the schematic at each corner, in seconds. It was measured on this machine with
``signoff sim -j 2 signoff/gaincell6.toml BENCH --schematic`` for each bench in turn, on a clone of
the project at the commit that enlarged CBP, as the time from a run folder's command file to its
log. Two runs shared the two cores, and other work ran on the machine's remaining cores. The
step row was measured again in the same way on a copy of the project with the step deck on its
50 ps step, and gives the mean of the five codes (see Time step of the step bench below). The
cascade and cascade_step rows were measured with ``signoff sim -j 3 signoff/gaincell6.toml cascade
cascade_step --schematic`` after the cascade deck's sweep was taken to 10 GHz, with three runs on
six cores, and give the mean of the five codes. A first run of the same command took 43 and 119
core-seconds for the two benches.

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
     - 3.9
     - 3.4
     - 4.2
     - 3.7
     - 3.4
     - 25
     - 93
   * - cascade
     - 1.16
     - 1.14
     - 1.82
     - 2.16
     - 1.47
     - 25
     - 39
   * - cascade_step
     - 3.8
     - 3.2
     - 4.3
     - 3.4
     - 3.4
     - 25
     - 91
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

The locked rows take about 660 core-seconds, or 5.5 minutes of the two cores. The hd3 and psrr
benches now take the most, and the step and cascade_step benches about a seventh each. The op and loop benches have no locked row, so ``signoff run`` does not run them; ``make op`` and
``make loop`` do.

A whole ``.ci/run`` on a clean clone, pinned to two cores, took 12.4 minutes before the cascade,
psrr, offset and hd3 benches existed, with the spec check at 460 seconds. With them it took 16.0
to 16.2 minutes, the tests 4.8 to 4.9 minutes and the spec check 653 to 654 seconds (two runs at
the commit that refreshed the operating points for the 12 pF CBP). That leaves about 44 minutes
under the 60 for the extracted netlists, whose runs will take longer than the schematic's. The
closing note of each landing gives the time that CI took. Both CI times were taken while the step
bench still ran a 10 ps step over 250 ns.

With the step bench on its 50 ps step and its shorter record at codes 1 to 4, a whole ``.ci/run``
on a clean clone of the commit that opened the cascade_peaking row on the schematic, with an empty
HOME and pinned to two cores, took 7.8 minutes (470 s), the tests 208 s and the spec check 242 s.
That run had no cascade_step bench yet. With it, and with the well script's tests, the same run on
the commit that brought the design review rows of the wells up to date took 10.4 minutes (621 s),
the tests 263 s and the spec check 332 s.

Sweep of the cascade bench
--------------------------

The cascade bench sweeps from 100 kHz to 10 GHz, as the ac bench does, so that the driving cell's
peak lies inside the sweep. On a copy of the project whose cascade deck also measured the frequency
of the driver's largest gain and its gain at 10 GHz, ``signoff sim -j 3 signoff/gaincell6.toml
cascade --schematic --corner fast_cold`` put the peak at 355 MHz (code 1), 299 MHz (code 3) and
266 MHz (code 4), and the driver's gain at 10 GHz between −42.2 and −44.4 dB at every code. At
codes 0 and 2 the measure of the frequency found none.

Time step of the step bench
---------------------------

The step bench gives ngspice a fixed time step, because a coarser step reads more overshoot. The
table compares the tran lines that were tried, each on the whole record of 250 ns, with the 10 ps
step that the bench used before. Each was run with ``signoff sim -j 4 signoff/gaincell6.toml step
--schematic`` (5 corners, 5 codes) on a copy of the project whose step deck differed only in its
tran line and in a ``wrdata`` line that saved the waveforms. The worst value of each row is given with its corner and code, and the largest
difference is the largest of the 25 points, in percentage points.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - tran line
     - Worst cm_overshoot (%)
     - Worst dm_overshoot (%)
     - Largest difference, cm
     - Largest difference, dm
   * - ``tran 10p $&tstop``
     - 17.665, fast_hot code 4
     - 4.305, fast_cold code 4
     -
     -
   * - ``tran 20p $&tstop``
     - voided
     - voided
     -
     -
   * - ``tran 40p $&tstop``
     - 17.668, fast_hot code 4
     - 4.372, fast_cold code 3
     - +0.005
     - +0.069
   * - ``tran 50p $&tstop``
     - 17.668, fast_hot code 4
     - 4.424, fast_cold code 3
     - +0.013
     - +0.120
   * - ``tran 60p $&tstop``
     - 17.673, fast_hot code 4
     - 4.485, fast_cold code 3
     - +0.016
     - +0.181
   * - ``tran 70p $&tstop``
     - 17.676, fast_hot code 4
     - 4.525, fast_cold code 3
     - +0.030
     - +0.222
   * - ``tran 100p $&tstop``
     - 17.700, fast_hot code 4
     - 4.780, fast_cold code 3
     - +0.078
     - +0.477
   * - ``tran 200p $&tstop``
     - 17.744, fast_hot code 4
     - 6.097, fast_cold code 3
     - +0.285
     - +1.793
   * - ``tran 100p $&tstop 0 500p``
     - 17.961, fast_hot code 4
     - 13.305, fast_cold code 3
     - +1.096
     - +9.397
   * - ``tran 100p $&tstop 0 1n``
     - 19.721, fast_hot code 4
     - 20.506, fast_cold code 4
     - +4.204
     - +16.201

With a 20 ps step, ngspice stopped at 250 ns with "Timestep too small" in 19 of the 25 runs, which
voids them. With only a TMAX, ngspice's own step control reads far more overshoot, and at 1 ns the
dm row would fail. The worst of each row rises with the step, the dm row roughly with its square. The bench takes 50 ps. 60 ps also stays within 0.2 points of the
10 ps run, but by only 0.02 points, which leaves too little for the extracted netlist.

Codes 1 to 4 settle far sooner than code 0, whose differential output settles through the
attenuator's RC. From the waveforms of the 10 ps run, written beside each run folder with
``wrdata``, dm_overshoot_pct was computed again for shorter records, with dm_after as the average
of the last 20 ns and the peak sought up to the record's end. The table gives the shortest record
after the differential step at which dm_overshoot_pct lies within 0.2 points of that of the 200 ns
record at every corner, and the largest difference with a 50 ns record.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Code
     - Shortest record within 0.2 points
     - Largest difference at 50 ns
   * - 0
     - 120 ns (0.182 at slow_cold)
     - 1.014 at slow_cold
   * - 1
     - 24 ns (0.117 at slow_hot)
     - 0.003 at slow_cold
   * - 2
     - 23 ns (0.164 at slow_hot)
     - 0.003 at fast_cold
   * - 3
     - 23 ns (0.092 at slow_hot)
     - 0.004 at fast_cold
   * - 4
     - 22 ns (0.084 at tt)
     - 0.003 at fast_hot

The bench therefore records 200 ns after the differential step at code 0 and 50 ns at codes 1 to
4, which keeps about twice the settling time of the schematic for the extracted netlist. With both
changes, ``signoff sim -j 2 signoff/gaincell6.toml step --schematic`` reads a worst cm_overshoot of
17.668 % (fast_hot, code 4) and a worst dm_overshoot of 4.419 % (fast_cold, code 3). Against the
10 ps run on 250 ns, the worst of the cm row moved by +0.003 points and that of the dm row by
+0.114, and the largest difference at any point is +0.013 (cm, fast_cold code 4) and +0.116 (dm,
fast_cold code 3). At every point the difference from the 50 ps run on 250 ns is at most 0.004
points.

The time of one run, measured as in the first table with ``signoff sim -j 2
signoff/gaincell6.toml step --schematic``, is given below in seconds. The run before the change
took 766 core-seconds for its 25 runs and the run after it 93.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Step deck
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - fast_hot
   * - 10 ps, 200 ns at every code, mean of 5 codes
     - 27.6
     - 27.1
     - 31.7
     - 34.5
     - 32.1
   * - 50 ps, code 0 (200 ns)
     - 6.3
     - 6.0
     - 6.4
     - 6.3
     - 6.0
   * - 50 ps, codes 1 to 4 (50 ns), mean
     - 3.3
     - 2.8
     - 3.7
     - 3.0
     - 2.8
