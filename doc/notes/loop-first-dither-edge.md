# Loop bench: dt from the short run read 6.5 ps

ICP is set from dt as the short trim run measures it, and the first such run gave dt = 6.52 ps at tt,
where the main run of the same deck read 8.54 ps and the earlier 390-cycle run 9.09 ps. The delays of
the eight REFD edges of the short run were 159.2, 156.4, 138.1, 156.3, 138.1, 156.4, 138.1 and 156.4 ps,
alternating with DSIGN. The first edge follows 100 ns with DSIGN low and comes 21 ps later than every
later edge of its sign, and with four edges of each sign it moved the mean by 5 ps.

dt now leaves out the first edge of each sign, in the short run and in the main run alike. The short run
then reads 9.07 ps at tt. The late first edge is the DTC's start-up and is not seen once the dither runs.
