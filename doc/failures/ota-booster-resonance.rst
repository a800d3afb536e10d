Booster resonance
=================

With the boosters in place pm_unity fell to 9 to 15 degrees. The booster's local loop resonated near 300 MHz because of the pole at the level-shifting follower.

Fix: a 100 fF MIM capacitor on each booster output sets its crossover near 120 MHz, under the follower and fold poles.

Runs: ``ota_loop`` bench, while the OTA was designed.
