# model: burst share taken at vreg

## What was seen

A whole signoff run (`.ci/run` in a fresh clone, of an earlier version of the model that is not in the history) missed model_agreement and model_vout_low at ff_hot. The model regulated at 15.14 us against 5.11 us on the transistors, and its VOUT fell to 1.390 V at the start of every burst.

## Cause

Two terms of the burst, both fitted in osc_restart at VOUT = vreg, did not hold elsewhere. The pump's share in a burst (K_BURST, the burst charge of osc_restart over the model's) was 0.73 at ff_hot, taken at 1.70 V. After the search the transistor bursts lift VOUT from 1.09 V by 0.11 to 0.15 V each, which is the free run's charge, while the model with the share lifted it by 0.03 V a clock. The footer gate charge (13.3 pC at ff_hot) was taken from VOUT in the first step of the burst, which put a 48 mV step on 277 pF before the pump started.

## Fix

The share is left out, so a burst passes the free-run fit's current at its VOUT. The gate charge is drawn off with its mean delay in osc_restart (94 to 116 ns, TAU_GATE), as VH refills through its diode. With the same fitted parameters the model regulates at 5.45, 11.44 and 5.19 us against 5.59, 11.33 and 5.11 us on the transistors, and its lowest VOUT is 1.434 V at ff_hot.

## Run

The whole `.ci/run` in a fresh clone of that earlier version, whose model run folders were rerun by hand with the fitted parameters and each variant of the model (schematic transistors with the extracted comparator core, and the model).
