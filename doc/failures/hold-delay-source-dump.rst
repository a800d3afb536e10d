Hold delay charge dump
======================

With the reference and the ramp sharing one current source, Δt at typical grew with temperature in proportion to its length: code 0 from 6.60 to 6.95 ns and code 7 from 35.82 to 36.80 ns between -40 and 85 C. Doubling the comparator tail current did not change this, and on the capacitor nodes the time from the ramp start to its crossing of the reference changed by the same 2 %, so the comparator was not the cause.

Cause: between charges the source output floated up to VDD, where the source (W/L 4/2) leaves saturation and stores channel charge. That charge was dumped into whichever capacitor was switched in next. The dump adds the same charge to the reference and to the ramp, which cancels only for a ramp as large as the reference, and its size follows the switch VSG, which moves with temperature (with the doubled tail, the source node sat at 1.03 V at -40 C and 0.84 V at 85 C while charging).

Fix: a third switch steers the current to ground between charges, so the source node stays at the VSG of the switches. Code 0 then moves from 6.73 to 7.16 ns and code 7 from 35.17 to 35.55 ns between -40 and 85 C, an offset that no longer grows with the code.

Runs: ``signoff sim signoff/benhold.toml phase_gen --corner typical --at temp=-40,85``, with the ramp and reference nodes saved in a copy of its deck.
