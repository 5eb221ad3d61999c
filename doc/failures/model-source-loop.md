# model: zero-delay loop through the source resistance

## What was seen

The first cold start of the real-number model never left time 0. vvp ran at full load with an empty record.

## Cause

VIN was computed from the input current through the 2 ohm source, and the input current from VIN, both in `always @*` blocks of real variables. Each update moved the other by a fraction of a microvolt, so the two blocks kept waking each other without ever settling.

## Fix

The input current is a state of `wb_input_power`, updated once per analog step from the VIN of the step before. VIN itself stays combinational. The step is 1 ns, against a source time constant that the 2 ohm and the tank never make shorter than tens of nanoseconds.

## Run

`vvp -n` on a scratch compile of model/weirboost_model.sv and model/weirboost_tb.sv with hand-set parameters, outside the project.
