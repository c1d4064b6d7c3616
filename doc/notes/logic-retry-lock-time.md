# Logic: lock time with the neighbouring-band retry

In the logic bench run of the logic at commit 8d111a6 (behavioural loop, model), case band_retry_vhi
locked 33.15 µs after the release of reset, against 20 µs. Band 8 is nearer the target at VMID but
cannot reach it, so the logic measures band 7 again, and its two κ windows each wait PRESET_SETTLE
(64 cycles) before 64 counted cycles. The logic's own cycle count puts LOCK at 20.7 µs or later with
the retry, whatever the acquisition does, and the run adds a longer acquisition from 0.19 V above
VMID. Meeting 20 µs with the retry needs a shorter PRESET_SETTLE or shorter κ windows, both of which
trade against the κ error that the ±2% check holds. The case stays as a miss.
