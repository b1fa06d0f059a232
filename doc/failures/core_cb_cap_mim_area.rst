Common-base base capacitor too large for one MIM
================================================

The schematic gives the common-base bases one 10 pF cap_cmim of 82 by
82 um (Xc_cb). Drawn as one device, it failed the kit's MIM.g rule (at most
5625 um2 of MIM a device) in the core's first DRC run (``signoff run
signoff/ledrix_mixer_core.toml --only drc,lvs,pex``).

Cause
-----

The kit limits the area of each MIM device. 82 by 82 um is 6724 um2, and no
single cap_cmim larger than 75 by 75 um passes.

Fix
---

The base capacitor is two 58 by 58 um cap_cmim in parallel (Xc_cb1 and
Xc_cb2), the size of the replica capacitor, in the schematic and in the
layout, with their plates joined on Metal5 and TopMetal1. The total MIM area
is 6728 um2 against 6724 um2 before.

The bias cell's two 10 pF gate-line capacitors, added for supply rejection,
had the same size and are tiled the same way (XCpbf1 and XCpbf2, XCpcf1 and
XCpcf2), although that block is not drawn yet.
