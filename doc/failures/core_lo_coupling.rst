LO coupling into one quad emitter node
======================================

The first clean extraction of the core (``signoff run
signoff/ledrix_mixer_core.toml --only drc,lvs,pex``) gave 6.7 fF from lo_n
to qe_n and nothing from lo_p to qe_p.

Cause
-----

The lo tracks run on Metal3 right above the quad emitter tracks, and lo_n
was the track next to qe_n. Only one side of the quad saw the LO on its
common-emitter node.

Fix
---

A vss track on Metal3 now separates the lo tracks from the quad emitter
tracks and is tied to the vss rail at the right end of the array. The same
run then gave no lo to qe coupling, with lo_n at 21.8 fF and lo_p at
18.4 fF of wiring.
