# Trim steps shrink along the code at ff_hot (open)

## What was seen
At ff_hot (VOUT = 1.7 V) the first step of the array (T0 alone) moved the offset by 5.7 to 7.7 mV, T1 alone by 12.4 mV and the whole array by 55.6 mV, an average of 3.7 mV. A code found at 1.05 V, where the step is about 15% smaller, then over-corrects, and one of five samples kept 9.8 mV after trim.

## Cause
The full array is comparable to the capacitance of XP and XN, so the offset grows more slowly than the switched capacitance (roughly as the logarithm of the capacitance ratio). The native capacitors also stay partly inverted in their off state at 70 °C, which adds to the node.

## What was tried
A fixed MIM capacitor of about 28 fF on each integrating node with 0.8 µm capacitors made the array linear at ff_hot (2.8 mV for T0, 5.4 mV for T1). With 20 fF the average step fell to 1.2 to 1.6 mV at ss_cold (range 18 to 24 mV) and the VOUT-side current rose to 0.5 µA at tt and 0.7 µA at ff_hot, so it was taken out again.

## Next step
The step must spread less between the corners before the array can be made linear with a fixed node capacitance. The input pair's overdrive sets the step, so a trim that scales with it (for example capacitors referred to the tail node) is the likely way forward.

## Run
`signoff sim build/dev/cmp.toml cmp_trim --corner ff_hot --samples 5`, and a direct deck of the step at codes 0, 1, 2 and 15 at the same corner.

## Later change
The array now sits on OUTN and OUTP with W doubled at L = 0.9 (see Trim step grew with VOUT on the integrating nodes). At ff_hot with mismatch off, T0 alone moves the offset by 3.98 mV at 1.05 V and 4.22 mV at 1.7 V, and the whole code by 2.72 and 2.65 mV a step, so the array is still compressive by about 1.5 times. It no longer matters much, because the step at the two supplies now agrees within 8% and most codes are 2 or less.
