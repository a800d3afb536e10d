OTA gain at the hot, low-supply end
===================================

``make ends`` read the OTA gain at the edge of the swing (0.25 V on each side) below 70 dB at 1.62 V, 85 C at every process: 63.1 dB (tt), 61.9 dB (ss), 64.2 dB (ff), 65.0 dB (sf) and 60.1 dB (fs), with the OTA of a 280 uA tail. At mid-swing the same ends read 73 to 76 dB.

Cause, read from the operating point at the swing edge at ss, 1.62 V, 85 C: with the upper output at 1.05 V there are 0.57 V between it and the supply for a top source and a PMOS cascode, each with a VDsat near 0.19 V at 85 C. The cascode bias leaves the top sources 0.42 V, so the cascode on the high side runs 35 mV into triode (45 mV at fs). Its gm/gds falls from 40 to 3 and the resistance looking up from that output from 5.95 to 0.37 Mohm. Only the NMOS cascodes are gain-boosted; the PMOS side is a plain cascode.

Attempts, each on a copy of the extracted netlist in the ``ota_loop`` decks of the ends and of the three sign-off corners:

1. The PMOS cascode bias resistor shortened from l 38 to 30, 26 and 22 um, moving VDS from the top sources to the cascodes. At l 30: 65.0 dB at ss, 62.2 dB at fs, 64.3 dB at ff (1.62 V, 85 C), and the mid-swing gain fell, because the top sources lose drain resistance; the VDS margin at ss with the passives low fell from 97 to 67 mV. At l 26 the CMFB sources ran out of VDS (84 mV margin at fast) and the gain at ss was 64.5 dB; l 22 was worse everywhere.
2. The PMOS cascodes and their bias diode 1.5 times wider, for a lower VDsat, with the resistor at l 30: 66.6 dB at ss, 64.1 dB at fs, 66.0 dB at ff.
3. As 2, with the fixed and CMFB top sources and their mirror diode twice as wide and the resistor at l 26: 68.9 dB at ss, 66.4 dB at fs, 68.0 dB at ff. The common-mode loop's phase margin at slow fell from 63.0 to 54.1 deg, and the stage's trim record at ss, 1.62 V, 85 C got worse (residue error 1.48 mV, common mode at the strobe 16.9 mV, see the note on the trim window at the hot, low-supply end), because the larger devices load the outputs and the cascode nodes.

None reaches 70 dB at 1.62 V, 85 C; the best is attempt 3, 68.9 dB at ss, not taken. Within this topology the two stacked PMOS devices have no room for the swing at that end; a gain booster on the PMOS cascodes, as on the NMOS ones, was not tried. The faster OTA that was drawn for the trim window at that end (tail 15:1, sinks of 16 fingers) lowers these figures; its gain at the ends stands in ``doc/corners.rst`` and in ``signoff/pending`` (``ends_ota_gain``). The stage's residue at that end meets its limit with it at every process (``doc/corners.rst``).

Runs: ``ota_loop`` decks from ``build/ends/extremes/spec/ota_loop`` (1.62 V, 85 C at tt, ss, ff and fs; fs at 1.98 V, 85 C), ``build/crossed/spec/ota_loop`` and the sign-off corners of ``signoff/ota.toml``, with the extracted netlist edited in a copy, plus an operating point at the swing edge for the VDS margins and each device's gm and gds, run with signoff's ngspice start-up file, outside CI.
