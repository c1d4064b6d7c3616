# bbpd: offset spread over mismatch

The first version that compared REFD with DIV spread its offset from −13.6 to +12.1 ps over 18 of 30
mismatch samples at tt, and the other 12 stopped on the resolution check. Its clock reached the tail
together with the data, so the latch regenerated after both inputs had settled at VDD, and the device
offsets acted for far longer than the short input difference. Taking the clock two stages ahead of the
data cut the spread to 2.9 ps (1σ) over ten samples. A run that moved the gate of one device at a time by
its own 1σ threshold then showed the buffer devices that carry the rising edge on top, because the kit
gives nfet_01v8 at W = 1 um and L = 0.15 um a 20 mV spread and the first stage turns its threshold into
time against the 100 ps input ramp. The buffers are now skewed so that only the devices carrying the rising
edge are large, with L = 0.3 um where the input is slow, and the latch NMOS are 3/0.3 um. The sum of the
per-device shifts fell from 2.6 ps to 0.97 ps, and 30 samples at tt now give a mean of −0.34 ps and a σ of
1.26 ps, so mean ± 3σ lies within −4.13 and +3.45 ps.
