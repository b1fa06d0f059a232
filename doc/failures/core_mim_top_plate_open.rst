Bleed gate capacitor top plate open
===================================

After the first DRC fixes, LVS found one more net in the layout than in the
schematic: the top plate of the bleed gate capacitor (Xc_bl, 20 by 20 um)
was not joined to vdd. DRC flagged a TopMetal1 notch (TM1.b) at the same
corner.

Cause
-----

The cmim PCell insets its TopMetal1 plate from the MIM edge by an amount
that depends on the size: 0.18 um at 18 um, 0.55 um at 20 um and 0.02 um at
58 um. The lead-out strip was drawn from the 0.18 um inset of the first
capacitor drawn, so at 20 um it stopped short of the plate and left a narrow
step beside it.

Fix
---

Every TopMetal1 lead-out now starts 1.0 um inside the MIM and lies within
the plate's width, so it overlaps the plate whatever the inset.
