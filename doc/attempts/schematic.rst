Closing the schematic
=====================

The rows of the ac and step benches must hold on the schematic and on the wiring-budget copy of it
at every code and corner. Before these attempts the schematic missed two rows, by ``signoff sim
signoff/gaincell6.toml ac step --schematic`` on main at 5942b87, and the budget copy missed four,
by ``make budget`` on the same schematic:

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Row
     - Schematic
     - Budget copy
   * - bandwidth
     - 194.6 MHz, slow_hot code 4 (missed at every code at slow_hot)
     - 191.7 MHz, slow_hot code 4
   * - peaking
     - 0.916 dB, fast_cold code 1
     - 1.80 dB, fast_cold code 1
   * - peaking_light_load
     - 1.667 dB, fast_cold code 1
     - 2.65 dB, fast_cold code 1
   * - dm_overshoot
     - 12.5 %, fast_cold code 1
     - 20.09 %, fast_cold code 1
   * - gain_error
     - +0.536 dB, slow_cold code 0
     - met
   * - cm_overshoot
     - 19.1 %, fast_hot code 4
     - 18.6 %

The bandwidth of code 4, whose R_c is the smallest, falls fastest with capacitance at D3, and
the hot corners run every code's loop at about half the speed of fast_cold, because both
transconductances in the loop fall with temperature at a fixed bias current. At codes 0 to 2 the capacitance at S and MD forms a zero with R_c that lifts
the gain near 250 MHz. At the slow corners that lift carries the bandwidth, and at fast_cold, where
the loop is fast enough to pass it, it is the peak. The bank at D3 sets how fast each code's loop
is, so the same unit count decides both the slow_hot bandwidth and the fast_cold peaking.

Each attempt below was run with ``signoff sim ... ac --schematic`` (and ``step`` where named) on a
copy of the project whose schematic carried the change, and on its budget copy where the last
column gives figures. Bandwidth is at slow_hot unless another corner is named, and light-load
peaking at fast_cold.

.. list-table::
   :header-rows: 1
   :widths: 30 22 24 24

   * - Change
     - Aim
     - Schematic
     - Budget copy
   * - 1. CD3 switched off at code 4 (0.3 um by 0.13 um NMOS on SWB4)
     - code-4 loop free of bank capacitance
     - bandwidth 212.8 MHz at code 3 (code 4 254.0 MHz); light-load peaking 1.568 dB at code 1;
       cm_overshoot 16.5 %, dm_overshoot 11.8 %
     - not run
   * - 2. As 1, with two-finger units (``ng=2``) for MIB1, MIT, M3, MIB2C, M1C, M1aC, the switches
       and the bias PMOS units
     - half the drain capacitance at S, MD and D3
     - bandwidth 182.8 MHz at code 0 (code 4 269 MHz); light-load peaking 0.51 dB at code 1;
       gain error +0.557 dB at slow_cold code 0
     - not run
   * - 3. As 2, with SW2 to SW4 of 5 um, CB1 of 8 units (0.15 um switches), CB2 of 3, CB3 of 1
     - less bank where the peak allows it
     - bandwidth 218.8 MHz at code 3 (codes 0 and 1 at 228 and 237 MHz); light-load peaking
       0.911 dB at code 2; cm_overshoot 16.8 %, dm_overshoot 6.1 %
     - bandwidth 232 MHz at code 3; light-load peaking 2.18 dB at code 2; cm_overshoot 18.4 %,
       dm_overshoot 13.8 %
   * - 4. As 2, with CB2 of 3 units, CB3 off and the CB1 switches 0.15 um by 0.4 um
     - the switch resistance in series with each unit damps the loop where it is fast
     - bandwidth 478 to 596 MHz at codes 0 and 1, light-load peaking 0.04 dB; not taken, because
       with every bank switch at 0.15 um by 0.4 um the gain at slow_hot code 1 sags from -5.93 dB at
       10 MHz to -8.53 dB at 185 MHz and only stays above its -3 dB point; with 0.3 um CB1 acts as
       before (204 MHz at code 1), and with 0.35 um it already sags (317 MHz at code 1)
     - not run
   * - 5. As 2, with SW2 to SW4 of 5 um and a cap_cmim from S of each half to G7 of the other
       half, 6 to 12 um square
     - cancel the capacitive current at S in the copy
     - light-load peaking 2.50 dB (6 um) to 6.66 dB (12 um) at code 1; not taken
     - 3.12 to 6.77 dB
   * - 6. As 5, with the capacitor to G7 of the same half, 4 to 9 um square
     - the same, other sense
     - bandwidth 168 MHz at code 0 (4 um), code 4 262 MHz and falling; not taken
     - 1.51 to 4.00 dB at code 1
   * - 7. CD3 becomes the switched unit CB4, on at codes 0, 1 and 3 through a NOR of SEL2 and
       SEL4; CB1 8 units and CB2 4 units with 0.15 um by 0.2 um switches, CB3 1 unit with a
       0.15 um by 0.26 um switch; M1C and M1aC single fingers, as ``mirror_m1`` draws them
     - per-code units, with just enough series resistance to damp codes 0 to 2 without the sag of 4
     - bandwidth 230.1 MHz at code 3, every other code at least 252.1 MHz; peaking 0.048 dB;
       light-load peaking 0.735 dB at code 1; gain error +0.557 dB (slow_cold code 0) and
       -0.404 dB (slow_hot code 4); cm_overshoot 16.7 % (fast_hot code 4), dm_overshoot 4.3 %
       (fast_cold code 4); 0.945 mA
     - bandwidth 247.8 MHz at code 3; peaking 0.862 dB at code 1; light-load peaking 2.03 dB at
       code 2 (1.39 dB at code 0, 1.91 dB at code 1); gain error +0.530 dB; cm_overshoot 18.4 %,
       dm_overshoot 12.2 %
   * - 8. As 7, with code 3 on CB4 alone (CB3 off, the CB4 switch 0.15 um by 0.2 um)
     - the code-3 bandwidth
     - bandwidth met, at least 252.3 MHz (code 0); light-load peaking 1.073 dB at code 3; not
       taken, because it leaves CB3 without a use and the array with an odd count
     - not run
   * - 9. As 7, with 20 fF added at one net at a time
     - which wiring moves the peak
     - light-load peaking at code 1 from 0.735 dB to 1.48 dB (MD), 1.32 dB (S), 0.86 dB (T2),
       0.77 dB (T3), 0.74 dB (T4), 0.65 dB (D3) and 0.56 dB (OUT); the capacitance at MD and S
       both lifts the slow_hot bandwidth (to 332 and 315 MHz at code 1) and raises the peak
     - not applicable
   * - 10. As 7, with CB1 of 10 units, or CB2 of 6
     - damp the budget copy's peak at codes 0 to 2
     - not run
     - CB1 of 10: light-load peaking 0.92 dB at code 1, but bandwidth 215 MHz at code 0 (from
       358 MHz); CB2 of 6: 0.40 dB at code 2, bandwidth 199 MHz at code 2
   * - 11. Taken: as 7, with CB4 on the CB1 line (codes 0 and 1 only, so ``gc6_nor2`` goes) and
       CT3, a cap_cmim of 4 um by 4 um on a 0.15 um by 0.2 um switch, beside CB3 at code 3; the
       reviewer of the bank proposed the smaller unit; CBP of 6 pF, for the psrr row
     - a step of about a third of a unit at code 3
     - every row met: bandwidth 252.0 MHz at worst (slow_hot code 0), 300 MHz at slow_hot
       code 3; light-load peaking 0.734 dB (fast_cold code 1); peaking 0.047 dB; gain error
       +0.557 dB and -0.404 dB; cm_overshoot 17.7 % (fast_hot code 4), dm_overshoot 4.3 %
       (fast_cold code 4), with the CBP of 12 pF that the psrr row took
     - bandwidth 287.2 MHz at worst (slow_hot code 4); light-load peaking 2.03 dB (code 2),
       1.91 dB (code 1), 1.62 dB (code 3) and 1.39 dB (code 0), missed; peaking 0.862 dB; gain
       error +0.530 dB and -0.461 dB; cm_overshoot 19.4 %, dm_overshoot 12.1 %
   * - 12. As 11, with a fixed unit of 3 um or 4 um at every code
     - light-load peaking of the budget copy at code 4 (0.91 dB), and at codes 0 to 3
     - 3 um: bandwidth 243 MHz at slow_hot code 0, missed; 4 um: 235 MHz
     - 3 um: light-load peaking 1.83 dB at code 1 and 0.70 dB at code 4; 4 um: 1.77 dB and
       0.54 dB

Attempt 11 is the schematic on main. It meets every row of the ac and step benches on the
schematic at every code and corner, with 2 MHz of bandwidth to spare at slow_hot code 0. The
budget copy meets the bandwidth everywhere, at least 287.2 MHz, and misses the light-load peaking
at codes 0 to 3 (at most 2.03 dB), while code 4 keeps 0.09 dB to its limit. Attempts 9 and 10 show
why the two copies pull apart: the 20 fF that the budget adds at MD and S lift the gain at codes 0
to 3, which raises the slow_hot bandwidth by about 100 MHz and the fast_cold peak by about 1.2 dB,
and one bank unit more per code moves the budget copy from one miss to the other. A bank that
meets both copies at every corner was not found, so the light-load peaking of the budget copy is
named in the row of ``peaking_light_load`` in ``signoff/pending``, and the extracted layout will
decide the row. A bias current that rises with temperature would narrow the factor of two
between the loop at fast_cold and at slow_hot, which is what sets this trade, and is the next
lever; it changes the bias architecture and needs one reviewer first.
