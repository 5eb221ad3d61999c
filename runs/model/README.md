# Model records

`records_tt.md`, `records_ss_cold.md` and `records_ff_hot.md` are the tables of `make records` (`runs/model/run.sh`), which runs `signoff sim runs/model/records.toml records --corner C` for each corner. Each run fits the real-number model from the block simulations of its corner, with the extracted comparator core and every other block schematic, adds free runs at 0.25 and 0.35 V to fit how the pump and the tank scale with VIN, and records 3.5 ms of the model. The first line of each table names the command and whether it ran. All three were made from the sources of commit 4749e0c, and every figure in them is from the model.

The records step the load between 1 and 5 uA and the input between 0.25 and 0.35 V every 500 us, after a cold start at the corner's own input. Each segment's figures are taken over its last 400 us.

At ff_hot the model loses regulation from 0.25 V, with VOUT near 1.11 V and 940 to 980 uW drawn at the input, as the transistor start bench does there (start_025 in the pending list).
