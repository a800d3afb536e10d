Hold after a sign reversal
==========================

When the input reverses sign from one conversion to the next at full scale (+0.49 V then -0.49 V), the hold at unity feedback slews for about 10 ns with a common-mode excursion to about 0.96 V, and the hold error at code 3 (10.5 ns) was 14 mV with the first comparator dummies and is 23 mV with the present ones, which load the held output more. A second conversion at the same level holds to 0.1 mV.

Cause: the next stage's sampling capacitors float while this stage samples, and reconnect at the start of the amplify phase still carrying the previous residue (+0.48 V after +0.49 V). After a reversal the hold must move them about twice as far. With the next-stage load removed from the testbench the hold error at code 3 was 0.46 mV for every conversion. A real next stage reconnects from its own amplify state, which is of the same size.

Fix: none in the circuit. The trim record alternates signs so that the trim search sees this case, and it sets the short end of the passing window (code 4 at typical). The ramp, whose steps are small, never shows it.
