* gain register in icarus between bridges, from clk, rst_n, word2 to word0 and gain_load at vdd_logic levels
* to g0 to g3 through the logic driver. Icarus runs a compiled image once in an ngspice process, so a deck
* with this register compiles it into its run folder and then runs exactly one analysis, with no reset.
.include benches/logic_drive.inc

* bridge delays at their 1 ps floor, so that the register's clock-to-q is the only logic delay
.model logic_in adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=1p fall_delay=1p
.model gain_register d_cosim simulation="ivlng" sim_args=["ledrix_gain_ctrl.vvp"] delay={logic_clk_q}
.model logic_out dac_bridge out_low=0 out_high={vdd_logic} t_rise={logic_edge} t_fall={logic_edge}

* vectors in the module's port order, each bus msb first
Alogic_in [clk rst_n word2 word1 word0 gain_load] [clk_d rst_n_d word2_d word1_d word0_d gain_load_d] logic_in
Aregister [clk_d rst_n_d word2_d word1_d word0_d gain_load_d] [gain_error_d g3_d g2_d g1_d g0_d] gain_register
Alogic_out [gain_error_d g3_d g2_d g1_d g0_d] [gain_error gd3 gd2 gd1 gd0] logic_out

Rg0 gd0 g0 {logic_r}
Rg1 gd1 g1 {logic_r}
Rg2 gd2 g2 {logic_r}
Rg3 gd3 g3 {logic_r}
