* ==============================================================================
* div.sp               behavioural divider, modulus from ndiv
* ==============================================================================
* Takes N from the parameter ndiv, not from N4..N0, and ignores RSTB.
.subckt div VDD VSS CK RSTB N0 N1 N2 N3 N4 DIV
aclock  [CK]    [clock]   div_adc
acount  clock   divided   div_count
aout    [divided] [DIV]   div_dac
.model div_adc   adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model div_count d_fdiv(div_factor={ndiv} high_cycles={floor(ndiv/2)} i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model div_dac   dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=100e-12 t_fall=100e-12)
.ends div
