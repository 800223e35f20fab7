The stack under D3
==================

Node D3 of each half sits at the gate-source voltage of M1 (V_GS1). Below it the cascoded sink
MIB2C on MIB2 carries M3's current, and above it M3 runs from node S. Node S rests one V_SG3 above
the input common mode, which is the cell's own output common mode. Every device of the signal path
and of the bias must keep at least 50 mV of V_DS - V_dsat at rest at every corner ("Design review
of the plan", A2). At fast_hot the stack falls short of that, and the schematic on this branch is
the schematic of main at e7d706f, unchanged, because no attempt below met the rule without losing
a row.

Margins on the schematic
------------------------

The figures of the five corners are those of ``make op`` (``benches/op.txt``) and, for A, of
``make loop``. The two crossings of A9 come from ``signoff sim signoff/crossings.toml op
--schematic --corner ff_wcs_hot,ss_bcs_hot --at code=0,1,2,3,4``, whose op bench gives no loop
figure, so A there is the op bench's hand figure (``a_hand``). Margins are in mV, the rest margins
are the least over the five codes, and the peaks are those of the code-1 swing of the hd3 row.

.. list-table::
   :header-rows: 1
   :widths: 14 18 9 9 9 11 11 11 8

   * - Corner
     - Least at rest
     - MIB2
     - MIB2C
     - M3
     - M3, negative peak
     - MIB2C, positive peak
     - Switch current (uA)
     - A
   * - tt
     - 67.3 (MIB2)
     - 67.3
     - 76.8
     - 123.3
     - 5.0
     - 53.4
     - 0.21
     - 35.23
   * - slow_hot
     - 57.7 (MIB2)
     - 57.7
     - 65.8
     - 93.6
     - -27.6
     - 37.9
     - 0.39
     - 31.85
   * - slow_cold
     - 86.4 (MIB2)
     - 86.4
     - 189.8
     - 129.4
     - 12.9
     - 168.4
     - 0.995
     - 34.00
   * - fast_cold
     - 80.4 (MIB2)
     - 80.4
     - 95.8
     - 149.4
     - 33.9
     - 76.2
     - 0.10
     - 36.19
   * - fast_hot
     - -23.1 (MIB2C, code 3)
     - 45.4
     - -23.1
     - 103.8
     - -17.1
     - -49.0
     - 0.74
     - 31.11
   * - ff_wcs_hot
     - -54.3 (MIB2C, code 2)
     - 71.6
     - -54.3
     - 132.8
     - 13.8
     - -75.7
     - 0.94
     - 28.80 (hand)
   * - ss_bcs_hot
     - 32.9 (MIB2, code 0)
     - 32.9
     - 95.0
     - 69.0
     - -53.1
     - 63.9
     - 0.10
     - 26.62 (hand)

At fast_hot MNRC keeps 47.7 mV and MNR 51.1 mV as well. At ff_wcs_hot MNRC keeps 1.8 mV, and at
ss_bcs_hot MNR keeps 43.6 mV, M1a 44.9 mV and M1 51.9 mV. A at fast_hot is 11.7 % below A at tt.

Running the crossings
---------------------

``signoff/crossings.toml`` is a study configuration that is never signed off. It includes the
locked limits, adds the corners ``ff_wcs_hot`` (ff devices, wcs rppd and MIM, 1.32 V, 85 °C) and
``ss_bcs_hot`` (ss devices, bcs rppd and MIM, 1.08 V, 85 °C), and holds the op, ac, step, hd3,
cascade and cascade_step benches as ``signoff/gaincell6.toml`` has them. You run a bench at a
crossing with ``signoff sim signoff/crossings.toml BENCH --schematic --corner ff_wcs_hot``.
Without ``--corner`` it runs the five corners of the specification and both crossings. To print
every figure of the runs, pass the study's corners to the printout, for example ``python -m
wangaincell.printout op build/signoff/crossings.sim.op/spec/op --limits signoff/crossings.toml``.

The ac and hd3 benches at the crossings give these rows (``signoff sim signoff/crossings.toml ac
--schematic --corner ff_wcs_hot,ss_bcs_hot`` and the same for hd3):

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Row
     - ff_wcs_hot
     - ss_bcs_hot
   * - gain_error
     - -0.114 to +0.396 dB
     - -0.593 dB at code 4, up to +0.175 dB
   * - bandwidth
     - 263.6 MHz at code 0
     - 278.6 MHz at code 4
   * - peaking
     - 0.009 dB
     - 0.019 dB
   * - peaking_light_load
     - 0.007 dB
     - 0.018 dB
   * - supply_current
     - 0.915 mA
     - 0.811 mA
   * - hd3
     - -51.0 dBc at code 0
     - -42.6 dBc at code 0, -44.9 dBc at code 1

Where the room goes
-------------------

At fast_hot S rests at 0.617 V and D3 at 0.323 V. V_dsat is 0.191 V for M3, 0.153 V for MIB2C
and 0.148 V for MIB2, so the three margins share 0.617 - 0.492 = 0.125 V. The stack alone needs
0.40 V at D3 for 50 mV on each of its two devices. Even with both devices near the weak-inversion
floor of V_dsat (0.134 and 0.141 V at 85 °C, attempt 3) it needs 0.375 V. Raising D3 by 50 to
80 mV takes the same amount from M3, whose V_SD is S - D3, so S must rise with it. At the negative
code-1 peak S falls by 0.1 V and D3 rises by about 20 mV, so M3 needs S - D3 to exceed its V_dsat
by about 120 mV to stay saturated there.

Two couplings close every lever:

- V_GS1 moves alike at fast_hot and slow_hot. A narrower or shorter M1 lifts D3 at slow_hot by as
  much as at fast_hot, and there M3's V_SD sets A through M3's output conductance: 4 um units for
  M1 and M1a lift D3 by 24 mV at slow_hot and take A (by hand) from 30.9 to 26.9. A longer M1 lifts
  fast_hot about 10 mV more than slow_hot, at 30 % less g_m1 and more gate capacitance at D3.
- S follows the output common mode at every corner. Lifting it by 23 mV moves the code-0 gain at
  slow_cold by +0.09 dB and the code-0 bandwidth at slow_hot by -6.5 MHz, where the schematic has
  43 mdB and 2 MHz to spare, because the string and the bank were fitted at today's S.

Attempts
--------

Each attempt ran on a copy of the project whose schematic carried the change, with ``signoff sim
signoff/crossings.toml op --schematic --at code=0,1,2,3,4`` (five corners and both crossings) and
``signoff sim signoff/gaincell6.toml ac --schematic``. The replica devices MNRC, MNR and MR1 were
changed with the device that they copy, as named. Margins are at rest in mV at fast_hot unless
another corner is named, and a row is given where it changed or was missed.

.. list-table::
   :header-rows: 1
   :widths: 28 16 28 28

   * - Change
     - Aim
     - Margins
     - Rows and other figures
   * - 1. MIB2C twice as wide (12 um, 4 fingers), MNRC alike
     - lower V_dsat of MIB2C
     - MIB2 76.8, MIB2C -45.3 (sum 31.5 against 22.3), MNRC 22.3, slow_hot MIB2C 42.7
     - bandwidth 230.0 MHz at slow_hot code 0, missed
   * - 2. MIB2 of 48 um by 1 um, MNR alike
     - lower V_dsat of MIB2
     - MIB2 56.6, MIB2C -23.6, MNRC -36.5
     - bandwidth 241.4 MHz, missed, gain error -0.457 dB at slow_hot code 4, switch current
       1.70 uA
   * - 3. MIB2C of 18 um (6 fingers) and MIB2 of 64 um by 1 um, replicas alike
     - both at the floor of V_dsat
     - MIB2 104.7, MIB2C -58.9 (sum 45.8), MNRC -101.9
     - bandwidth 169.4 MHz at fast_hot code 4, missed, switch current 3.17 uA
   * - 4. MIB2 and MNR in two fingers of 16 um by 2 um
     - less capacitance at MIB2's drain
     - MIB2 45.7, MIB2C -23.0, MNRC 76.7 (ff_wcs_hot 29.9)
     - bandwidth 260.4 MHz (+8.4), light-load peaking 0.796 dB, switch current 1.53 uA at
       slow_cold, not taken for the switch current
   * - 5. MIB2C of 3 um by 0.18 um (same W/L, half the drain), MNRC alike
     - less capacitance at D3
     - MIB2 -35.8, MIB2C 50.1, MIB2 at tt -19.0
     - bandwidth 272.3 MHz, gain error -0.621 dB at slow_hot code 4, missed, A at fast_hot 21.4
   * - 6. M1 and M1a of 4 um by 0.35 um units
     - D3 up by 24 mV
     - MIB2 47.5, MIB2C -0.8, M3 69.8 at slow_hot, M3 at the code-1 peak -41.4
     - bandwidth 207.9 MHz at slow_hot code 0, missed, gain error -0.579 dB, A at slow_hot
       26.9 (hand)
   * - 7. M1 and M1a of 3 um by 0.35 um units
     - D3 up by 56 mV
     - MIB2 49.9, MIB2C 29.9, M3 48.1, and 37.3 at slow_hot
     - gain error -0.973 dB, bandwidth 167.5 MHz, missed
   * - 8. M1 and M1a of 4 um by 0.75 um units
     - D3 up more at fast_hot than at slow_hot
     - MIB2 49.7, MIB2C 27.5, M3 50.2, and 51.5 at slow_hot, M1a 44.5 at slow_hot
     - gain error -0.950 dB, bandwidth 126.2 MHz, missed
   * - 9. Replica MR1 of 1 um by 0.35 um with XRX1 of 4 um
     - VBNC from a transistor rather than from rppd
     - MIB2 84.1, MIB2C -63.5, slow_hot MIB2C 24.7
     - bandwidth 249.0 MHz, missed
   * - 10. MF of 6 um by 2 um
     - N1 higher, for MNRC
     - MNRC 99.1 (ff_wcs_hot 48.5), MIB2C -22.9
     - switch current 1.68 uA at slow_cold, not taken
   * - 11. MIT of 12 units (M1's current 20 % higher)
     - input common mode and D3 up together
     - MIB2 46.9, MIB2C -7.5, M3 at the code-1 peak +1.8, input common mode 0.226 V
     - gain error +0.719 dB at slow_cold code 0 and light-load peaking 1.62 dB, missed, 1.06 mA
   * - 12. An ideal 15 uA into each output, in the op and ac decks of the copy
     - input common mode alone, by 21 to 23 mV
     - MIB2C -23.4, M3 at the code-1 peak +3.1, A at fast_hot 32.5 (hand)
     - gain error +0.647 dB at slow_cold code 0 and bandwidth 245.5 MHz at slow_hot code 0,
       missed

No attempt was taken. Attempts 6 and 7 show the size of the step that would close the stack at
fast_hot (D3 up by about 55 mV), and attempts 11 and 12 show that S can carry M3 through the
code-1 peak only with a common mode 20 to 35 mV higher. Each of them costs a row at slow_hot or
slow_cold that the string and the bank hold today, so the fix belongs with the remedy of node S,
which resizes the bank in any case. The replica resistor XRX1 makes MIB2's drain follow the rppd
corner, which is what squeezes MIB2C at ff_wcs_hot and MIB2 at ss_bcs_hot (attempt 9 removes most
of it and then squeezes MIB2C at every hot corner instead).

What is left open
-----------------

``tests/test_op_margins.py`` and ``tests/test_crossings.py`` hold these as listed misses:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Miss on the schematic
   * - 50 mV at rest, fast_hot
     - MIB2C -23.1 mV, MIB2 45.4 mV, MNRC 47.7 mV
   * - 50 mV at rest, ff_wcs_hot
     - MIB2C -54.3 mV, MNRC 1.8 mV
   * - 50 mV at rest, ss_bcs_hot
     - MIB2 32.9 mV, MNR 43.6 mV, M1a 44.9 mV
   * - M3 at the negative code-1 peak
     - -17.1 mV at fast_hot, -27.6 mV at slow_hot
