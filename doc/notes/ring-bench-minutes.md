# Ring bench: run time, VMID and the loop filter

The ring bench took about 12 minutes a corner, and its rows run at six corner points. The tuning
sweep held ten VCTRL levels in each of the 16 bands, and the fixed-point run averaged 120 cycles
at 100 time steps a cycle. The rows read each band's two ends (range and overlap), and kappa,
kappa_P, power and the bias-line noise at the 800 MHz point, so the bench now measures these
points alone.

1. A DC run of the bias block and the ring, without the loads on CK, gives VMID, VLO and VHI, and
   the two converters' slopes at VMID (kappa_p_ratio_dc and kappa_p_lin_pct). The loads draw no
   DC current, and with the divider's devices each DC point took about five times as long.
2. Bands 0 and 15 run at 0.4 and 1.3 V, sized from bounds on their frequency. Their ends size
   the other bands, which run at 0.4 and 1.3 V, and at VMID as well where the band's rough span
   reaches 800 MHz within a factor of 1.25. The band nearest 800 MHz at VMID is chosen from those,
   and the bench stops if they do not bracket 800 MHz.
3. Three more levels in that band, 60 mV apart about the first estimate, place 800 MHz on a
   parabola (the new `solve` in the band arithmetic).
4. The fixed-point run averages 30 cycles for f_800 and the power and 16 cycles after each step,
   at 50 time steps a cycle. Every figure there is a difference on one time grid, as before.

Each level is held for 2 ns plus 12 ns a volt of VCTRL step and then for at least three cycles
(four edges, with a margin of 1.2 on the estimated frequency). A level whose first and last cycles
differ by more than 0.2% stops the bench. The check was needed. A 0.9 V step at ss and -40 C rings
for about 10 ns (band 9 read 333.25, 332.98, 332.25 and 332.56 MHz in the cycles after it), and at
ff and -40 C band 14 was still 0.3% slow 1.5 cycles after EN. At tt and 125 C the new sweep agrees
with the ten-level one within 0.15% at both ends of every band (band 0, 196.42 against 196.33 MHz
at 0.4 V; band 15, 2017.05 against 2016.52 MHz at 1.3 V).

VMID was fixed at 0.85 V in the band choice and in the converters' DC run, while the bias block
gives 0.807 V at ss and 0.892 V at ff. The bench now reads VMID from the bias block at the corner
and takes both converters' slopes there, with VCTRL held at VMID. VPROP comes from the loop
filter's own R_P and C_P instead of a resistor and a capacitor of the bench, and its return is
offset from VMID by a source for kappa_P. A current into R_P was tried first. At tt and 125 C,
+-18.9 uA (0.2 V on R_P) moved VPROP by 1.35 V peak to peak in the first 0.3 us of the run, and
kappa_P read 0.0062 instead of about 0.0073. The likely cause is the VMID buffer's class-A sink
(an IREF copy and ISC copies), which cannot take that current while ISC is still near zero. The
loop's own proportional current is several times smaller, but the buffer's reach at start-up
has not been checked in the bias block. An offset source between VMID and R_P's return moved
VMID too. At ss and -40 C a 0.2 V step with a 0.5 ns edge overshot VPROP by about 60 mV, which
decayed over more than 30 ns, and the fixed-point run read a 461 mV swing for 400 mV of offset.
In that run the return is now held at the bias block's VMID (from the DC run) plus the offset
by a source from ground, and the bench stops if the swing is more than 2% off. The band sweeps,
the noise run and the injection runs keep R_P on the bias block's own VMID.

The figures of the bench at its six points are listed in the table below (signoff sim,
schematic, on a shared machine, minutes of wall time with processor time in parentheses).

| point | VMID | f_min | f_max | overlap | band, VCTRL | kappa_800 | ratio (DC) | linearity | minutes |
|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C | 0.807 V | 100.5 MHz | 1313 MHz | 19.8% | 14, 0.837 V | 0.586 | 0.01999 | 18.4% | 5.5 (5.3) |
| ss, 125 C | 0.808 V | 142.4 MHz | 1596 MHz | 20.4% | 12, 1.026 V | 0.553 | 0.01999 | 11.3% | 5.2 (5.2) |
| tt, -40 C | 0.850 V | 144.6 MHz | 1731 MHz | 16.3% | 13, 0.795 V | 0.534 | 0.02000 | 11.9% | 4.8 (4.7) |
| tt, 125 C | 0.851 V | 196.4 MHz | 2017 MHz | 34.3% | 11, 1.085 V | 0.367 | 0.02000 | 8.5% | 4.6 (4.6) |
| ff, -40 C | 0.892 V | 217.6 MHz | 2327 MHz | 12.5% | 11, 0.860 V | 0.442 | 0.02001 | 8.5% | 5.6 (5.4) |
| ff, 125 C | 0.894 V | 274.8 MHz | 2511 MHz | 39.5% | 9, 1.113 V | 0.315 | 0.02001 | 6.8% | 4.9 (4.8) |

With VMID from the bias block, the band search at ff and 125 C picks band 9 (740.6 MHz at VMID
against 862.9 MHz in band 10), and the ring needs 1.113 V there, so kappa_800 reads 0.315, 5%
above the row's lower limit.
