# Logic: the first hand-over came before the acquisition loop had settled

In the logic bench closed around the behavioural loop (case tt_sigma7: N = 16, band 13, σ = 7 ps, tt
DTC step, model), every case locked 21.0 to 26.7 µs after the release of reset, against 20 µs. In
tt_sigma7 acquisition started 13.86 µs after release and handed over at 16.48 µs, after 32 cycles
without a slip and the 64-cycle wait. The phase error was then −160 ps and still closing at 40 ps a
cycle, with about 0.1% of frequency error left (VINT 2.3 mV low). The acquisition loop is the
architecture's (I_acq·R·κ·f_ref about 2π·0.46 MHz, zero at 0.2 MHz), so a slip-free count says little
about how far it has settled.

At the first tracking code (2.32 µA, so 23 nA into C1) the integral path slews VINT 0.58 mV/µs. The
detector gave a run of 64 equal decisions, which the sequence counted as a loss of lock, and a second
acquisition (18.06 to 20.04 µs) ended in LOCK at 21.94 µs.

The sequence was changed. A run of equal decisions counts as a loss of lock only once LOCK has been set,
so between hand-over and the first LOCK the detector slews the rest away, and only a slip or 512 cycles
without LOCK ends that attempt. The time before acquisition was shortened as well: the ring starts
after 100 cycles of bias (its filtered lines need 2 µs, while ISC is needed only by the pump), the band
search reads the position code in every window, so its last two 64-cycle windows also give f(VMID), and
the κ measurement takes VLO and VHI only, far side first, so that VCTRL ends at the level nearest the
operating point.

That alone left the hand-over early, since a slip needs the phase error to move N CK cycles in the
window, so a 32-cycle test cannot see a frequency error below about 3%. The hand-over now comes at the
end of the first 64-cycle window, after the 32 slip-free cycles, in which the phase error moved by at
most one CK cycle (about 0.1% at N = 16), and the acquisition current was doubled to 12 µA at 0.45 /V,
which lifts the acquisition loop's crossover away from its 0.2 MHz zero. In the bench's run after both
changes every case but the band retry locked within 20 µs (18.09 to 19.61 µs).
