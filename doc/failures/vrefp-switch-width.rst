VREFP switch width
==================

A 20 um lvt PMOS gave 510 ohm from VREFP at the slow corner.

Fix: 40 um, 247 ohm at ss, 1.62 V, -40 C.

Runs: ``switches`` bench at the slow corner, while the switch was designed.
