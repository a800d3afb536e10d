Hold state of the loop testbench
================================

The unity-feedback figures of ``ota_loop`` (``pm_unity_deg``, ``ugf_unity_mhz``) were taken with the Cs halves floating. The testbench moved them onto the outputs with ``alter vghold dc = {vdd+0.8}``, which the ngspice control language rejects ("no such vector vdd"), so the hold switches stayed off and the feedback factor was set by Cf alone.

Fix: the switch levels are computed from ``v(vdd)`` after the operating point and handed to ``alter`` as strings. With the OTA of the first cut of the common-mode loop at typical, ``ugf_unity_mhz`` moved from 188.6 to 208.2 MHz and ``pm_unity_deg`` from 66.4 to 65.0 deg.

Runs: ``signoff sim signoff/benhold.toml ota_loop --corner typical`` before and after the fix.
