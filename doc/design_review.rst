Design review
=============

The plan of gaincell6 was reviewed three times by reading and hand calculation, and two more faults
were found here while the design equations were built. The findings and their figures are those of
"Design review of the plan" (sections Findings, Second review, Found while the design equations
were built, and Review of the revision), unless a row names a run of this project. You can find
below what covers each finding in this project today. "Not built yet" means that the bench or part
that must show it does not exist, and its row stays in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 32

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - DC current through an on bypass switch puts its resistance into the gain (+1.5 dB at
       codes 1 to 4 and -41 dBc HD3 at code 1, by the reviewers' hand calculation)
     - blocker
     - MIB1 feeds only M3, MIT feeds M1's DC current at MD, so no DC crosses a switch or segment
     - The ac bench, whose gain_error row is met on the schematic at every code and corner
       (``signoff sim signoff/gaincell6.toml ac --schematic``). Not built yet: the hd3 bench, and
       the schematic run with the bypass switches at half width (the code-4 gain must move by
       less than 0.05 dB)
   * - R2
     - Input and output common modes disagree, so the cell cannot take its own output
     - blocker
     - V_CM is the centre of the shared input window, written once in ``benches/common.inc``
     - ``python -m wangaincell.design`` computes V_CM from the device voltages of the op bench
       (``benches/op.txt``), and ``tests/test_design.py`` checks the window arithmetic against
       hand calculations. Every bench prints the common mode that it settles at
   * - R3
     - Node S has no room for the code-0 and code-1 swing at the slow corners
     - blocker
     - The code-0 attenuator (D2), and the window computed at every corner from measured device
       voltages
     - The attenuator ``gc6_att`` in the schematic, and the window at every corner from the op
       bench, which ``python -m wangaincell.design`` prints. ``tests/test_design.py`` checks that
       a window just short of the code-0 swing is short and one just wide enough is met. Not
       built yet: the hd3 row
   * - R4
     - NMOS compensation switches on string nodes have no overdrive
     - major
     - Each bank unit has one plate on its node and the other on an NMOS switch to VSS
     - The ``mimbank`` primitive, whose signed-off instance ``mimbank_d3`` draws every unit of
       the bank at D3 with its second plate on its own NMOS switch to VSS, and the ac bench at
       every code on the schematic. Not built yet: the schematic run with the bank removed
   * - R5
     - The gm-boosting loop can ring at code 0 and no row sees it (about 19 degrees of phase
       margin by the reviewers' hand calculation)
     - major
     - CD3 and the per-code bank, the loop in the bandwidth budget, the peaking row
     - The peaking row of the ac bench, missed on the schematic at 1.058 dB (fast_cold, code 1,
       ``signoff sim signoff/gaincell6.toml ac --schematic``), and listed in ``signoff/pending``
   * - R6
     - PSRR closes near 32 dB (reviewers' hand calculation)
     - major
     - CBP of about 3 pF from the PMOS bias line to VDD
     - CBP is 0.6 pF in the schematic today (20 um by 20 um). Not built yet: the psrr row and the
       long_load fault
   * - R7
     - The simplified gain equation drops the R_c/A term (-0.28 dB at A = 30)
     - major
     - ``design.py`` uses the full equation
     - ``tests/test_design.py``: the hand-computed case at A = 30 (11.549 dB against 11.827 dB
       without the term) and the errors of Table 1 of the VGA paper within 0.01 dB. The op bench
       prints A at every corner (6.0 to 7.7, far below the design point, see below)
   * - R8
     - CI may not end within 60 minutes on two cores
     - blocker for the flow
     - A core-minute budget per bench in ``doc/benches.rst``, transient records cut to their
       coherent minimum, the spur row at tt only
     - Not built yet: ``doc/benches.rst``. The CI time of each landing is given in its closing
       note
   * - R9
     - Work units too large
     - major
     - Order of work split into units of about three hours
     - The issues themselves
   * - R10
     - The output resistance of the sources at S and MD shunts R_c at code 0 (-8.8 dB in place of
       -12 dB in the reviewers' sketch)
     - major
     - Sources with output resistance above about 100 R_c,max, saturated over the code-0 swing
     - The gain_error row at code 0, met on the schematic. Not built yet: the hd3 row, and the
       run with MIB1 and MIT at twice their length (the code-1 gain must move by less than
       0.1 dB)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 20 34

   * - Row
     - Failing case
     - Severity
     - Covered by
   * - S1
     - M1a's drain tops out near 0.46 V under the mirror diode, while M1's drain sits at the tap
       and follows S at code 1, so M1's output conductance of 10 to 20 uS shunts R_c (0.7 to
       1.3 dB at the old code 0). The figures are those of the second review.
     - major
     - M1C and M1aC on the shared VBC in ``cells/gaincell6.spice``, and the gain_error row at
       codes 0 and 1, met on the schematic (+0.17 to +0.54 dB, ``signoff sim signoff/gaincell6.toml ac --schematic``). Not built yet: the
       run with M1C shorted
   * - S2
     - The common-mode loop has more gain and a lower pole at S than the differential one, and a
       balanced ringing cancels in every differential row. T2 gives its size.
     - major
     - The cm_overshoot and dm_overshoot rows of the step bench, met on the schematic at every
       code and corner (at most 17.2 % and 13.5 %, ``signoff sim signoff/gaincell6.toml step --schematic``)
   * - S3
     - The output common mode moves with the rppd corner and the mirror errors (about ±15 mV by
       "wangaincell architecture", section Budgets), while a bench with a fixed V_CM would not
       see a cell that hands the next one a wrong common mode
     - major
     - The follower ``gc6_cmfollow`` of ``benches/common.inc``, which every bench uses and whose
       common mode each prints (0.164 V at slow_cold to 0.186 V at fast_cold in the op run).
       Not built yet: the cascade_gain_error row
   * - S4
     - An attenuator of 10 R_L per side loads the driving cell's R_L by 20·log(10/11) = -0.83 dB,
       or 20·log(5/6) = -1.58 dB if read as differential (hand calculation)
     - major
     - The attenuator ``gc6_att`` of the schematic (R_A 9 and R_B 10 units of 10.4 kohm, 197
       kohm per side against 100·R_L = 159 kohm), and the pytest of ``attenuator()`` that refuses
       100·R_L·(1 - 1e-6) and accepts 100·R_L. Not built yet: the cascade_gain_error row
   * - S5
     - A 2.56 us record holds 51.2 cycles of the 20 MHz output, so the tone lies 0.2 bins off a
       bin centre. By the kernel of the rectangular window, sin(πδ)/(πδ), it leaks
       20·log(0.2/0.8) = -12.0 dBc into the next bin and 20·log(0.2/99.8) = -54 dBc 100 bins away
       (hand calculation, counting the positive-frequency term only), so a clean cell misses the
       -60 dBc spur row. A 12.8 us record holds 256 whole cycles and puts the tone on a bin.
     - major
     - Not built yet: the spur bench, which is to use the 12.8 us record after settling

Found while the design equations were built
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 44 14 36

   * - Row
     - Failing case
     - Severity
     - Covered by
   * - D1
     - The plan applied the A/(1 + A) of equation (3) of the VGA paper on top of the (1 + 1/A) on
       R_c of its equation (7). Multiplied out, equation (3) is equation (7), so the loss was
       counted twice, about -0.57 dB at A = 30 (a hand calculation, 20·log(31/30) twice) where the paper
       gives -0.28 dB.
     - major
     - ``tests/test_design.py``, the hand-computed case at A = 30, which also checks that
       equation (3) written out equals equation (7)
   * - D2
     - The plan's headroom figures did not follow from its own inputs. With the starting device
       voltages of ``design.py``, ``python -m wangaincell.design`` gives a window of S of 0.25 V
       at tt and 0.03 V at slow_cold, against the 0.4 V that code 0 needs for its swing alone.
     - blocker
     - The attenuator of code 0 in the schematic, and the window of S at every corner from the
       op bench (``benches/op.txt``), which ``python -m wangaincell.design`` prints. With the
       measured device voltages the window at slow_cold is 0.317 V (0.610 V to 0.927 V), so
       code 0 cannot run without the attenuator. The printed tables are checked against hand
       calculations in ``tests/test_design.py``. Not built yet: the hd3 row

The coefficient 1/A on R_c assumes g_m1 = g_m3, as equation (3) of the VGA paper does. The op
bench measures A as the gain from M3's gate-source voltage to D3, 6.0 at slow_cold to 7.7 at
fast_hot, far below the A = 60 of the design point. The measured gain errors are smaller than
equation (7) gives with that A, so the equation is used only to place the taps and the ac bench
judges the gain.

The string is drawn in units of 199 ohm (rppd, 1 um by 0.5 um), and R_L is eight of them. The
segments from the centre are 2, 2, 4 and 9 units. The ninth unit of code 1 offsets the output
conductance of MIB1 and MIT (12 to 32 uS across the corners in the op run), which would
otherwise lift the code-1 gain by about 0.5 dB. The output mirror M8 to M7 is 2.05 to 1 rather
than 2, which lifts every code by 0.22 dB against the loop-gain loss at code 4.

Review of the revision
----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 44 14 36

   * - Row
     - Failing case
     - Severity
     - Covered by
   * - T1
     - With I_out·R_L = 0.25 V, S rests at 0.91 V at slow_cold under a window top of 0.98 V, and
       the code-1 swing takes MIB1 out of saturation
     - major
     - The op bench prints the window and the common mode at each corner into ``benches/op.txt``
       (``make op``), and ``python -m wangaincell.design`` prints the room on each side of S
       at code 1 from it. I_out·R_L is 0.164 V at slow_cold, where S sits at 0.728 V in a
       window of 0.610 V to 0.927 V. The room below S is small at the hot corners (-11 mV at
       slow_hot for the full code-1 swing), which the hd3 row will judge. ``design.py`` prints
       the room but does not yet choose I_out·R_L itself
   * - T2
     - At code 4 the common-mode loop is about four times faster than the differential one, for
       +2 to -26 degrees of common-mode margin
     - major
     - The centre capacitor, four cap_cmim of 34 um by 34 um (about 7 pF), and the
       cm_overshoot row, met on the schematic. Without it the code-4 common-mode overshoot was
       25 to 30 % at every corner, with it 14 to 17 % (``signoff sim signoff/gaincell6.toml step --schematic`` and the same deck
       on the schematic before the capacitor was added)
   * - T3
     - Code 0 selected no tap, so the loop was open, and equal driver edges break before they make
     - blocker
     - The t1 driver ``gc6_selnor`` (SEL0 or SEL1) and drivers with a strong pull-down and a weak
       pull-up, and every row at code 0 on the schematic. Not built yet: the settling row for the
       changes 0 to 1 and 1 to 4
   * - T4
     - The gain equation had no bypass term, so the missing_bypass fault may pass the gain row
     - major
     - The term R_byp/(g_m1·r_3) in ``gain()`` of ``design.py`` with a hand-computed test.
       Not built yet: the run with BYP4 removed from one half, and the missing_bypass fault
   * - T5
     - The new rows were not in the reviewer's copy of the lock
     - checked, not taken
     - The lock now holds cascade_gain_error, cm_overshoot and dm_overshoot, and
       ``signoff/pending`` lists all three as not met
