* ideal_kit.spice : sg13g2_dfrbp_1 as an ideal edge-triggered flip-flop
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
ain    [CLK D]        [clk_d d_d]  to_digital
aff    d_d clk_d NULL NULL q_d q_n_d  flop
aout   [q_d q_n_d]    [Q Q_N]      to_analog
.model to_digital adc_bridge(in_low={0.45 * vdd} in_high={0.55 * vdd} rise_delay=1p fall_delay=1p)
.model flop       d_dff(clk_delay=150p rise_delay=1p fall_delay=1p)
.model to_analog  dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.ends sg13g2_dfrbp_1
