Noise groups read from device names
===================================

The noise post script took the IF loads and the quad from the held runs at
100 MHz by their schematic names (``xrl_`` and ``xq`` inside the core), and every
other device from the run at 10 GHz. The first extracted netlist of the core
(``signoff extract signoff/ledrix_mixer_core.toml``) names its devices X0 to
X69.

Cause
-----

With the extracted core in the bench, no device would have matched either
name. The quad and the IF loads would then have been counted from the 10 GHz
held run at full weight, and the estimate would have read wrong without any
error.

Fix
---

The noise deck writes ngspice's expanded listing (``listing expand``), and the
post script sorts the core's devices by their nets: an npn13G2 with its
collector on an IF net is the quad, an rppd that ends on an IF net is an IF
load, and so on. It fails when the listing is missing or shows no quad or no
IF load. At tt the new grouping reads 6.55 dB on the schematic core with the
wire loads, where the old one read 6.53 dB before them, and 6.44 dB on the
extracted core.
