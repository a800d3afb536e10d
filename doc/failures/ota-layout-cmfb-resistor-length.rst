CMFB control resistor below Magic's drawable length
===================================================

The drawn OTA fails one rule in Magic's DRC, P+ poly.1a (xhrpoly resistor width < 0.35 um), inside the
kit's own res_high_po_0p35 cell for xrcm, which the schematic gives at l = 0.5 um. KLayout's deck
passes it. Magic's GDS input derives the resistor body after growing the poly of each contact end by
0.08 um, and its width rule then trips on short bodies. The exact mechanism was not traced further.
Drawn by Magic's own generator and checked alone, the resistor fails at l = 0.495 and 0.5 um and
passes at 0.505, 0.51, 0.52, 0.6 and 1 um.

Drawn at l = 0.505 um, DRC passes but LVS fails, because the extracted length reads 0.51 um against
the schematic's 0.5 um.

Fix: xrcm at l = 0.52 um in the OTA schematic, and the same length for the resistor replica that
the loop testbenches use for the conductance of the common-mode loop break. With it the drawn OTA
passes DRC in KLayout and Magic and LVS matches (``signoff run signoff/ota.toml --only drc,lvs``).

Runs: ``signoff run signoff/ota.toml --only drc,lvs`` with xrcm drawn at 0.5 um (one P+ poly.1a in
Magic, LVS match) and at 0.505 um (DRC clean, LVS mismatch on xrcm), and Magic's DRC on each
generated variant alone.
