# Pump: proportional cascode lines moving the units' shared drain

The proportional units steer through ten tops each way, whose gates take their on level from the
followers pcasc_p and pcasc_n. With 2 pF on each line, every decision kicked the line by about 12 mV and
the follower took most of a reference cycle to pull it back. The 100 bottoms' shared drain followed the
line by 3 mV within the cycle, and its 150 fF then carried about 20 nA, 6% of the lowest proportional
current, so the current into VPROP drifted from 319 to 337 nA within one up cycle and the up and down
charges differed by 5% (scratch transient at tt and 27 C). With 8 pF on each line the kick is about
3 mV and the drift current falls with the square of the capacitance. A line that returns gate charge at
every decision needs capacitance for its kick and a follower for its average (about 1 uA here).
