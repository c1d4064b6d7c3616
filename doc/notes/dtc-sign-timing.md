# DTC: select changes while REF is low

A run at tt with DSIGN moved to 1 ns after the falling edge of REF put a 1.75 V pulse on REFD and gave
dt_min of −0.9 ps. While x is high, a selected unit holds 9.2 fF at the full supply and an unselected one
holds almost nothing, so any change of selection moves that charge through x. While x is low, both hold
none and the change is quiet (REFD moves by at most 2.8 mV in the testbench). DSIGN and DT3..DT0 must
therefore change while REF is high, after REFD has risen, which is at most 200 ps after the REF edge (ss,
−40 °C). The testbench changes them 0.95 ns after the REF edge, and a run at tt with the change 0.25 ns
after the edge gave the same steps within 0.01 ps. The logic's flops for DSIGN and DT must be clocked on the
rising edge of REF to meet this.
