# model: free run stalled at the hand-over

## What was seen

With the run level of the footer gate taken as a line in VOUT from the moment that ctl takes the gate over, the model's free run at tt stopped at VOUT = 0.67 V and never reached the power-good trip. At ss_cold the hand-over happened at VOUT = 0 V, and the free run never started.

## Cause

At tt the line puts the gate at 0.08 to 0.10 V right after the hand-over, on the foot of the pump's strength, where the model gives a few microamperes against a load of about 8 uA. The circuit escapes because its gate follows VH, which rises on its own, and in the model the margin of a microampere decided between a 1 us dip and a stall. At ss_cold the pull-up brings the gate to VIN over about 0.35 us, so the first sample already differed from the start level by more than the threshold, and ctl there first holds the gate at NEG for 1.9 us, which stops the tank (the free run of `benches/model/free_run.sp` at ss_cold).

## Fix

The fit finds the hand-over as the gate leaving VIN after it first reached 90 % of VIN, and keeps the stretch until the gate climbs back to VIN as a hold with its own length and mean level (T_HANDOVER and FG_HELD). The model holds the gate there for that long and only then follows the run level. The pull-up is a first-order lag with the time constant fitted from the area between VIN and the gate. The fitted model then regulates at 5.42 us at tt and 11.20 us at ss_cold against 5.60 and 11.33 us on the transistors.

## Run

`signoff sim signoff/weirboost.toml model --corner ss_cold` (schematic, extracted comparator), whose free-run raw file was refitted by hand with `measure.model.free_run_fit`, and the tt free run of the same deck run by hand.
