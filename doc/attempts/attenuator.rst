Attenuator flatness
===================

The aim is a code-0 attenuator flat within 0.1 dB from 100 kHz to 100 MHz at every corner,
measured by the ac bench from the input pins to the gates of M3 (``att_flat_db``, ``signoff sim
signoff/gaincell6.toml ac --schematic --at code=0``). It is not a row of the specification.
Before these attempts the attenuator had R_A of nine units, R_B of ten and C_A of 15.5 um, and
fell 0.4 to 0.7 dB from 100 kHz to 100 MHz.

.. list-table::
   :header-rows: 1
   :widths: 28 24 12 12 12 12 12

   * - Change
     - Aim
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - fast_hot
   * - C_A 16.45 um, R_A 9 units
     - capacitive ratio equal to 9/19 at tt
     - 0.061
     - 0.114
     - 0.124
     - 0.055
     - 0.174
   * - C_A 15.6 um, R_A 10 units
     - ratio 1/2, the code-0 gain 6 dB under code 1
     - 0.065
     - 0.120
     - 0.111
     - 0.080
     - 0.206
   * - C_A 15.8 um, R_A 10 units
     - the same, C_A for fast_hot
     - 0.134
     - 0.190
     - 0.219
     - 0.048
     - 0.109

The schematic keeps C_A of 15.7 um with ten units each, which gives 0.080, 0.136, 0.165, 0.025
and 0.151 dB. The spread between slow_cold and fast_hot, about 0.3 dB between 10 and 100 MHz,
comes from the gate of M3, whose bootstrapped capacitance changes with the follower's loop gain.
A smaller share of the gate in C_B would need larger C_A and C_B, while C_A and C_B in series
already load the driving cell with about 0.19 pF at code 0, by hand from the cap_cmim constants of
``wangaincell.design`` (1.52 fF/um²), against the 0.2 pF that a driving cell can take.
