# Stage-3 flying capacitor above 1.95 V at 0.35 V (open)

## What was seen
With a 0.35 V input and a 1 uA load, the whole circuit put 1.996 V across a stage-3 flying capacitor of the pump at tt and 2.031 V at ss_cold. The secondary reached 1.02 V peak. The locked corners run 0.35 V only at ff_hot, where the secondary stays near 0.65 V, so the device_stress row passes there.

## Cause
The flying capacitor of the last stage sits between the secondary and a node that swings around the stage input, about (VIN + 2 VOUT)/3 plus the secondary amplitude. The amplitude grows with the input, and nothing in the oscillator bounded it. The larger bursts at 0.35 V also lifted VOUT to 1.64 V.

## Fix
None kept. An amplitude bound in `ctl` was built and withdrawn, because it lost regulation at ss_cold from 0.25 V with 5 uA (VOUT ended at 1.360 V, see Regulation lost at ss_cold from 0.25 V with the amplitude bound). It worked as follows. Two regular-threshold NMOS devices (M64, M65) with their gates on SP and SN pull a detector node down on every secondary peak above about 0.68 V, and three inverters turn this into LIM. The source of M51 is no longer VH but FGS, which M73 ramps from VIN to VH in about 15 ns and M74 (native, to VIN) lowers again while LIM is high. The footer gate therefore settles where the peaks just reach the bound. The typical secondary at 0.3 V peaks at 0.64 V and stays below the detector, so the typical burst is left alone.

With the bound, the same runs give 1.918 V at tt and 1.910 V at ss_cold, still on the same capacitor, with VOUT at most 1.592 V. The largest secondary peak of the restart bursts at 0.35 V fell from 0.827 V to 0.803 V at tt and from 0.843 V to 0.810 V at ss_cold. The bound overshoots because the tank envelope rises from 0.15 V to 0.8 V in about 15 ns, faster than the detector and the footer gate can follow, so the design's 1.80 V is not reached. A lower detector threshold would hold the secondary nearer 0.6 V, but it bounds the typical burst at 0.3 V too, and an early version that did so raised the burst energy at tt from 16.0 V to 23.4 V per coulomb.

Splitting the stage-3 capacitor into two in series would halve its voltage, but it leaves the doubler devices to see the full swing and needs a DC path for the middle node.

## Run
`signoff sim signoff/weirboost.toml top --corner C --at vdd=0.35 --at iload=1u -j 1 --out build/signoff/a8_top_C`, C = tt and ss_cold, schematic. The peaks come from `signoff sim signoff/weirboost.toml osc_restart --corner C --at vdd=0.35 -j 1` (`sec_peak_v`).
