Start of the tracked reference from the operating point
=======================================================

In the first ramp with the tracked reference, the first recorded conversion at typical had the output common mode 33 mV off VCM at the strobe. At the DC operating point only junction leakage reaches the sense node. With the bodies of its NMOS switches at vss it started near 0 V, the buffer put vcmref there too, and the waveforms showed the pairs refreshed against a reference that slewed 0.6 V over two clock cycles.

Fix: the NMOS switches on the sense and vcmref sides have their bodies at vbp, which sits within 40 mV of the settled control voltage at every corner, so the operating point starts the sense node and vcmref near their working values. The first recorded conversion now matches the others.

Runs: ``signoff sim signoff/benhold.toml ramp --corner typical`` before the fix (``cm_strobe_mv`` 33.3) and after it (4.0).
