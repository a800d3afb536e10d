Model settling after a large step
=================================

A model whose amplify loop had the two poles of the AC loop-gain bench (crossover and phase margin at feedback factor one half) agreed with the transistors within 0.03 mV at typical and 0.08 mV at fast, but at slow it missed by up to 0.26 mV, proportional to the step from the held output to the residue (0.71 mV a volt of step). The step bench shows why: after a 0.5 V step the output settles with a time constant of 2.9 ns at typical and 3.6 ns at slow from 15 ns on, where the small-signal loop alone gives 1.7 ns. At slow about 0.25 mV of a 0.5 V step was left 24 ns after the dac edge, where the residue is read. That slower part was first put down to the gain-boosted cascodes. It came mostly from the CMFB sense capacitors, which went on charging through their switches after the loop had settled: with those switches twice as wide the same step leaves 0.076 mV at slow 20 ns after it, against 0.88 mV (see the note on the residue tail from the CMFB sense capacitors).

Fix: the model adds to the two-pole loop a slow tail, a share of each step of the amplify target that decays with its own time constant, both fitted to the step bench over 15 to 30 ns after its step. The largest per-conversion difference at slow fell from 0.26 to 0.12 mV, and the agreement from 0.26 to 0.12 mV. At fast the step rings through its final value inside that window (about 2 mV peak 15 ns after the step, with a period of about 23 ns), so no exponential fits and the model takes no tail there, which leaves 0.08 mV.

The remaining 0.12 mV at slow is left. The step bench drives the OTA through fixed-gate lvt switches rather than the stage's bootstrapped ones, and its settling at slow is about half of what the stage shows at its read instant.

Runs: the ``model`` bench at typical, slow and fast (``signoff sim signoff/benhold.toml model --corner typical,slow,fast``), and the ``ota_step`` bench at the same corners with its step written out.
