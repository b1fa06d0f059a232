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

Xc_cb is drawn as two 58 by 58 um capacitors in parallel, the size of the
replica capacitor, with their plates joined on Metal5 and TopMetal1. The
total MIM area is 6728 um2. LVS merges parallel capacitors and matches them
to the schematic's single device within its 1% tolerance, and the extracted
netlist carries the two halves. The schematic still names one device. Two
instances of 58 by 58 um would state the drawn core exactly.
