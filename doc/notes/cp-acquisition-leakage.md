# Pump: acquisition bias lost to a leaking pull-up at ff and 125 C

At ff and 125 C the acquisition up current at the 4 nA code came out 0.05 uA instead of 1.2 uA. The
pull-up that parks the acquisition pmos gate at VDD while ACQ is low was a 0.84/0.15 um pfet_01v8. With
ACQ high its gate and source both sit at VDD, and at that corner it leaked 16.5 nA into the acquisition
diode, half of the diode's bias at that code. The pull-up is now 0.42/1 um, which leaks about 10 pA.
The pull-ups of the cascode gate switches and the buffer's acquisition tail switch use L = 0.5 um for
the same reason.
