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
       (``signoff sim signoff/gaincell6.toml ac --schematic``), and the hd3 row, met on the
       schematic at -46.59 dBc at worst (fast_hot code 0, hd3 bench). ``make review-R1`` runs a
       copy with BY2 to BY4 at half width: the code-4 gain moves by 0.019 dB at most (slow_cold),
       under the 0.05 dB of the finding at every corner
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
       every code on the schematic. ``make review-R4`` runs a copy without the bank and CT3 at
       codes 0 to 3, the codes that switch units in, and every corner: the bandwidth rises by 28 %
       (fast_cold code 3) to 286 % (slow_hot code 0), and the peaking reaches 0.14 dB (fast_hot
       code 3) to 16.9 dB (fast_cold code 1), so every such code needs its units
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
     - CBP is two cap_cmim of 63 um by 63 um, about 12 pF. The psrr row reads 35.94 dB at worst
       (slow_cold, 30 mismatch samples at every corner, ``signoff sim signoff/gaincell6.toml psrr
       --schematic``) and 35.72 dB over 300 samples, against 33.13 dB with the 0.6 pF CBP of
       before and 35.04 dB with 3 pF (``doc/attempts/psrr.rst``). Not built yet: the long_load
       fault
   * - R7
     - The simplified gain equation drops the R_c/A term (-0.28 dB at A = 30)
     - major
     - ``wangaincell.design`` uses the full equation
     - ``tests/test_design.py``: the hand-computed case at A = 30 (11.549 dB against 11.827 dB
       without the term) and the errors of Table 1 of the VGA paper within 0.01 dB. The op bench
       prints A at every corner (6.0 to 7.7, far below the design point, see below)
   * - R8
     - CI may not end within 60 minutes on two cores
     - blocker for the flow
     - A core-minute budget per bench in ``doc/benches.rst``, transient records cut to their
       coherent minimum, the spur row at tt only
     - ``doc/benches.rst`` gives the time of one run of each bench at each corner and the
       core-seconds of every locked row on the schematic, about 11.4 minutes of two cores, of
       which the step bench takes two thirds; the hd3 record is 250 ns. Not built yet: the
       extracted runs and the spur bench. The CI time of each landing is given in its closing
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
     - The gain_error row at code 0, met on the schematic, and the hd3 row, met on the
       schematic. ``make review-R10`` runs a copy with MIB1, MIT and the PMOS bias units at twice
       their length: the code-0 gain moves by -0.129 dB (fast_hot) to -0.363 dB (slow_cold),
       past the 0.1 dB of the finding at every corner. Listed as a miss: the 1 um sources still
       shunt R_c, and the ninth string unit offsets their conductance, so longer sources
       over-correct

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
       codes 0 and 1, met on the schematic (``signoff sim signoff/gaincell6.toml ac
       --schematic``). ``make review-S1`` runs a copy with M1C shorted at codes 0 and 1: the gain
       error falls by 0.105 dB (fast_hot) to 0.474 dB (slow_cold, +0.557 to +0.082 dB) at code 0
       and by 0.078 dB (fast_hot) to 0.447 dB (slow_cold, +0.375 to -0.072 dB) at code 1, and
       stays within the row. Listed as a miss: the move is under 0.1 dB at fast_cold and fast_hot
       code 1, and the run does not show the 0.7 to 1.3 dB of the review, which was worked on the
       old code 0 without the attenuator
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
       voltages of ``wangaincell.design``, ``python -m wangaincell.design`` gives a window of S of 0.25 V
       at tt and 0.03 V at slow_cold, against the 0.4 V that code 0 needs for its swing alone.
     - blocker
     - The attenuator of code 0 in the schematic, and the window of S at every corner from the
       op bench (``benches/op.txt``), which ``python -m wangaincell.design`` prints. With the
       measured device voltages the window at slow_cold is 0.317 V (0.610 V to 0.927 V), so
       code 0 cannot run without the attenuator. The printed tables are checked against hand
       calculations in ``tests/test_design.py``. Not built yet: the hd3 row

The coefficient 1/A on R_c assumes g_m1 = g_m3, as equation (3) of the VGA paper does. The A of
equation (7) is g_m3·r_3, the gain from M3's gate-source voltage to D3 with D3 loaded only by
r_3, that is with the gates of M1 and M1a open for signals. The loop bench measures it so
(``a_follower``, ``make loop``): 30.5 at fast_hot to 35.9 at fast_cold. The op bench's old
figure, 6.0 to 7.7, was the same ratio with the loop closed, which the string and M1 load, so it
is not A; the op bench now prints it as ``vd3_per_vgs3`` and gives a second A by hand from g_m3
and the conductances at D3 (``a_hand``, 29.8 at fast_hot to 35.5 at fast_cold). The return ratio
of the loop broken at the gates of M1 and M1a is T = A·g_m1·R/(1 + g_m3·R), with R the
resistance that S sees, so it is smaller than A at code 4 (``a_dm``, 13.0 to 22.5) and larger in
common mode (``a_cm``, 148 to 302), and the gain is (R_L/R_c)·T/(1 + T) times the copy ratio. The
loop bench measures T by injecting a voltage and a current at the break and combining the two,
because the gates of M1 and M1a are a large part of the capacitance at D3. At code 4, which takes
no bank unit since the bank was resized, the phase margin is 53 to 69 degrees differential and
51 to 54 degrees common mode (``benches/loop.txt``), against 63 to 76 and 52 to 56 degrees with
the fixed unit CD3 of before.

The string is drawn in units of 199 ohm (rppd, 1 um by 0.5 um), and R_L is eight of them. The
segments from the centre are 2, 2, 4 and 9 units. The ninth unit of code 1 offsets the output
conductance of MIB1 and MIT (12 to 32 uS across the corners in the op run), which would
otherwise lift the code-1 gain by about 0.5 dB. The output mirror M8 to M7 is 2.05 to 1 rather
than 2, which lifts every code by 0.22 dB against the loop-gain loss at code 4. Since the
repair of the operating points it is 2.04 to 1 (M7 of 3.93 um fingers), which centres the gain
error of all codes and corners on the schematic.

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
       slow_hot for the full code-1 swing), which the hd3 row will judge. ``wangaincell.design`` prints
       the room but does not yet choose I_out·R_L itself
   * - T2
     - At code 4 the common-mode loop is about four times faster than the differential one, for
       +2 to -26 degrees of common-mode margin
     - major
     - The centre capacitor, four cap_cmim of 34 um by 34 um (about 7 pF), and the
       cm_overshoot row, met on the schematic. Without it the code-4 common-mode overshoot was
       25 to 30 % at every corner, with it 14 to 17 % (``signoff sim signoff/gaincell6.toml step --schematic`` and the same deck
       on the schematic before the capacitor was added). On the resized schematic, whose code 4
       takes no bank unit, ``make review-T2`` runs every code (step deck on its 50 ps step) and reads
       17.7 to 21.2 % at code 4 without the capacitor against 14.1 to 17.7 % with it, past the row
       at tt (20.1 %) and fast_cold (21.2 %). At codes 0 to 3 it reads at most 13.2 % without the
       capacitor (fast_cold code 3) against 7.5 % with it (fast_hot code 3). Before CBP grew to 12 pF the
       code-4 run stayed within the row (at most 18.1 %)
   * - T3
     - Code 0 selected no tap, so the loop was open, and equal driver edges break before they make
     - blocker
     - The t1 driver ``gc6_selt1``, on unless SEL2, SEL3 or SEL4 is high, so an empty code closes
       the loop too, and drivers with a strong pull-down and a weak pull-up, and every row at
       code 0 on the schematic. ``tests/test_schematic.py`` holds the output common mode with
       no line high to that of code 1 within 2 mV at every corner. Not built yet: the settling row for the
       changes 0 to 1 and 1 to 4
   * - T4
     - The gain equation had no bypass term, so the missing_bypass fault may pass the gain row
     - major
     - The term R_byp/(g_m1·r_3) in ``gain()`` of ``wangaincell.design`` with a hand-computed test.
       ``make review-T4`` runs a copy with BYP4 removed from one half: the code-4 gain error stays
       within its row (-0.389 dB at slow_hot), and the bandwidth falls to 225.6 MHz at tt,
       170.3 MHz at slow_hot and 101.4 MHz at fast_hot, so the missing_bypass fault must name
       spec:bandwidth at code 4, not gain_error. Peaking stays at most 0.032 dB (fast_hot) and the
       supply current moves by 0.0001 mA at most. The run loads each output with 0.2 pF, so it
       does not judge peaking_light_load. Not built yet: the fault, which needs the layout
   * - T5
     - The new rows were not in the reviewer's copy of the lock
     - checked, not taken
     - The lock now holds cascade_gain_error, cm_overshoot and dm_overshoot, and
       ``signoff/pending`` lists all three as not met

Audit of the first schematic
----------------------------

The first full schematic was run by one auditor with decks of its own at every corner. The
figures of the failing cases are the auditor's. The figures under "Covered by" come from the op,
ac, step and loop benches on the schematic (``signoff sim signoff/gaincell6.toml BENCH
--schematic``, the op bench at every code), unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 44

   * - Row
     - Failing case
     - Severity
     - Covered by
   * - A1
     - The select switches had their n-wells on VDD, so SW1 saturated at the negative peak of S
       at code 1: HD3 of -21.4 dBc at slow_cold, -30.5 at fast_cold and -37.4 at tt
     - blocker
     - Every select switch in an n-well on its tap and every bypass switch in an n-well on S.
       The op bench prints the margins of half P at both peaks of the hd3 swing: at the negative
       peak of codes 0 and 1, M1C keeps at least 71 mV (fast_hot) and 218 mV at slow_cold, with
       SW1 of 10 um by 0.13 um. HD3 at code 1 read -50.7 dBc at slow_cold, -48.3 dBc at
       fast_hot and -54.6 dBc at tt, and at most -45.9 dBc over every code and corner, in a
       transient run with a coherent 200 ns record made for this repair and not committed. Not
       built yet: the hd3 bench and its row. Note that M3 is within 35 mV of saturation, or
       slightly past it (-26 mV at slow_hot), at the negative peak of codes 0 and 1, because S
       rests low in its window
   * - A2
     - D3 had no room for the cascoded sink at fast_hot, the bias cascode MNRC was 18 to 129 mV
       out of saturation, and MIB2 sank 6 to 9 uA more than MIB1 supplied
     - major
     - The op bench prints V_DS - V_dsat of every device of half P and of the bias, and the DC
       current of each switch. At rest every device keeps at least 50 mV at every corner and
       code but MIB2C at fast_hot (-34 mV) and its replica MNRC in the bias (36 mV, B5). There the
       criterion of the repair is A at fast_hot within 20 % of A at tt: 30.5 against 34.9, 13 %
       lower. MIB2 keeps 56 mV at fast_hot. The largest DC current through an on switch is
       0.95 uA (slow_cold), against 1 uA
   * - A3
     - The op bench's loop gain was not A, and the gain model rested on errors that cancel at tt
     - major
     - The loop bench measures A with the gates of M1 and M1a open for signals, and the op bench
       gives a second figure by hand (see above): 34.9 against 34.1 at tt, 30.5 against 28.8 at
       fast_hot. ``wangaincell.design`` takes A, g_m1, the copy ratio for signals with M8's output
       conductance, the source conductance and the switch resistances from the printouts, with no
       fitted constant. At tt the equation stands +0.012, +0.093, +0.062, +0.032 and +0.124 dB
       from the ac bench at codes 0 to 4 (``python -m wangaincell.design``), and
       ``tests/test_design.py`` holds code 1 to 0.1 dB. The string that the equation designs
       from the tt values is the drawn one, 2, 2, 4 and 9 units
   * - A4
     - The attenuator was not compensated, so the code-0 gain fell 0.38 to 0.59 dB from
       100 kHz to 30 MHz
     - major
     - R_A and R_B of ten rppd units each, C_A of 15.7 um by 15.7 um against C_B of 14 um by
       14 um, which counts the gate of M3. The ac bench prints the flatness from the input pins
       to the gates of M3 from 100 kHz to 100 MHz: 0.025 dB at fast_cold to 0.165 dB at
       slow_cold, so the 0.1 dB aim is missed at slow_hot (0.136), slow_cold (0.165) and
       fast_hot (0.151). The gate's share of C_B is not constant: the follower bootstraps it
       less as its loop gain falls, so the ratio rises between 10 and 30 MHz at the cold
       corners and falls towards 100 MHz at fast_hot. Three attempts are recorded in
       ``doc/attempts/attenuator.rst``
   * - A5
     - The 0.2 pF load hid a transconductance peak: 1.78 dB of peaking at fast_cold code 1
       with 0.1 pF per output
     - major
     - The locked row peaking_light_load, run by the ac bench at 0.1 pF. The peak is the zero
       that the capacitance at S and MD makes with R_c at codes 0 to 2. Two-finger units for the
       large devices at S, MD and D3, narrower select switches SW2 to SW4, and bank switches
       whose resistance damps the loop near its crossover bring it to 0.735 dB at fast_cold
       code 1 on the schematic. The budget copy, with 20 fF more at S, MD and the taps, reads
       2.03 dB at fast_cold code 2 (``make budget``), so the row stays open with that figure.
       ``doc/attempts/schematic.rst`` holds the attempts

Review of the layout plan
-------------------------

The findings are those of "Design review of the plan" (section Review of the layout plan). The
figures under "Covered by" come from ``signoff sim signoff/gaincell6.toml BENCH --schematic`` and
from ``make budget`` on the same schematic, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 44

   * - Row
     - Failing case
     - Severity
     - Covered by
   * - L1
     - The wiring budget spent the bandwidth reserve once per net, while an on switch joins the
       wiring of several nets (243 to 247 MHz at slow_hot code 4 by the reviewers' split of the
       figures)
     - major
     - ``python -m wangaincell.budget`` writes a copy of the schematic with 20 fF on D3, S, MD,
       T2, T3, T4 and OUT of each half, 5 fF on the gate of M3 and 3 ohm at the string centre,
       and ``make budget`` runs the ac and step benches on it through ``signoff/budget.toml``;
       ``tests/test_budget.py`` reads the copy back. The copy meets gain_error, peaking,
       supply_current and both overshoot rows, and misses bandwidth (247.8 MHz at slow_hot
       code 3) and peaking_light_load (2.03 dB at fast_cold code 2). The capacitance that the
       budget adds at MD and S lifts the gain at codes 0 to 2, so it raises the bandwidth there
       and the peak with it (``doc/attempts/schematic.rst``, attempt 9)
   * - L2
     - The metal and vias of the code-4 string path add to R_c, 0.02 to 0.03 dB per ohm per half
     - major
     - The budget copy carries 3 ohm per half at the centre: the code-4 gain error moves from
       -0.404 dB on the schematic to -0.461 dB at slow_hot. Not built yet: the string block of
       the layout, its extracted values in the design package, and the extracted gain_error row
   * - L3
     - Scaling the resistors down slows the code-4 loop
     - major
     - Taken: the resistors keep their values and the closure worked on A, g_m3 and the
       capacitance at D3 in the plan's order. A is measured twice, as a_follower by the loop
       bench (31.1 to 36.2) and as a_hand from g_m3 and the conductances at D3 by the op bench
       (29.8 to 35.5).
       Code 4 now takes no bank capacitance, and its loop crosses over at 201 MHz at slow_hot
       against 140 MHz before (``make loop``)
   * - L4
     - Longer top sources put 70 to 250 fF on S and MD, about 1.7 dB of peaking at fast_cold
       code 1
     - major
     - Taken: MIB1 and MIT stay 1 um long with the ninth string unit, and are two-finger units,
       which share one drain. The attempts show the size of the effect: 20 fF more at MD alone
       raises the light-load peaking at code 1 from 0.735 dB to 1.48 dB
   * - L5
     - The layout ringed the followers but not the pair devices M1 and M1a
     - moderate
     - Not built yet: the rings come with the gaincell6 layout, and the ring and pin checker with
       ring_gap are built with the assembly (``wangaincell:check:rings`` and
       ``wangaincell:fault:ring_gap`` in ``signoff/pending``)

Review of the MIB2 bias line
----------------------------

The repair of A2 changed the bias: MIB2's reference became a replica of one unit of the stack at
node S, with MNR diode-connected through the follower MF. One reviewer had only the requirements of
the repair and the changed plan with the netlist of the bias and the top of one half, closed each
half with a switch and a string of their own, and ran ngspice at every corner. Their harness
reproduced the designer's switch currents within 0.2 uA.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 44

   * - Row
     - Failing case
     - Severity
     - Taken, and covered by
   * - B1
     - With the MIB2 gates of both halves on VBN (about 5.9 pF behind MF), the loop that MF closes
       had 20 to 28 degrees of phase margin and peaked 6 to 9 dB at 12 to 23 MHz, on the signal
     - major
     - Taken. CN1 grew from 20 um to 60 um square. The loop bench now breaks this loop at MF's
       gate (``a_bias``, ``pm_bias_deg``): 59.9 degrees at fast_cold to 69.9 at slow_hot
       (``make loop``), against 18.8 to 26.9 degrees with the 20 um CN1 in the same bench
   * - B2
     - One MIB1 unit and one MIB2 unit set the current of ten, so their mismatch alone gave the
       switch current a sigma of 1.5 uA at tt over 100 samples, 53 % of them past 1 uA
     - major
     - Not taken in this repair. A replica of ten units would need a CN1 about ten times larger
       for the same phase margin. The current crosses an on switch of 440 to 750 ohm, so 1.5 uA
       moves MD by about 1 mV. The hd3, offset and psrr rows, run over mismatch samples, will
       judge it once their benches exist
   * - B3
     - VBN follows VDD at about -19 dB at 50 MHz, which costs 4 to 11 dB of PSRR in the
       reviewer's harness (27 dB at fast_cold against 38 dB with VBN held quiet)
     - major, provisional
     - Not taken. The psrr row is met at 35.94 dB at worst with 12 pF of CBP, and in a run of the
       worst sample with VBN, VBNC and VBC held quiet as well as VBP the figure did not rise
       (37.76 dB against 38.06 dB with VBP alone held), so VBN is not what sets it on this
       schematic
   * - B4
     - N1 sits near S only at slow_cold (S - N1 of 0 to 0.22 V elsewhere), so the switch current
       rests on how the follower's V_GS tracks node S, and the input common mode may move only
       from 0.185 to 0.220 V before some corner passes 1 uA
     - moderate
     - Taken as a known weakness. The op bench prints the switch currents at every corner and
       code, at most 0.95 uA (slow_cold). A cascaded cell hands on its own output common mode,
       0.18 to 0.20 V on the schematic
   * - B5
     - MNRC keeps only 36 mV of saturation at fast_hot
     - moderate
     - Listed. MNRC is the replica of MIB2C, which is out of saturation at fast_hot (-34 mV)
       under the same squeeze at D3, and the repair judges that stack by A at fast_hot
   * - B6
     - The PMOS line carries 10.2 to 11.5 uA instead of 10 uA, because MB1's drain sits higher
       than MB0's
     - minor
     - Not taken. It scales every current by up to 15 % (fast_cold), which the op bench measures
       and ``wangaincell.design`` takes as it is

Checked and found sound by the reviewer: A at fast_hot 13.6 % under A at tt; every other device at
least 52 mV in saturation at rest; the switch current independent of the code within 0.001 uA;
start-up from VDD ramps of 10 ns and 1 us at every corner; 0.78 to 0.94 mA of supply current.

Review of the compensation bank
-------------------------------

The closure of the schematic changed the compensation: no fixed unit at D3, code 4 without any
bank unit, resistive bank switches and two-finger units. One reviewer had the requirements and the
changed plan with the schematic, and ran the ac, step and loop benches and decks of their own at
the worst corners (the schematic of attempt 7 of ``doc/attempts/schematic.rst``). Figures under
"Taken" come from ``signoff sim signoff/gaincell6.toml ac step --schematic`` and ``make budget``
on the schematic that followed.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 44

   * - Row
     - Failing case
     - Severity
     - Taken, and covered by
   * - C1
     - One 7 um unit is too coarse a step for code 3: two units give 230 MHz at slow_hot, one
       unit 1.07 dB of light-load peaking at fast_cold
     - blocker
     - Taken: code 3 takes CB3 and CT3, a 4 um unit outside the array, and CB4 moved to the CB1
       line. Bandwidth 300 MHz at slow_hot code 3 and 252.0 MHz at worst (slow_hot code 0).
       Not built yet: the layout of CT3
   * - C2
     - The resistive switches droop the band: at slow_hot code 0 the gain is 1 dB down at 94 MHz,
       against 118 MHz before and 178 MHz with ideal switches, because the zero of unit and
       switch falls near the crossover at slow_hot (6.75 kohm there against 3.26 kohm at
       fast_cold); the differential step at slow_hot code 1 settles to 0.2 % in 6.7 ns against
       3.9 ns
     - major
     - Taken as a known weakness, written in the README. No row of the specification measures
       flatness; the settling row, a stretch row not built yet, will judge the step
   * - C3
     - Code 4 without a bank unit has little margin for wiring: 0.915 dB of light-load peaking on
       the budget copy at fast_cold, 1.04 dB with 25 fF per net
     - major
     - Open. The budget copy reads 0.912 dB there; a small unit at every code trades it for
       bandwidth at slow_hot code 0 (attempt 12). The extracted layout will show the wiring
       that D3, S and MD carry
   * - C4
     - The README and the schematic called code 4 the slowest loop, while the loop bench shows it
       with the highest crossover; ``benches/loop.sp`` still named CD3, and this page gave the
       phase margins of before
     - minor
     - Taken: the texts now say that code 4's bandwidth falls fastest with capacitance at D3,
       and the phase margins are those of ``benches/loop.txt``
   * - C5
     - The gain error keeps 0.043 dB of margin (+0.557 dB at slow_cold code 0)
     - minor
     - Listed. The output conductance of MIB1 and MIT sets it (R10); the extracted string will
       move it
   * - C6
     - The code change from 3 to 4 peaks at 125.5 mV on a 100.8 mV final value, against 120.5 mV
       before; it settles to 1 % in 5.5 to 9.1 ns
     - minor
     - Listed for the settling row, not built yet
   * - C7
     - Code 0 at slow_hot keeps 2 MHz of bandwidth: 10 fF more at D3 alone gives 246.9 MHz
     - minor
     - Listed. The budget copy, with 20 fF at D3 and the other nets, reads 357.5 MHz there,
       because the wiring at S and MD lifts the gain at that code

Checked and found sound by the reviewer: CB4's switch follows the SEL edge within 80 to 130 ps in
both halves of the NOR that drove it then, and the charge of the floating plates is negligible;
5 % of switch-resistance mismatch between the halves moves the 10 MHz gain by under 0.002 dB; the
step rows are met with 0.2 pF and with 0.1 pF; the kit model applies ``ng=2``.

The figures of the review runs (``make review``) on this page are those of the schematic with the
12 pF CBP and CT3 at code 3.

Found at the review of the closed schematic
-------------------------------------------

The findings of this section and the two after it are those of "Design review of the plan"
(sections Found at the review of the closed schematic, Review of the well and bias plan, and Audit
of the closed schematic), and the figures of each failing case are the finding's own. A fix marked
"in the plan" is written into "wangaincell architecture" and is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 32

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L6
     - The n-well to substrate junction is in neither the transistor models nor the kit's
       extraction rules, while every M3 unit, SW1 and the bypass switches have their wells on S
       and SW2 to SW4 on the taps. With 70 fF at S and 8 fF at each tap the schematic reads
       2.86 dB of light-load peaking and 1.69 dB of peaking at fast_cold code 1, and an extracted
       cell with the same wells would still pass
     - blocker
     - In the plan (section The layout): a well script adds the junction of every well to bench
       copies of the schematic and of the extracted netlist, every row must hold on those
       copies, and the open list keeps a row whose reason begins with "tool:" while the
       extraction cannot see the wells. How far the wells on S are merged is left to the remedy
       of node S (W2)
     - ``python -m wangaincell.wells``, which measures the wells of a built GDS or of the kit's
       PCells at the schematic's sizes and adds the kit's isolation-box junction for each well,
       and the well copy of the budget (``make budget WELLS=unit`` or ``WELLS=merged``). On the
       well copy of the schematic at 95a03b4 the light-load peaking reads 5.82 dB (one well a
       unit) and 3.60 dB (merged floor) at fast_cold code 1, and five rows miss ("Node S", the
       attempts). The open list holds ``wangaincell:check:well_capacitance``. Not built yet: the
       well copy of the extracted netlist, which needs the gaincell6 layout
   * - L7
     - Tracks of the two halves run side by side in the first ``ccpair_m3``, whose extracted
       netlist holds about 16 fF from D3N to SP, from D3N to D3P and from SN to SP, and 18 fF
       between the gates. A capacitance between the halves sees twice the signal in the
       differential mode and lies outside the wiring budget
     - major
     - In the plan (section The layout): each pair between the halves (D3 of one half to S or
       D3 of the other, and the gates of M3) is kept under 2 fF, read from each block's
       extracted netlist
     - Not built yet: the block tests of the extracted coupling, in the issues on the layout
       blocks. No test of this project reads a coupling capacitance from an extracted netlist
       today

Review of the well and bias plan
--------------------------------

The reviewer emulated a constant-gm bias by scaling IBIAS over the corners, to 0.69 of today's
current at slow_cold and 1.41 at fast_hot.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 32

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - A constant-gm bias starves the headroom at slow_cold. At 0.69 of today's current the
       output common mode falls from 0.185 to 0.137 V, M1C leaves saturation at the negative
       peak (-0.122 V), SW1 saturates again and HD3 reads -20.5 dBc at code 1. At fast_hot
       MIB2C falls to -61 mV of margin
     - blocker
     - In the plan (section Node S): the constant-gm bias is not among the candidates, and
       every candidate is judged by the op margins at every corner and code as well as by the
       ac, step, hd3 and cascade rows
     - Not built yet: the study of node S, in the issue on node S
   * - W2
     - With the merged-well floor (45 fF per half at S, 5 fF at each tap) the schematic reads
       2.10 dB of light-load peaking at fast_cold code 1, 1.86 dB with the bias lever, and the
       budget copy 2.95 dB. The corners cap the fast-to-slow ratio of the loop near 1.5, so no
       choice of bias removes the peak
     - blocker
     - None yet. Node S needs a remedy of its own, to be chosen among the candidates of
       "wangaincell architecture", section Node S, on a well copy with every row
     - Not built yet: the study of node S, in the issue on node S. The well copy of the budget
       that it runs on is built (L6)
   * - W3
     - The plan's well figures were low, and a plain diode drops the fixed corner term of the
       kit's isolation-box junction subcircuit (14.4 um of edge, about 35 % of a small well).
       Per half, wells of their own on S give 113 fF at S's rest voltage by area and edge alone
       and 177 fF with the kit's subcircuit, and the merged floor 45 fF and 62 fF
     - major
     - In the plan (section The layout): the well script places one instance of the kit's
       junction subcircuit for each well, from its net to VSS. The plan quotes the figures of
       this finding, and no well has been measured by this project yet
     - ``python -m wangaincell.wells`` and its tests, which hold a drawn rectangle to a hand
       calculation of the subcircuit's area, edge and corner terms and to ngspice within 1 %.
       Per half at S's rest voltage at tt (0.688 V), one well a unit gives 158.2 fF and the
       merged floor 62.5 fF (``make budget WELLS=unit`` and ``WELLS=merged``), against the
       finding's 177 and 62 fF. The kit's PCell draws its well without a tie, so both are low
       for a drawn block
   * - W4
     - S, D3 and MD each join three or four blocks, whose routes and the plates over them exist
       only in the assembly. 100 um of D3 route is 7 to 15 fF, and a TopMetal2 strap over one
       half's bank adds up to about 25 fF on D3 at every code
     - major
     - In the plan (section The layout): the budget copy keeps the 20 fF reserve on each net
       for the routes between blocks and adds each drawn block's own extracted wiring to it,
       and TopMetal2 stays off the bank
     - Not built yet: the budget copy from the drawn blocks, which the plan places with the
       blocks on S and the string ("wangaincell architecture", section Order of work).
       ``python -m wangaincell.budget`` adds 20 fF on D3, S, MD, T2, T3, T4 and OUT of each
       half and nothing from a drawn block. The mimbank generator draws no TopMetal2 of its
       own, and no test checks that
   * - W5
     - One step run took 33 s on one core with a fixed 10 ps step over 250 ns, so 25 cases
       were 13.8 core-minutes per netlist, and the extracted netlist, its well copy, the
       schematic and the missing_bypass run about 45 of the 120 core-minutes of two cores
     - moderate
     - Taken: the step bench runs on a fixed 50 ps step, within 0.2 points of the 10 ps step,
       and records 200 ns after the differential step at code 0 and 50 ns at codes 1 to 4. The
       bench times are recorded before the well copy exists
     - The tran line of ``benches/step.sp`` and its comparison in "Bench time budget" (section
       Time step of the step bench), from ``signoff sim signoff/gaincell6.toml step
       --schematic`` as that section gives it. Against the 10 ps step on 250 ns, the 50 ps step
       with the shorter records moves the worst cm_overshoot by +0.003 points and the worst
       dm_overshoot by +0.114, and no point by more than +0.013 (cm) and +0.116 (dm). The 25
       runs take 93 core-seconds against 766 before, and a whole ``.ci/run`` on two cores took
       7.8 minutes with the 50 ps step against 16.0 to 16.2 minutes with the 10 ps step

Audit of the closed schematic
-----------------------------

The auditor drove and loaded the cell as it is used, with decks of its own.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 32

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A6
     - The step bench drives the inputs from ideal sources. With a second gaincell6 at code 2
       ahead of the cell and the 10 mV common-mode step between them, cm_overshoot at code 4
       reads 25.7 % at fast_hot, 24.3 % at fast_cold and 24.2 % at tt, against 20 %, because
       M3's gate-source capacitance couples S back to a gate that is no longer held
     - major
     - Taken: the binding row cascade_cm_overshoot (20 %) is in the locked specification, and
       the remedy of node S is to be judged by it
     - The bench cascade_step, held to a second-order stand-in by its tests. It reads 25.74 % at
       fast_hot code 4 on the schematic (``signoff sim signoff/gaincell6.toml cascade_step
       --schematic``) and misses at code 4 at every corner, so the row stays in
       ``signoff/pending`` for the study of node S
   * - A7
     - At codes 1 to 4 the input of a gaincell6 at fast_cold is 93 to 142 fF per side in
       parallel with -80 to -117 uS at 300 MHz, the negative input conductance of a follower
       loaded at its source. A code-2 cell driving one peaks 1.54 dB (following cell at code 1),
       1.39 dB (code 2) and 1.19 dB (code 3), against 0.73 dB into 0.1 pF
     - major
     - Taken: the binding row cascade_peaking (1 dB), the driving cell's own peaking while it
       drives the cell at each code, is in the locked specification
     - The driver peaking of the cascade bench (``cascade.driver_peaking_db``), held to a
       stand-in of known peak by its tests. It reads 1.542 dB at fast_cold code 1, 1.393 dB at
       code 2 and 1.189 dB at code 3 on the schematic (``signoff sim signoff/gaincell6.toml
       cascade --schematic``), so the row stays in ``signoff/pending`` for the study of node S
   * - A8
     - The light-load peak of the budget copy is a zero at MD, S and T2. 20 fF at MD alone
       takes code 2 from 0.73 to 1.50 dB, at S to 1.14 dB and at T2 to 1.13 dB, while the
       loop's phase margin falls only from 60.0 to 55.8 degrees, and the same zero carries the
       slow_hot code-0 bandwidth. Of the changes tried, only 5 fF of wiring on MD, S and the
       taps met both rows, with the bandwidth exactly at its limit
     - major
     - None yet: the remedy of node S, to be chosen by its study
     - Not built yet: the study of node S, in the issue on node S. With the wells counted the
       well copy reads 5.82 dB (one well a unit) and 3.60 dB (merged floor) at fast_cold code 1
       (``make budget``), and peaking_light_load stays in ``signoff/pending``
   * - A9
     - With ff devices, wcs passives, 1.32 V and 85 °C, MIB2C is out of saturation at every
       code (-54 mV at rest). With ss devices, bcs passives, 1.08 V and 85 °C, M3 is at -53 mV
       at the negative peak of codes 0 and 1, HD3 reads -42.65 dBc at code 0 and the code-4
       gain error -0.593 dB. At fast_hot N1 sits at 0.398 V against 0.617 V at S, so the bias
       follower does not hold N1 near S
     - moderate
     - None yet. The remedy of node S is to be run at these crossings and must keep the stack
       under D3 in saturation
     - Not built yet: the study of node S, in the issue on node S, and later the crossing study
       (``wangaincell:study:crossings`` in ``signoff/pending``)
