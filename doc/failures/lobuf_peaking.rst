LO buffer amplitude against frequency
=====================================

With 250 pH shunt-peaking coils in series with 80 ohm loads, the small-signal
bandwidth was 42 GHz with no peaking, but the LO amplitude per side at
typical rose from 0.29 V at 6 GHz to 0.34 V at 18 GHz, outside the 0.2 to
0.3 V window.

Cause
-----

The rise comes with the coils. With them shorted, the same buffer gave
0.25 V per side from 6 to 18 GHz, but only 24 GHz of bandwidth. The pair
switches hard, so its current edges stay fast and the swing follows the load
impedance, which the coil lifts toward 18 GHz. The small-signal gain, which
also rolls off at the input and in the pair, does not show it.

Fix
---

The coils are 100 pH and the loads 72 ohm (rppd) with a 125 ohm drop
resistor. The amplitude at typical is now 0.23 V at 6 GHz and 0.26 V at
18 GHz, and the small-signal bandwidth stays between 27 and 45 GHz over the
corners.
