# The sign bit alone moved the offset

## What was seen
With no magnitude bit set, switching T4 from low to high moved the offset by 2.8 mV at VOUT = 1.05 V and by 0.7 mV at 1.7 V (ff_hot, mismatch off). Every sample whose search set T4 therefore carried a 2 mV error from the search supply to the rail, on top of the half step.

## Cause
Each capacitor plate was driven by NAND(bit, side select). With the bit low, the plate was held at VDD through one PMOS on one side of the array and through two PMOS on the other, and T4 swapped the sides. The falling integrating node pulls on the plates through the overlap and channel capacitance, so the plates bounced by different amounts on the two sides. The PMOS is weakest at the search supply, so the error was largest there.

## Fix
Each plate is now driven by an inverter from NOR(inverted bit, side select). A plate is held by exactly one PMOS when off and one NMOS when on, whatever T4 is, and T4 with no bit set no longer moves the offset (2.17 mV at 1.05 V and 1.23 mV at 1.7 V for either value).

## Run
A direct deck that bisects the offset with T4 low and high at code 0, at ff_hot with mismatch off, on the schematic netlist of `cmp` and `calsw`.
