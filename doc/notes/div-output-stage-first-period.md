# Divider: first period after release one cycle long at ss and 125 C

With DIV taken through the three-stage output buffer that matches its rise to REFD, the div bench at
ss and 125 C (ring at 1596 MHz, schematic) counted N + 1 CK cycles in the first DIV period after RSTB
for every even N (N = 8 gave periods 9, 8, 8) and N in the later periods, so divide_ratio read 5. The
same bench gave 0 errors at tt, ss -40 C and ff at -40 and 125 C. The counting chain is unchanged,
so the first edge after release is the suspect: the two added stages delay DIV, and at the slowest
hot point that first edge may fall on the far side of a CK edge that the count uses. The cause is not
traced yet, and the next step is the div bench at ss 125 C with the old stage for comparison.
