<!-- copied by make record from build/signoff/weirboost/spec/table.md, written by signoff run -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| The oscillator, loaded by its transformers and pump, reaches steady amplitude from an open-circuit input of 0.25 V behind 2 ohm: the single-ended primary amplitude, printed only once the envelope has held within 2% for 50 cycles. Schematic transistors. | at least 0.05 | 0.16349 | V | ff_hot vdd=0.25 | 0.16349 | 0.19301 | met on the schematic |
| Whole circuit with the calibration logic acting: time from a 0.3 V input step to the moment after which calibration is done and VOUT stays within 1.40 to 1.70 V to the end of the run. | at most 15 | 7.3381 | us | ff_hot iload=1u vdd=0.3 | 5.311 | 7.3381 | met on the schematic |
| Lowest VOUT after regulation, over a run that holds at least three bursts, into 10 pF \|\| 1 Mohm plus the load current. | at least 1.4 | 1.4132 | V | ff_hot iload=5u | 1.4132 | 1.4269 | met on the schematic |
| Highest VOUT after regulation, same runs as vout_low. | at most 1.7 | 1.5599 | V | tt iload=1u | 1.4941 | 1.5599 | met on the schematic |
| Magnitude of the comparator's input offset after the trim search, at VOUT = vreg and a 0.6 V common mode, over fixed-seed mismatch samples; judged on the extracted comparator, trim array and latch once they are drawn. | at most 4 | 3.555 | mV | ff_hot sample 12 | 0.039 | 3.555 | met on the schematic |
| Time from the enable edge to 90% of the steady primary amplitude, worst of several bursts, oscillator loaded by its transformers, pump and a charged reservoir. | at most 300 | 34.06 | ns | ss_cold vdd=0.3 | 28.62 | 34.06 | met on the schematic |
| Largest voltage across any terminal pair (drain, gate, source, bulk; both plates) of any device of the IP, over cold start and regulation. | at most 1.95 | 1.8604 | V | tt iload=1u | 1.7951 | 1.8604 | met on the schematic |
| Average power into VIN over whole burst periods of steady regulation, 0.3 V input, 5 uA load. | at most 100 | 157.45 | uW | tt iload=5u vdd=0.3 | 157.45 | 157.45 | missed on the schematic |
| Whole circuit on transistors, logic acting: mean VOUT over steady regulation after a cold start. | at least 1.4, at most 1.7 | 1.4814 | V | tt iload=5u | 1.4814 | 1.4837 | met on the schematic |
| The main function at every corner. | at least 1.4, at most 1.7 | 1.4573 | V | ss_cold iload=5u | 1.4573 | 1.4837 | met on the schematic |
| VOUT at which the power-good output rises, on a slow VOUT ramp. | at least 1.1, at most 1.4 | 1.3285 | V | ss_cold | 1.1774 | 1.3285 | met on the schematic |
| Rising trip minus falling trip. | at least 10 | 158.16 | mV | ff_hot | 158.16 | 203.15 | met on the schematic |
| Start-up: highest power-good output voltage while VOUT rises from 0 to 50 mV below the rising trip. | at most 0.2 | 0.059082 | V | ss_cold | 0.022169 | 0.059082 | met on the schematic |
| \|model - transistors\| / transistors of the time to regulation, at the same corner, the model's parameters taken from block simulations made in the same run. | at most 20 | 2.591 | % | tt | 0.956 | 2.591 | met on the schematic |
| Failed checks of the calibration logic's self-checking bench around the model. | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs that are unknown (x or z) after reset. | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed calibration logic over the slow and fast corners, 5% derate. | at least 0 | 194.76 | ns | tt | 194.76 | 194.76 | met |
| Worst hold slack of the routed calibration logic over the slow and fast corners, 5% derate. | at least 0 | 0.11 | ns | tt | 0.11 | 0.11 | met |
| Routing violations left after detailed routing of the calibration logic. | at most 0 | 0 |  | tt | 0 | 0 | met |
| Oscillation from 0.2 V at typical. | at least 0.05 | 0.14955 | V | tt vdd=0.2 | 0.14955 | 0.14955 | met on the schematic (stretch) |
| Regulation within 5 us at typical. | at most 5 | 5.595 | us | tt iload=5u vdd=0.3 | 5.311 | 5.595 | missed on the schematic (stretch) |
| Report: the same samples' offset magnitude before trim. | no limit | 3.516 | mV | tt sample 1 | 0.078 | 19.453 | measured on the schematic (stretch) |
| Whole circuit with the calibration logic acting: time from a 0.25 V input step to the moment after which calibration is done and VOUT stays within 1.40 to 1.70 V to the end of a 24 us run, 5 uA load. Schematic transistors. | at most 15 |  | us |  |  |  | not measured |
| Regulation time from a 0.25 V input with 5 uA at ss_cold, as start_025 at the other corners. | at most 15 | 11.332 | us | ss_cold iload=5u | 11.332 | 11.332 | met on the schematic |
| Largest voltage across any terminal pair of any device over cold start and regulation at the top of the input range, where the stage-3 flying capacitors of the pump see the stage input plus a secondary of about 1.0 V peak. The 1 uA load gives the longest gaps and the highest VOUT. Schematic transistors. | at most 1.95 | 1.9311 | V | tt iload=1u vdd=0.35 | 1.9306 | 1.9311 | met on the schematic |
| Lowest VOUT of the real-number model's cold start at 5 uA, from 3 us after calibration ends to the end of a 50 us record, with every parameter fitted from block simulations of the same corner in the same run. Model. | at least 1.4 | 1.4352 | V | ff_hot | 1.4352 | 1.4443 | met on the schematic |
| Highest VOUT of the same model record as model_vout_low. Model. | at most 1.7 | 1.5517 | V | tt | 1.4844 | 1.5517 | met on the schematic |
| Largest voltage across any terminal pair of any device while the clock stops high for 3 us, right at the start of a burst, and then low for 3 us, with a 30 uA load step ahead of the stops. The burst under the high stop runs until CLKD ends it. Schematic transistors. | at most 1.95 | 1.8937 | V | tt iload=5u | 1.8236 | 1.8937 | met on the schematic |
| Current drawn by the feedback divider at VOUT = 1.70 V; the specification allows at most 200 nA. | at most 200 | 150.95 | nA | ff_hot | 111.57 | 150.95 | met on the schematic |
| Errors of a whole search through d_cosim and kit-transistor inverters against a comparator stand-in with a known offset. | at most 0 | 0 |  | tt | 0 | 0 | met |
| Delay of the power-good output after VOUT crosses the rising trip on a 1.1 V/us ramp, the free run's fastest rise. | at most 100 | 75.4 | ns | ff_hot | 45.6 | 75.4 | met on the schematic |
| Input current of the stopped oscillator at the end of a 20 us gap after the last burst, the longest gap of regulation, with the footer gate at NEG. A stopped tank that leaks keeps the pump running towards its open-circuit voltage. Schematic transistors. | at most 5 | 3.7543 | uA | ff_hot vdd=0.3 | 0.0024978 | 3.7543 | met on the schematic |
| Input energy per net coulomb delivered to VOUT over whole bursts, the start of the tank and the footer gate charge included. 7.9 uA from VOUT at 12 V plus 1.5 uW of load keeps the input power under 100 uW. | at most 12 | 16.138 | V | tt vdd=0.3 | 16.138 | 16.138 | missed on the schematic |
| Footer gate pulses shorter than half a burst (62.5 ns, counted above 0.4 V, with ringing within 10 ns of a pulse counted as part of it) after the loop first reaches its trip. A burst must start on the decision of its own clock edge, because the level left from the previous edge opens a runt that costs input energy and charge from NEG. Schematic transistors. | at most 0 | 0 |  | tt iload=1u | 0 | 0 | met on the schematic |
