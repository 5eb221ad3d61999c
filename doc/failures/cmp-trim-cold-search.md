# Trim found cold over-corrects hot (open)

## What was seen
With the search at 0 °C and the residual at 70 °C on ss silicon, one of 30 samples kept 4.34 mV of offset after trim, against the 4 mV of offset_trimmed. The next largest was 3.01 mV. That sample had 13.8 mV of offset at the search (0 °C, 1.05 V) and took code +8, T3 alone. At 70 °C and VOUT = 1.40 V its untrimmed offset was 13.2 mV, T3 alone moved it by 17.5 mV to −4.34 mV, and the whole array moved it by 27.5 mV. T3 thus carried 64% of the range where its weight is 8 of 15 (53%). At the search T3 alone had moved the offset by less than 13.8 mV, since the search kept it. On ff silicon the same crossing stayed within 3.56 mV over its 30 samples.

## Cause
The array is compressive (see Trim steps shrink along the code at ff_hot), so the largest capacitor moves the offset by more than its share. Its effect also grows from the cold search at 1.05 V to the hot use at vreg, by at least 27% in this sample. A code with T3 set then over-corrects by more than one step.

## Fix
None yet. The trim array and the search belong to the comparator circuit. A step that tracks temperature, or an array made linear (the next step of the note above), would bound the error of a large code.

## Run
`runs/crossings/run.sh cmp_trim_ss_search_cold`, which runs `signoff sim runs/crossings/crossings.toml cmp_trim --corner ss_search_cold -j 1 --samples 30 --out build/crossings/cmp_trim_ss_search_cold` on the extracted core and the schematic of calsw. The table is runs/crossings/cmp_trim_ss_search_cold.md, and the sample's figures are in its run folder (sample 4).
