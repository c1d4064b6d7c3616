* ==============================================================================
* div.sp               behavioural divider, modulus from ndiv
* ==============================================================================
* Takes N from the parameter ndiv, not from N4..N0, and ignores RSTB. The position code is
* not modelled: P0..P11 rest low through 1 Mohm, so the nodes are never left floating.
.subckt div VDD VSS CK RSTB N0 N1 N2 N3 N4 P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 DIV
aclock  [CK]    [clock]   div_adc
acount  clock   divided   div_count
aout    [divided] [DIV]   div_dac
.model div_adc   adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model div_count d_fdiv(div_factor={ndiv} high_cycles={floor(ndiv/2)} i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model div_dac   dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=100e-12 t_fall=100e-12)
rp0   P0    VSS 1meg
rp1   P1    VSS 1meg
rp2   P2    VSS 1meg
rp3   P3    VSS 1meg
rp4   P4    VSS 1meg
rp5   P5    VSS 1meg
rp6   P6    VSS 1meg
rp7   P7    VSS 1meg
rp8   P8    VSS 1meg
rp9   P9    VSS 1meg
rp10  P10   VSS 1meg
rp11  P11   VSS 1meg
.ends div
