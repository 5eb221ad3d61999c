<!-- written by runs/crossings/run.sh: signoff sim runs/crossings/crossings.toml top --corner ss_lowrc -j 1 --samples 0 --out build/crossings/top_ss_lowrc_035 --at vdd=0.35 --at iload=1u (failed) -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit with the calibration logic acting: time from a 0.3 V input step to the moment after which calibration is done and VOUT stays within 1.40 to 1.70 V to the end of the run. | at most 15 | 4.504 | us | ss_lowrc iload=1u vdd=0.35 | 4.504 | 4.504 | met on the schematic |
| Lowest VOUT after regulation, over a run that holds at least three bursts, into 10 pF \|\| 1 Mohm plus the load current. | at least 1.4 | 1.4281 | V | ss_lowrc iload=1u vdd=0.35 | 1.4281 | 1.4281 | met on the schematic |
| Highest VOUT after regulation, same runs as vout_low. | at most 1.7 | 1.6559 | V | ss_lowrc iload=1u vdd=0.35 | 1.6559 | 1.6559 | met on the schematic |
| Largest voltage across any terminal pair (drain, gate, source, bulk; both plates) of any device of the IP, over cold start and regulation. | at most 1.95 | 1.9775 | V | ss_lowrc iload=1u vdd=0.35 | 1.9775 | 1.9775 | missed on the schematic |
| Average power into VIN over whole burst periods of steady regulation, 0.3 V input, 5 uA load. | at most 100 | 53.412 | uW | ss_lowrc iload=1u vdd=0.35 | 53.412 | 53.412 | met on the schematic |
| Whole circuit on transistors, logic acting: mean VOUT over steady regulation after a cold start. | at least 1.4, at most 1.7 | 1.5316 | V | ss_lowrc iload=1u vdd=0.35 | 1.5316 | 1.5316 | met on the schematic |
| The main function at every corner. | at least 1.4, at most 1.7 | 1.5316 | V | ss_lowrc iload=1u vdd=0.35 | 1.5316 | 1.5316 | met on the schematic |
| Regulation within 5 us at typical. | at most 5 | 4.504 | us | ss_lowrc iload=1u vdd=0.35 | 4.504 | 4.504 | met on the schematic (stretch) |
| Regulation time from a 0.25 V input with 5 uA at ss_cold, as start_025 at the other corners. | at most 15 | 4.504 | us | ss_lowrc iload=1u vdd=0.35 | 4.504 | 4.504 | met on the schematic |
| Largest voltage across any terminal pair of any device over cold start and regulation at the top of the input range, where the stage-3 flying capacitors of the pump see the stage input plus a secondary of about 1.0 V peak. The 1 uA load gives the longest gaps and the highest VOUT. Schematic transistors. | at most 1.95 | 1.9775 | V | ss_lowrc iload=1u vdd=0.35 | 1.9775 | 1.9775 | missed on the schematic |
| Footer gate pulses shorter than half a burst (62.5 ns, counted above 0.4 V, with ringing within 10 ns of a pulse counted as part of it) after the loop first reaches its trip. A burst must start on the decision of its own clock edge, because the level left from the previous edge opens a runt that costs input energy and charge from NEG. Schematic transistors. | at most 0 | 0 |  | ss_lowrc iload=1u vdd=0.35 | 0 | 0 | met on the schematic |
