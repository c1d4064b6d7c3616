# bias: VMID as the stiff return of R_P

## 1. Fault

R_P returns the pump's proportional current to VMID, so VMID carries ±I_P (up to 17 µA), switched
about 2 ns after each REF edge. The former buffer was a Miller-compensated two-stage amplifier with a
class-A PMOS output, whose output impedance rose to tens of kΩ above a few MHz, so VMID moved by a
sizeable share of I_P·R_P in every cycle and the ring's proportional step grew by 1.24 to 1.55 times.
The same buffer with a large capacitor on VMID would not do either, because in a run of equal
decisions the capacitor integrates I_P and the slow amplifier takes microseconds to pull it back,
which makes a second integral path.

## 2. Design

VMID is now held in three parts:

1. A decoupling bank of 64 MIM plates (102 pF at tt) on VMID, inside the bias block, so every bench
   that instantiates the block sees the load the buffer is compensated for. Under alternating
   decisions the bank alone keeps the cycle-averaged move near zero, since a capacitor's mean over
   an up cycle equals its mean over the next down cycle.
2. A super source follower drives the bank: an LVT NMOS follower (xnf) whose drain current is held by
   a weak-inversion PMOS copy of IREF (xpdx, xpfx), and a PMOS shunt (xpsh) that takes whatever VMID
   draws or returns. The sinks (one IREF copy and five ISC copies) hold the shunt near 55 µA at tt,
   so it still conducts with 17 µA pushed in, and the sink scales with ISC as the pump current does.
   The follower's local loop is what pulls a run of equal decisions back within a few cycles.
3. A slow trim amplifier (the former LVT NMOS pair and PMOS mirror, now with its inputs swapped for the
   non-inverting follower) sets the follower's gate from the divider tap. A plate of about 1.3 pF on its output
   sets its dominant pole well below the follower's bandwidth.

## 3. Attempts

Each attempt below was run in a design deck under build/ (not a bench): the bias block and the lf block
on the schematic with wire loads, with an ideal ±17 µA current into VPROP, first 20 alternating
decisions, then eight up and eight down. The figures are the cycle-averaged move of VMID.

| attempt | alternating, share of I_P·R_P | runs of equal decisions | where |
|---|---|---|---|
| follower, shunt W=20 L=0.35, follower current from a pgate copy (W=8 L=2) | 0.02% to 0.41% | up to +8.9 / -21 mV, back after about ten cycles | ff 125 °C |
| PMOS follower in its own well, NMOS shunt | -0.07% | trim amplifier railed (mo 0.03 V), VMID 60 mV above the tap | ss 1.71 V -40 °C |
| follower with a weak-inversion current source, shunt W=10 L=0.35, five ISC sinks (kept) | 0.11% | +2.6 / -3.8 mV, back within three to four cycles | ff 125 °C |

The first version failed at ff 125 °C because the pgate copy runs in strong inversion there (0.5 V of
overdrive) and entered triode once the follower's drain fell to 0.15 V below VDD, which collapsed the
follower's loop gain to about 6. The PMOS follower needed its gate 0.66 V below VMID at ss -40 °C,
below the trim amplifier's range. The kept version feeds the follower from a W=16 L=1 diode pair on
half of IREF, which stays in weak inversion, and sizes the shunt so that the follower keeps at least
about 0.18 V of drain-source voltage at ss 1.71 V -40 °C in the design deck.

## 4. Bias bench

The bias testbench (`signoff sim signoff/leajit.toml bias --corner C --at temp=T`, schematic with wire
loads) gives the figures below for the kept design, with the new V_SC network in place. vmid_load is
VMID's move under the bench's ±25 µA load steps, which reached 2.4 mV with the former buffer.

| corner | temp (°C) | startup (µs) | isc_err | isc_ripple | V_SC (V) | ISC (µA) | VMID (V) | vmid_load (mV) | power (µW) | CPU time |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 0.535 | +0.13% | 0.050% | 0.6351 | 10.45 | 0.8452 | 0.140 | 435 | 64 s |
| tt | 125 | 0.638 | +0.19% | 0.025% | 0.5960 | 9.82 | 0.8455 | 0.194 | 456 | 56 s |
| ss | -40 | 0.703 | -0.66% | 0.036% | 0.5970 | 11.85 | 0.8010 | 0.182 | 395 | 58 s |
| ss | 125 | 0.589 | -0.64% | 0.024% | 0.5557 | 11.04 | 0.8017 | 0.202 | 407 | 61 s |
| ff | -40 | 0.423 | +0.93% | 0.083% | 0.6703 | 9.04 | 0.8872 | 0.137 | 494 | 63 s |
| ff | 125 | 0.505 | +0.77% | 0.036% | 0.6305 | 8.49 | 0.8877 | 0.284 | 529 | 50 s |

The block now draws 395 to 529 µW, against 342 to 454 µW before, because the shunt runs near 55 µA
and the follower and its current source add two IREF halves. Both figures are over the 300 µW budget.
