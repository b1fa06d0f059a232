* gain state 0 (full gain) to 4 as a thermometer code on g0 to g3, each bit held at 0 or vdd_logic
* through a logic cell's output resistance
.include benches/logic_drive.inc
.param gain_state=0

Vlogic vdd_logic 0 {vdd_logic}
Vg0 gd0 0 {gain_state>=1 ? vdd_logic : 0}
Vg1 gd1 0 {gain_state>=2 ? vdd_logic : 0}
Vg2 gd2 0 {gain_state>=3 ? vdd_logic : 0}
Vg3 gd3 0 {gain_state>=4 ? vdd_logic : 0}
Rg0 gd0 g0 {logic_r}
Rg1 gd1 g1 {logic_r}
Rg2 gd2 g2 {logic_r}
Rg3 gd3 g3 {logic_r}
