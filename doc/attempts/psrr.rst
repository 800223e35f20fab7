PSRR
====

The psrr row asks for at least 35 dB at 50 MHz at the 0 dB code, the worst of 30 mismatch samples
at each corner (``signoff sim signoff/gaincell6.toml psrr --schematic``). The supply reaches the
output differentially only through mismatch between the halves: ripple on the gate-source voltage
of the top sources MIB1 and MIT passes through the loop into M1 and the copy. CBP holds the PMOS
bias line VBP to VDD, so it sets how much of the ripple the sources see.

.. list-table::
   :header-rows: 1
   :widths: 30 20 10 10 10 10 10

   * - Change
     - Aim
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - fast_hot
   * - First pass: CBP 20 um square, 0.6 pF
     - none
     - 36.48
     - 37.16
     - 33.13
     - 35.11
     - 39.24
   * - CBP 45 um square, 3.05 pF
     - the plan's 3 pF
     - 38.47
     - 39.01
     - 35.04
     - 37.08
     - 41.13
   * - CBP 63 um square, 5.96 pF
     - 1 dB of margin at slow_cold
     - 39.54
     - 39.93
     - 36.02
     - 38.25
     - 42.20

   * - Taken: CBP of two 63 um squares, 11.9 pF
     - margin over more samples
     - 37.77
     - 37.26
     - 35.94
     - 37.65
     - 39.32

The figures are in dB, the worst sample at each corner, and sample 4 is the worst at slow_cold in
every case. Runs of that sample alone bound what CBP can do: with VBP held to VDD by 1 nF the
figure is 38.06 dB, holding VBN, VBNC and VBC as well gives 37.76 dB, and moving M7 and M8 to a
clean supply on top of the held VBP gives 41.57 dB. Beyond a larger CBP, the next path is the
output mirror, whose gate G7 follows VDD 6.6 % short.

The row takes 30 samples, and ``signoff run`` draws other samples than ``signoff sim``: with
one 63 um CBP the CI run read 35.07 dB at slow_cold (sample 10). Over 300 samples at slow_cold
(``signoff sim ... psrr --schematic --corner slow_cold --samples 300``) that CBP left 4 samples
under 35 dB, the worst at 33.59 dB. A second 63 um unit raises the worst of 300 to 35.72 dB at
slow_cold, and to 37.26 dB (slow_hot) to 39.32 dB (fast_hot) at the other corners, where the last
row of the table gives the worst of 300. A 4 um cap_cmim from G7 to VDD instead did not help
(33.22 dB). The slow_cold column of the last row is the worst of the row's own 30 samples.
