Common-mode dip at the start of the hold
========================================

Each hold started with a common-mode dip of about 100 mV that recovered with a time constant of 6 to 8 ns and left 8 to 20 mV at the strobe. In p1 the outputs were forced to VCM and the CMFB sense node was reset to vcmref, so every hold began from a loop state that was not the settled one.

Fix: in p1 one bootstrapped switch shorts OUTP to OUTN, and the common mode stays under the CMFB. The sense node is never reset. It hangs on pair a of the sense capacitors in p2 and on pair b in p1, and each pair is refreshed to VCM against vcmref while the other senses. A pair arriving at the sense node carries the charge of the settled loop, so the phase change itself leaves the common mode where it was.

A dip of 75 to 82 mV remains at the rise of p2 in the ramp at typical, because the bootstrapped flip, hold and next-stage switches turning on take their charge from the outputs. The common-mode loop now crosses over near 40 MHz in the hold state, so 10 ns after p2 rises the common mode is within 1.4 to 9.9 mV of VCM, and at the strobe (15.7 ns) within 4.0 mV.

Runs: ``signoff sim signoff/benhold.toml ramp --corner typical`` (``cm_strobe_mv`` 4.0), with the dip read from its waveforms.
