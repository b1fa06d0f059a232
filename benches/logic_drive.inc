* logic driver: sg13g2_buf_1 in sg13g2_stdcell_typ_1p20V_25C, at the smallest input transition (18.6 ps).
* logic_r is the cell_rise slope over the two smallest loads, (115.3 - 49.7) ps / (23.4 - 1) fF = 2.93 kohm
* (cell_fall gives 2.46 kohm). logic_edge is rise_transition at 1 fF, 14.8 ps from 20 to 80 %, over 0.6
* for the full ramp of a pulse source.
.param logic_r = 2.93k
.param logic_edge = 25p
* logic_clk_q is the clock-to-Q rise delay of the reset flip-flop sg13g2_dfrbp_1 in the same library, at the
* same input transition and 1 fF, 190 ps (172 ps falling), for the gain register's flip-flop outputs.
.param logic_clk_q = 190p
