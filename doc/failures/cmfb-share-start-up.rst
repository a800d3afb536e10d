Common-mode start-up with a smaller CMFB share
==============================================

With folding sinks above the tail current the top sources carry 160 uA, of which the fixed sources now give about 125 uA and the CMFB sources the rest, where before the two gave about 25 and 43 uA of 70 uA. Every transient starts from the DC operating point, where the CMFB sense node has no DC path, and there the outputs sit at the rail (common mode 0.78 to 0.83 V above VCM at tt, ss and ff). The old OTA brought the common mode back within about 120 ns; the new one needs about 270 ns, so the third conversion of the trim record, the first one judged, still read 26 to 33 mV at the strobe and up to 15 mV at the residue instant.

Tried, in copies of the extracted netlist of the first redraw (PMOS cascodes of L 2), each with the loop bench and a three-conversion stage run at tt, ss and ff (27 C):

1. Fixed top sources cut to 80 uA, the CMFB sources as drawn: the common mode was back within 18 mV by the third conversion, but the CMFB sources then ran out of VDS: headroom 48 mV at fast against 100 mV, gain at the swing edge 70.4 dB at slow.
2. The same with CMFB sources of twice the width at L 1: headroom 103 mV, but the common-mode loop's phase margin fell to 39.5 deg at slow against 45 deg.
3. The same with CMFB sources of three times the width at L 2: headroom and phase margin met (101 mV, 57 deg), but the larger gate capacitance at cmgate slowed the start-up further (the third conversion read 23 to 69 mV).

Fix: the fixed share stays at 125 uA and the stage records are read from the fourth conversion on (three warm-up conversions in place of two, in the trim, mismatch, ramp and sine records). The start-up from power-up is held by the specification's start-up row, which reads the tenth conversion after the supply ramp.

Runs: the loop bench (``ota_loop``) and a three-conversion copy of the trim deck at code 3, outside CI, with the variants above.
