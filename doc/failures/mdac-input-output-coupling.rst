Input coupled to the held output in the drawn MDAC
==================================================

The first MDAC layout (commit 939b57b) ran the input's met3 track beside the output's in the channel between the array and the switch bank, over the bank's whole width. The extraction gave 6.06 fF from inp to outp on each side, where the schematic has only the off input switches' overlap. The trim record changes its input level 20 ns after each sampling instant, with a 1 ns edge, which falls inside the hold at the longer codes. With the layout extracted, the held output at ff, 1.8 V, 27 C was 8.2 mV off 1 ns after that edge and 2.4 mV off at the strobe of code 3 (20.8 ns after sampling). Code 3 then failed the trim search's 2 mV settling limit (settling 2.29 mV, against 0.19 mV on the schematic), and the ff window shrank from 2 to 6 to 4 to 6, with the code moving from 4 to 5. The sf window lost code 6, and five of the first eight mismatch dice of ss were left with a window of 3 to 4. The same path carries any input that moves during the hold, such as the IF input that the stage serves.

Fix: a vss track between the output and the input in that channel (``INNER_ORDER`` in ``scripts/layout/mdac.py``), tied to the vss riser. The extraction of commit fcc62ea gives 0.26 fF from inp to outp. At ff code 3 now holds 1.52 mV with 1.47 mV of settling, and the windows are tt 2 to 5, ss 2 to 4, ff 2 to 6, sf 2 to 5 and fs 2 to 5 (``make trim-processes``), the codes of the schematic except sf (3 in place of 4). The rest of the step comes in through the input's coupling to the plates, 4.0, 2.8 and 2.4 fF to tfp, tap and tbp, most of it inside the input switch cells, while the hold switches tie the plates to the output.
