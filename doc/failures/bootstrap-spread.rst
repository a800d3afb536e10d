Bootstrapped switch Ron spread
==============================

With W = 10 um and a 300 fF boost capacitor the Ron spread over 0.55 to 1.05 V reached 10.15 % at the slow corner, because the main switch body sits at vss and body effect grows with the input.

Fix: W = 12 um and 500 fF raise the boosted VGS. The spread is 9.3 % at the slow corner.

Runs: ``switches`` bench at the slow corner, while the switch was designed.
