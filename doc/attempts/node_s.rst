Node S
======

Every M3 unit, SW1 and the bypass switches have their n-wells on node S of each half, and SW2 to
SW4 on the taps. Neither the transistor models nor the kit's extraction carry the junction of an
n-well with the substrate, so ``python -m wangaincell.wells`` adds one instance of the kit's
isolation-box junction (``isolbox``, whose n-well to substrate part is ``ddnwpsub``: area, edge and
a fixed corner term) for each well, from its net to VSS. ``make budget`` applies it to the wiring
copy of the schematic, so the well copy holds the 20 fF reserve on each net, the 5 fF at the gate
of M3, the 3 ohm at the string centre and the wells together.

Wells per half
--------------

The wells are those of the kit's PCell drawn at each device's size (``sg13_lv_pmos`` with its w, l
and ng), one well a unit (``unit``) or in the merged floor of the plan (``merged``): the eight M3
units in three wells of 3, 3 and 2 units, SW1, BY2, BY3 and the four BY4 units in one well, and
SW2, SW3 and SW4 each in a well of its own. Units of one merged well stand in a row at Act.b
(0.21 um) with the gaps between their wells filled. The capacitance is that of the kit's subcircuit
at S's rest voltage at tt, 0.688 V (the mean of v_s over the codes in ``benches/op.txt``), as
``make budget WELLS=unit`` and ``make budget WELLS=merged`` printed it. The taps are given at the
same bias.

.. list-table::
   :header-rows: 1
   :widths: 14 14 12 16 16 28

   * - Grouping
     - Net
     - Wells
     - Area (um²)
     - Perimeter (um)
     - Capacitance at 0.688 V
   * - unit
     - S
     - 15
     - 175.37
     - 222.64
     - 158.2 fF
   * - unit
     - T2, T3, T4 each
     - 1
     - 6.05
     - 10.12
     - 8.5 fF
   * - merged
     - S
     - 4
     - 152.08
     - 99.98
     - 62.5 fF
   * - merged
     - T2, T3, T4 each
     - 1
     - 6.05
     - 10.12
     - 8.5 fF

The merged floor agrees with the 62 fF of "Design review of the plan" (W3). One well a unit reads
158 fF against the 177 fF of W3, and the difference lies in area and edge (93 fF here against
113 fF), since the kit's PCell draws its own well without a tie. A drawn block adds the tie, so
both figures are low for a drawn well. A corner term of 4.3 fF stands in every well.

Rows on the well copy of the schematic at 95a03b4
--------------------------------------------------

The schematic is that of main at 95a03b4, unchanged. The schematic column is ``signoff sim
signoff/gaincell6.toml ac step hd3 cascade cascade_step --schematic``, and the two well columns
are ``make budget WELLS=unit`` and ``make budget WELLS=merged``, which run the same benches through
``signoff/budget.toml``. Each gives the worst value at every corner and code, with its corner and
code.

.. list-table::
   :header-rows: 1
   :widths: 20 26 27 27

   * - Row
     - Schematic
     - Well copy, unit
     - Well copy, merged
   * - gain_error
     - +0.557 dB slow_cold 0, −0.404 dB slow_hot 4
     - +0.536 dB fast_cold 2, −0.459 dB slow_hot 4
     - +0.532 dB fast_cold 2, −0.460 dB slow_hot 4
   * - bandwidth
     - 252.0 MHz slow_hot 0
     - 311.8 MHz slow_hot 4
     - 299.7 MHz slow_hot 4
   * - peaking
     - 0.047 dB fast_cold 1
     - **4.62 dB** fast_cold 1
     - **2.42 dB** fast_cold 1
   * - peaking_light_load
     - 0.734 dB fast_cold 1
     - **5.82 dB** fast_cold 1
     - **3.60 dB** fast_cold 1
   * - supply_current
     - 0.945 mA fast_cold
     - 0.945 mA fast_cold
     - 0.945 mA fast_cold
   * - hd3
     - −46.62 dBc fast_hot 0
     - −45.92 dBc fast_hot 0
     - −46.43 dBc fast_hot 0
   * - cm_overshoot
     - 17.67 % fast_hot 4
     - **21.73 %** fast_hot 4
     - **20.48 %** fast_hot 4
   * - dm_overshoot
     - 4.42 % fast_cold 3
     - **48.66 %** fast_cold 1
     - **26.08 %** fast_cold 1
   * - cascade_gain_error
     - +0.557 dB slow_cold 0, −0.404 dB slow_hot 4
     - +0.536 dB fast_cold 2, −0.459 dB slow_hot 4
     - +0.532 dB fast_cold 2, −0.460 dB slow_hot 4
   * - cascade_peaking
     - **1.542 dB** fast_cold 1
     - **6.58 dB** fast_cold 1
     - **4.47 dB** fast_cold 1
   * - cascade_cm_overshoot
     - **25.74 %** fast_hot 4
     - **30.56 %** fast_hot 4
     - **28.89 %** fast_hot 4

Figures in bold miss their row. The misses of the well copy by code, worst corner in each case
(fast_cold unless named):

.. list-table::
   :header-rows: 1
   :widths: 22 10 13 13 13 13 16

   * - Row
     - Grouping
     - Code 0
     - Code 1
     - Code 2
     - Code 3
     - Code 4
   * - peaking
     - unit
     - 3.93 dB
     - 4.62 dB
     - 4.09 dB
     - 2.90 dB
     - 0.99 dB, slow_cold
   * - peaking
     - merged
     - 1.94 dB
     - 2.42 dB
     - 2.17 dB
     - 1.40 dB
     - 0.36 dB, slow_cold
   * - peaking_light_load
     - unit
     - 4.91 dB
     - 5.82 dB
     - 5.45 dB
     - 4.32 dB
     - 2.28 dB
   * - peaking_light_load
     - merged
     - 2.91 dB
     - 3.60 dB
     - 3.54 dB
     - 2.81 dB
     - 1.52 dB
   * - dm_overshoot
     - unit
     - 40.0 %
     - 48.7 %
     - 37.5 %
     - 25.9 %
     - 14.3 %
   * - dm_overshoot
     - merged
     - 20.5 %
     - 26.1 %
     - 22.4 %
     - 16.7 %
     - 10.5 %
   * - cascade_peaking
     - unit
     - 4.54 dB
     - 6.58 dB
     - 6.45 dB
     - 5.92 dB
     - 5.05 dB
   * - cascade_peaking
     - merged
     - 2.59 dB
     - 4.47 dB
     - 4.27 dB
     - 3.83 dB
     - 3.19 dB
   * - cascade_cm_overshoot
     - unit
     - 0.08 %
     - 12.4 %
     - 13.6 %
     - 16.9 %
     - 30.6 %, fast_hot
   * - cascade_cm_overshoot
     - merged
     - 0.08 %
     - 8.3 %
     - 10.1 %
     - 14.3 %
     - 28.9 %, fast_hot

The wells take the zero of R_c with the capacitance at S (review A8) far below the loop's
crossover at fast_cold, so codes 0 to 3 peak by 1.4 to 4.6 dB with 0.2 pF on each output (2.8 to
5.8 dB with 0.1 pF) and ring in the step, and the bandwidth at slow_hot rises on the same lift. The gain error, the supply current and HD3 stay
within their rows. Even the merged floor misses five rows, so node S needs a remedy of its own,
which the study of node S chooses among the candidates of "wangaincell architecture" (section
Node S).
