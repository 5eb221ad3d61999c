# Stage-3 flying capacitor above 1.95 V at 0.35 V (fixed)

## What was seen
With a 0.35 V input and a 1 uA load, the whole circuit put 1.996 V across a stage-3 flying capacitor of the pump at tt and 2.031 V at ss_cold in its first form, and 2.016 V and 2.032 V at commit 9137f0a. The secondary reached 1.0 V peak. The locked corners run 0.35 V only at ff_hot, where the secondary stays near 0.65 V, so the device_stress row passes there.

## Cause
The flying capacitor of the last stage sits between the secondary and a node that swings around the stage input, so it holds about (VIN + 2 VOUT)/3 plus the secondary amplitude. The amplitude grows with the input, and nothing in the oscillator bounds it. The doubler transistors see only the swing between the two flying nodes of a stage, at most 0.97 V in these runs.

## Fix
The last stage is its own leaf, `dbl3`. Each of its flying capacitors is two 3.6 pF MIM in series, which gives the 1.8 pF of the other stages, so the pump's current and the burst are unchanged. The middle nodes have no DC path of their own, so each is tied to the stage input through about 1.6 Mohm of res_xhigh_po (786 squares). No DC flows there in steady running, so the middle node settles at the stage input with a time constant of about 11 us. The capacitor on the secondary then holds about the stage input and the upper one the rest. The resistor body is on the stage input as well, because the middle node swings the full secondary amplitude against VSS. The stack costs four times the MIM area of a stage-3 capacitor pair (7200 um2 in place of 1800 um2).

With the stack, the stage-3 capacitors hold at most 1.462 V at tt and 1.407 V at ss_cold, and the pump's worst pair is a stage-2 flying capacitor at 1.596 V. The worst pair of the circuit is then XN of the drawn comparator against VSS, 1.931 V at both corners, so the row is met with 19 mV to spare. The design's 1.80 V is still missed there and on M33 and M34 of `ctl` (RPN against NEG, 1.829 V at tt and 1.886 V at ss_cold), which this change does not touch.

The stack leaves the typical burst almost as it was. At tt with 0.3 V and 5 uA, the input power is 157.45 uW against 157.32 uW before, at 13.38 V against 13.41 V per coulomb of steady bursts, with the time to regulation at 5.595 us and no runt. In `osc_restart` at tt and 0.3 V, the burst energy is 16.14 V per coulomb against 16.04 V, and 16.10 V with the same circuit and its capacitor instances listed in reverse order, so about 0.04 V of that difference is numerical scatter. Resistors of about 0.5, 1 and 20 Mohm gave 16.26, 16.18 and 16.21 V, with no trend, so 2 Mohm was kept. At ff_hot with 0.35 V and 5 uA, the stress is 1.826 V (1.827 V before) and the lowest VOUT in regulation 1.4132 V (1.4137 V before). At ss_cold with 0.25 V and 5 uA, where the amplitude bound lost regulation, the circuit regulates in 11.33 us with VOUT between 1.427 and 1.494 V. Under a stalled clock with 5 uA, the stress is 1.854 V at tt and 1.788 V at ss_cold, against 1.855 V and 1.790 V in the recorded whole run.

The MIM model has no plate capacitance to the substrate. The schematic puts the bottom plate of the upper capacitor and the top plate of the lower one on the middle node, so when the stage is drawn the middle node carries a bottom-plate parasitic of roughly 25 to 30 fF, under 1 % of its 7.2 pF, which shifts a few millivolts onto the lower capacitor. The extraction of a drawn pump has to confirm it.

An amplitude bound in `ctl` was tried first and withdrawn, because it lost regulation at ss_cold from 0.25 V with 5 uA (see Regulation lost at ss_cold from 0.25 V with the amplitude bound, and the attempts record).

## Run
`signoff sim signoff/weirboost.toml top --corner C --at vdd=0.35 --at iload=1u -j 1 --out build/signoff/s1_C`, C = tt and ss_cold, schematic, with the devices ranked by `python3 -m measure.stress_rank build/signoff/s1_C/spec/top/C_iload_1u_vdd_0.35`. The figures before the change come from the same command at commit 9137f0a (`base_C`). The cost was checked with `signoff sim signoff/weirboost.toml top --corner tt --at vdd=0.3 --at iload=5u -j 1 --out build/signoff/s1_tt5`, `signoff sim signoff/weirboost.toml top --corner ff_hot --at vdd=0.35 --at iload=5u -j 1 --out build/signoff/s1_ff5` and `signoff sim signoff/weirboost.toml osc_restart --corner tt --at vdd=0.3 -j 1 --out build/signoff/s1_restart_tt`, each repeated at commit 9137f0a for the figures before, and with `signoff sim signoff/weirboost.toml top --corner ss_cold --at vdd=0.25 --at iload=5u -j 1 --out build/signoff/s1_ss25` and `signoff sim signoff/weirboost.toml stall --corner C --at iload=5u -j 1 --out build/signoff/s1_stall_C`. The other resistors and the reversed instance order were scratch netlists run through the same restart command. All figures are schematic, with the extracted comparator core where the bench holds it.
