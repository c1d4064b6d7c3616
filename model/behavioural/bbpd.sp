* ==============================================================================
* bbpd.sp              behavioural bang-bang detector, one flip-flop
* ==============================================================================
.subckt bbpd VDD VSS REFD DIV BUP BDN
ain     [REFD DIV]  [sample clock]  bbpd_adc
aflop   sample clock null null up down  bbpd_flop
aout    [up down]   [BUP BDN]      bbpd_dac
.model bbpd_adc  adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model bbpd_flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0)
.model bbpd_dac  dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=100e-12 t_fall=100e-12)
.ends bbpd
