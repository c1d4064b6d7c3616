* ==============================================================================
* pfd.sp               behavioural three-state detector
* ==============================================================================
.subckt pfd VDD VSS REFD DIV EN PUP PDN
ain     [REFD DIV EN]  [reference divided enable]  pfd_adc
ahigh   high  pfd_high
anot    enable  disable  pfd_not
aboth   [up down]  both  pfd_and
aclear  [both disable]  clear  pfd_or
aupff   high reference null clear up   upb   pfd_flop
adnff   high divided   null clear down downb pfd_flop
aout    [up down]  [PUP PDN]  pfd_dac
.model pfd_adc  adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model pfd_high d_pullup
.model pfd_not  d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model pfd_and  d_and(rise_delay=200e-12 fall_delay=1e-12)
.model pfd_or   d_or(rise_delay=1e-12 fall_delay=1e-12)
.model pfd_flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0)
.model pfd_dac  dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=100e-12 t_fall=100e-12)
.ends pfd
