# DTC: REFD pulse while parked

In the first cut DSIGN drove the select logic directly. With EN low, x is parked high, so each unselected
unit's plate follows x to about 1.6 V through its MIM. A DSIGN edge then turned 17 or more units on, their
plates were pulled to VSS, and the charge drawn from x gave a 214 mV pulse on the parked REFD at tt. DSIGN
is now gated with EN in a NAND, so the sign is held at 0 while parked. REFD stays within 0.4 mV of VSS in
the park window at every corner and temperature. The EN device was also moved to the top of the pull-down
stack, so that REF edges cannot share the stack node's charge onto the drive node while EN is low. The parked
supply current is device leakage only, from 4.8 nA at ff and −40 °C to 2.6 uA at ff and 125 °C.
