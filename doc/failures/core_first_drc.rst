Core layout off grid and short via enclosures
=============================================

The first DRC run of the drawn core reported 1344 off-grid Via2 and Via3
shapes and 14 Metal2 end-cap errors at Via1 (M2.c1), besides the MIM area
and TopMetal1 errors of core_cb_cap_mim_area.rst and
core_mim_top_plate_open.rst.

Cause
-----

Via arrays were centred in their regions. The emitter plate of an npn13G2
is 1.555 um tall, so the Via2 and Via3 stacks centred on it landed off the
5 nm grid. The Metal2 stubs that run down from a resistor contact were
drawn from the contact's lower edge downwards, so they did not cover the
contact and its Via1 had no Metal2 around it.

Fix
---

The drawing script snaps every rectangle and via to the 5 nm grid, and a
stub now covers its contact and the run to its track.
