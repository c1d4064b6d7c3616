* div placeholder until the block is written
.subckt div VDD VSS CK RSTB N0 N1 N2 N3 N4 DIV
xdummy VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends div
