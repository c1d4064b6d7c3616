* cp placeholder until the block is written
.subckt cp VDD VSS PUP PDN BUP BDN ACQ C0 C1 C2 C3 C4 C5 C6 IREF VCTRL
xdummy VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends cp
