Design review
=============

This table carries the findings of the design review of the plan (R1 to R10) into the project.
Each row gives the case that fails, its severity, the fix that the plan adopted, and the test or
run that covers it here. "Not built yet" means that the bench or part that must show it does not
exist yet; the part's row stays in ``signoff/pending`` until it does.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 36

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - DC current through an on bypass switch puts its resistance into the gain (+1.5 dB at
       codes 1 to 4, -41 dBc HD3 at code 1)
     - blocker
     - MIB1 feeds only M3, MIT feeds M1's DC current at MD, so no DC crosses a switch or segment
     - Not built yet: the ac and hd3 benches, and the schematic run with the bypass switches at
       half width (code-4 gain must move by less than 0.05 dB)
   * - R2
     - Input and output common modes disagree, so the cell cannot take its own output
     - blocker
     - V_CM is the centre of the window of S less V_SG3, written once in ``benches/common.inc``
     - ``tests/test_design.py`` (window and V_CM at every locked corner, common V_CM); the ac
       bench printing the output common mode is not built yet
   * - R3
     - Node S has no room for the code-0 and code-1 swing at the slow corners
     - blocker, open risk
     - Window computed at every corner before drawing; low saturation voltages, M1 in moderate
       inversion, M3 on its own source; a switched attenuator as the next attempt
     - ``tests/test_design.py`` (a window just short of the code-0 swing is short, one just wide
       enough is met); ``python -m wangaincell.design`` prints the window table; the hd3 row is not
       built yet
   * - R4
     - NMOS compensation switches on string nodes have no overdrive
     - major
     - Each bank unit has one plate on its node and the other on an NMOS switch to VSS
     - Not built yet: the mimbank primitive, the ac bench per code, the run with the bank removed
   * - R5
     - The gm-boosting loop can ring at code 0 and no row sees it
     - major
     - CD3 sized for code 0, the loop in the bandwidth budget, the peaking row
     - Not built yet: the peaking row of the ac bench
   * - R6
     - PSRR closes near 32 dB
     - major
     - CBP of about 3 pF from the PMOS bias line to VDD
     - Not built yet: the psrr row and the long_load fault
   * - R7
     - The simplified gain equation drops the R_c/A term
     - major
     - ``design.py`` uses the full equation
     - ``tests/test_design.py``: the hand-computed case at A = 30 (11.549 dB against 11.827 dB
       without the term, -0.278 dB) and the errors of Table 1 of the VGA paper within 0.01 dB;
       the A printed by an operating-point run at slow_hot is not built yet
   * - R8
     - CI may not end within 60 minutes on two cores
     - blocker for the flow
     - A core-minute budget per bench in ``doc/benches.rst``; transient records cut to their
       coherent minimum; spur at tt only
     - Not built yet: no bench exists; the present CI time is given in the closing note of each
       landing
   * - R9
     - Work units too large
     - major
     - Order of work split into units of about three hours
     - The issues themselves
   * - R10
     - The output resistance of the sources at S and MD shunts R_c at code 0
     - major
     - Sources with output resistance above about 100 R_c,max, saturated over the code-0 swing;
       R_L chosen with all error terms together
     - Not built yet: the gain_error and hd3 rows at code 0, and the run with MIB1 and MIT at twice
       their length (code-0 gain must move by less than 0.1 dB)

Found while writing the design equations
----------------------------------------

The gain equation of the plan applies A/(1 + A) of equation (3) of the VGA paper ("Design of a 2.5V
300MHz 80dB CMOS VGA Using a New Variable Degeneration Resistor") on top of the (1 + 1/A) on R_c of
its equation (7). Multiplied out, equation (3) is equation (7), so the plan counts the same loss
twice and would predict about -0.57 dB at A = 30 (a hand calculation, 20·log(31/30) twice) where
R7 and the paper give -0.28 dB.
``design.py`` uses equation (7) times k_copy, and ``tests/test_design.py`` holds the hand-computed
case. The coefficient 1/A on R_c also assumes g_m1 = g_m3, as equation (3) of the paper does; with
M1 wide and in moderate inversion the real term is smaller, which the ac bench will show.

With the starting device voltages of ``design.py`` (0.15 V for each saturated device, 0.3 V for
the cascoded MIB1, V_GS1 from 0.42 V to 0.6 V), ``python -m wangaincell.design`` gives a window of S
of 0.25 V at tt and 0.03 V at slow_cold, so code 0 is short at every corner but the fast ones and
only code 4 fits at slow_cold. This is R3 in numbers. These voltages are estimates, and the ac bench
must replace them with operating points.

A string unit of R_L/4 leaves -0.52 dB at code 4 once A = 30 is counted (``design_string`` of
``design.py`` with a 500 ohm unit at g_m1 = 2 mS), close to the gain_error
limit. The string is therefore drawn in units of 238 ohm (rppd, 1 um by 0.65 um), two to the code-4
tap. At the design point of ``design.py`` (g_m1 = 2 mS, A = 30) the rounded string lies within
0.11 dB of every nominal gain, as ``python -m wangaincell.design`` prints.

Cases of the second review
--------------------------

The second review worked from the plan and the specification, and nothing was simulated. The cases
below held for the plan as it stands. None of the parts they concern exists yet, so each one is a
rule that the part must meet when it is built, and the part's row in ``signoff/pending`` names it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 30 24

   * - Case
     - What fails
     - Rule for the part
     - State
   * - 1
     - M1a cannot sit at M1's drain voltage. M1's drain follows the selected tap (0.65 V or more,
       swinging at code 0) while M1a's drain is held below about 0.46 V under the diode M7, so
       M1's output conductance shunts R_c and moves the code-0 gain by 0.7 to 1.3 dB.
     - Cascode M1 as well as M1a, from one gate bias, so both drains sit low and neither follows
       the signal; the gain_error row at code 0 and every corner shows it.
     - Not built yet (gaincell6 schematic)
   * - 2
     - In common mode the string carries no current, so the loop gain of the gm-boosting loop is
       about 2.5 times the differential one at code 4 and its pole at S lower. The common-mode
       margin can fall near 45 degrees, and a balanced ringing cancels in every differential row.
     - Size the compensation for both differential and common-mode phase margin at every code and
       corner, with switch resistances, print both, and run a common-mode input step.
     - Not built yet (gaincell6 schematic and ac bench)
   * - 3
     - The output common mode I_out·R_L follows the rppd corner and the mirror errors (0.30 V
       becomes about 0.33 V at slow_cold), while every deck drives a fixed V_CM, so a cell whose
       output common mode is off would still pass.
     - Drive each deck at the cell's own output common mode at that corner, from an
       operating-point run, and print it.
     - Not built yet (benches)
   * - 4
     - An attenuator of 10 R_L per side loads a preceding cell's R_L output by
       20·log(10/11) = -0.83 dB, and by 20·log(5/6) = -1.58 dB if 10 R_L is read as differential.
       Both exceed the gain_error limit, and the step from code 1 to code 2 is wrong by as much.
     - An input attenuator, if built, keeps at least 100 R_L per side (0.09 dB) with a compensated
       divider, and a cell's gain is measured loaded by a second cell at codes 0 and 1.
     - Not built yet (attenuator, second attempt of the hd3 row)
   * - 5
     - A 2.56 us record holds 51.2 cycles of 20 MHz. A plain transform of a pure tone then puts
       -12 dBc in the next bin and -52 dBc 100 bins away, so a clean cell misses the -60 dBc spur
       row (``tests/test_review_cases.py``, 10 GS/s, rectangular window).
     - Use a 12.8 us record after settling (256 output cycles, five counter periods) and budget
       its run time.
     - Not built yet (spur bench)
