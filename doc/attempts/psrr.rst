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
   * - Taken: CBP 63 um square, 5.96 pF
     - 1 dB of margin at slow_cold
     - 39.54
     - 39.93
     - 36.02
     - 38.25
     - 42.20

The figures are in dB, the worst sample at each corner, and sample 4 is the worst at slow_cold in
every case. Runs of that sample alone bound what CBP can do: with VBP held to VDD by 1 nF the
figure is 38.06 dB, holding VBN, VBNC and VBC as well gives 37.76 dB, and moving M7 and M8 to a
clean supply on top of the held VBP gives 41.57 dB. Beyond a larger CBP, the next path is the
output mirror, whose gate G7 follows VDD 6.6 % short.
