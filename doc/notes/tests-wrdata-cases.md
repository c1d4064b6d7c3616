# Tests: wrdata case without vector names

The case for a file written without `wr_vecnames` first held a data row starting with time 0 and a node
at 0 V. read_wrdata then refused it as a file that names a vector twice, so the test passed for the wrong
reason and hid the fault it was written for. The cause is that the first data row is taken as the header,
and two equal numbers in it look like a repeated name. The case now starts with unequal values (0 s,
1.8 V and 0.9 V), as a ring node at mid-supply would, and read_wrdata returns its numbers as vector names
without an error. The test is kept as an expected failure until read_wrdata refuses a numeric header.
