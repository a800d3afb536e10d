First DRC of the OTA layout
===========================

The first layout passed LVS and failed DRC in five ways, each fixed in the layout script.

========================================  ============================================================
Error                                     Fix
========================================  ============================================================
dnwell.2, deep n-well spacing 6.3 um      Each isolated p-well keeps a 2.8 um halo, which also holds
                                          4.5 um from the deep n-well to other n-wells
nsdm.1 and psdm.1, implant spacing        The implants and lvt markers of the units in one shared ring
                                          are merged into one rectangle
licon.2 and licon.3, contact size and     Contact centres are snapped to the 5 nm grid before their
spacing in the drawn rings                edges are drawn
capm.2b_a and capm.11, MIM plate          The top plate's via pad sits 1.9 um below the bottom plate
spacing to other met3
m3.6, met3 area of that pad               The pad is 0.6 um square
========================================  ============================================================

Runs: ``signoff run signoff/ota.toml --only drc,lvs`` before and after the fixes.
