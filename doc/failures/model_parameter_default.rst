Model parameter left at its default
===================================

The first model bench at tt read 12.13 dB of conversion gain where the
model's own equation, from the same fitted parameters, gave 11.72 dB.

Cause
-----

The fit handed the mixer's current transfer to iverilog as the text
``np.float64(0.952...)``, which is not a Verilog number. iverilog printed
"invalid value specified for defparam", yet exited with 0 and wrote an
executable in which MIXER_ALPHA kept its default of 1.0. The gain was
therefore 0.43 dB high (20 log 1/0.952), and nothing failed.

Fix
---

Every parameter is written as a plain Verilog literal (integers as they
are, reals with twelve digits), and anything else, such as a string, NaN or
infinity, is refused before iverilog runs. The old executable is deleted
first, and the compile fails on any error or warning that iverilog prints,
whatever its exit code. After the fix the model read 11.71 dB at tt, 0.02 dB
from its equation (the rest is the compression law at -30 dBm).
tests/test_model.py passes numpy values and checks the gain against the
equation, and checks that the bad values fail.
