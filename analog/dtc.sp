* dtc placeholder until the block is written
.subckt dtc VDD VSS REF EN DSIGN DT0 DT1 DT2 DT3 REFD
xdummy VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends dtc
