# Ring: V-to-I drain headroom with standard PMOS mirrors

The first bias lines used pfet_01v8 W=4 L=0.3 as the diode that sums the fixed and tuning currents. At
tt that device needs a source-gate voltage of about 1.08 V for 60 uA, so the summing node sat at 0.72 V.
The V-to-I source follows VCTRL at about 0.45 V below it, so above VCTRL of about 1.1 V the V-to-I device
would have been pushed into deep triode and the top of the control range lost. The diode, the NB branch
device and the top starving devices are now pfet_01v8_lvt, which the kit models only from L=0.35, so they
use L=0.35. The summing node now sits at 0.98 V with VCTRL at 1.3 V.
