Forward-biased switch bodies in the loop testbench
==================================================

The amplify-state gain at the fast corner read 72 dB. The testbench switches had their bodies tied to one terminal, and the junction was forward biased when the other side sat lower, leaking 22 nA.

Fix: the testbench switch bodies go to vss.
