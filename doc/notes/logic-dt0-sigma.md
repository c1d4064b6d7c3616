# Logic: σ read high at DT 0 with the ff step

In the logic bench run of the logic at commit 8d111a6 (behavioural loop, model), the cases at the ff
DTC step (3.26 ps) that end at DT 0 read σ well above the bench's ideal correlator, which pairs every
tracked decision with the dither sign that moved its REFD edge. ff_sigma1_fail read 2.74 ps in table
units against 1.26 ps (x 0.73 against 1.57), so it set no CAL_FAIL although x lies above the window at
DT 0. ff_sigma3 read 2.97 ps against 2.15 ps and set ICP 1.53 against the 0.44 that gain.py gives at
DT 0 for 3 ps.

Part of the difference is the loop's own wander, which the ideal correlator averages over the whole
tracked run while the logic's last estimate may fall where the loop moves more (its ICP is higher
there, so its bang-bang steps are larger). The cause is not traced yet, and the two cases stay as
misses of the bench.
