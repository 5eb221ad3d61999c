<!-- copied by make record from build/signoff/weirboost/spec/table.md, written by signoff run -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| The oscillator, loaded by its transformers and pump, reaches steady amplitude from an open-circuit input of 0.25 V behind 2 ohm: the single-ended primary amplitude, printed only once the envelope has held within 2% for 50 cycles. Schematic transistors. | at least 0.05 | 0.16252 | V | ff_hot vdd=0.25 | 0.16252 | 0.19204 | met on the schematic |
| Whole circuit with the calibration logic acting: time from a 0.3 V input step to the moment after which calibration is done and VOUT stays within 1.40 to 1.70 V to the end of the run. | at most 15 | 7.0772 | us | ff_hot iload=5u vdd=0.3 | 4.8206 | 7.0772 | met on the schematic |
| Lowest VOUT after regulation, over a run that holds at least three bursts, into 10 pF \|\| 1 Mohm plus the load current. | at least 1.4 | 1.4151 | V | ff_hot iload=5u | 1.4151 | 1.4266 | met on the schematic |
| Highest VOUT after regulation, same runs as vout_low. | at most 1.7 | 1.5442 | V | ff_hot iload=5u | 1.4746 | 1.5442 | met on the schematic |
| Magnitude of the comparator's input offset after the trim search, at VOUT = vreg and a 0.6 V common mode, over fixed-seed mismatch samples; judged on the extracted comparator, trim array and latch once they are drawn. | at most 4 | 3.555 | mV | ff_hot sample 12 | 0.039 | 3.555 | met on the schematic |
| Time from the enable edge to 90% of the steady primary amplitude, worst of several bursts, oscillator loaded by its transformers, pump and a charged reservoir. | at most 300 | 36.44 | ns | ff_hot vdd=0.3 | 19.58 | 36.44 | met on the schematic |
| Largest voltage across any terminal pair (drain, gate, source, bulk; both plates) of any device of the IP, over cold start and regulation. | at most 1.95 | 1.8025 | V | tt iload=1u | 1.7405 | 1.8025 | met on the schematic |
| Average power into VIN over whole burst periods of steady regulation, 0.3 V input, 5 uA load. | at most 100 | 122.5 | uW | tt iload=5u vdd=0.3 | 122.5 | 122.5 | missed on the schematic |
| Whole circuit on transistors, logic acting: mean VOUT over steady regulation after a cold start. | at least 1.4, at most 1.7 | 1.4794 | V | tt iload=1u | 1.4794 | 1.48 | met on the schematic |
| The main function at every corner. | at least 1.4, at most 1.7 | 1.4524 | V | ss_cold iload=5u | 1.4524 | 1.482 | met on the schematic |
| VOUT at which the power-good output rises, on a slow VOUT ramp. | at least 1.1, at most 1.4 | 1.3311 | V | ss_cold | 1.1787 | 1.3311 | met on the schematic |
| Rising trip minus falling trip. | at least 10 | 164.74 | mV | ff_hot | 164.74 | 209.47 | met on the schematic |
| Start-up: highest power-good output voltage while VOUT rises from 0 to 50 mV below the rising trip. | at most 0.2 | 0.087602 | V | ss_cold | 0.039935 | 0.087602 | met on the schematic |
| \|model - transistors\| / transistors of the time to regulation, at the same corner, the model's parameters taken from block simulations made in the same run. | at most 20 | 12.249 | % | ff_hot | 5.171 | 12.249 | met on the schematic |
| Failed checks of the calibration logic's self-checking bench around the model. | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs that are unknown (x or z) after reset. | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed calibration logic over the slow and fast corners, 5% derate. | at least 0 | 194.76 | ns | tt | 194.76 | 194.76 | met |
| Worst hold slack of the routed calibration logic over the slow and fast corners, 5% derate. | at least 0 | 0.11 | ns | tt | 0.11 | 0.11 | met |
| Routing violations left after detailed routing of the calibration logic. | at most 0 | 0 |  | tt | 0 | 0 | met |
| Oscillation from 0.2 V at typical. | at least 0.05 | 0.14872 | V | tt vdd=0.2 | 0.14872 | 0.14872 | met on the schematic (stretch) |
| Regulation within 5 us at typical. | at most 5 | 4.8615 | us | tt iload=5u vdd=0.3 | 4.8206 | 4.8615 | met on the schematic (stretch) |
| Report: the same samples' offset magnitude before trim. | no limit | 3.516 | mV | tt sample 1 | 0.078 | 19.453 | measured on the schematic (stretch) |
| Whole circuit with the calibration logic acting: time from a 0.25 V input step to the moment after which calibration is done and VOUT stays within 1.40 to 1.70 V to the end of a 24 us run, 5 uA load. Schematic transistors. | at most 15 |  | us |  |  |  | not measured |
| Regulation time from a 0.25 V input with 5 uA at ss_cold, as start_025 at the other corners. | at most 15 | 11.31 | us | ss_cold iload=5u | 11.31 | 11.31 | met on the schematic |
| Largest voltage across any terminal pair of any device over cold start and regulation at the top of the input range, where the stage-3 flying capacitors of the pump see the stage input plus a secondary of about 1.0 V peak. The 1 uA load gives the longest gaps and the highest VOUT. Schematic transistors. | at most 1.95 | 1.8562 | V | tt iload=1u vdd=0.35 | 1.8392 | 1.8562 | met on the schematic |
| Lowest VOUT of the real-number model's cold start at 5 uA, from 3 us after calibration ends to the end of a 50 us record, with every parameter fitted from block simulations of the same corner in the same run. Model. | at least 1.4 | 1.439 | V | ff_hot | 1.439 | 1.4475 | met on the schematic |
| Highest VOUT of the same model record as model_vout_low. Model. | at most 1.7 | 1.5926 | V | ff_hot | 1.5055 | 1.5926 | met on the schematic |
| Largest voltage across any terminal pair of any device while the clock stops high for 3 us, right at the start of a burst, and then low for 3 us, with a 30 uA load step ahead of the stops. The burst under the high stop runs until CLKD ends it. Schematic transistors. | at most 1.95 | 1.806 | V | tt iload=5u | 1.7306 | 1.806 | met on the schematic |
| Current drawn by the feedback divider at VOUT = 1.70 V; the specification allows at most 200 nA. | at most 200 | 150.95 | nA | ff_hot | 111.57 | 150.95 | met on the schematic |
| Errors of a whole search through d_cosim and kit-transistor inverters against a comparator stand-in with a known offset. | at most 0 | 0 |  | tt | 0 | 0 | met |
| Delay of the power-good output after VOUT crosses the rising trip on a 1.1 V/us ramp, the free run's fastest rise. | at most 100 | 97.4 | ns | ff_hot | 62.7 | 97.4 | met on the schematic |
| Pump current while running (I_on) at VOUT = 1.45 V from a 0.25 V input, mean over the settled part of each burst with both footers as in regulation. It sets the recovery to 1.45 V after the search from the lowest input. Schematic transistors. | at least 150 | 58.435 | uA | ff_hot vdd=0.25 vreg=1.45 | 58.435 | 155.14 | missed on the schematic |
| Charge that the burst footer's driver in ctl takes from VOUT into FGB over one burst period, the drain current of its output PMOS integrated from the enable edge. VOUT is held at the corner's vreg. Schematic transistors. | at most 1.5 | 1.4643 | pC | ff_hot vdd=0.3 | 1.1863 | 1.4643 | met on the schematic |
| On-resistance of the burst footer with its gate at VOUT = 1.40 V and 20 mV from drain to source, from an operating point of a copy of the same size beside the circuit. Schematic transistors. | at most 2.5 | 2.3147 | ohm | ff_hot vdd=0.3 | 2.2181 | 2.3147 | met on the schematic |
| Drain current of the burst footer with its gate at VSS and 0.35 V, the top of the input range, from drain to source, from an operating point of a copy of the same size beside the circuit. It adds to the stopped input current. Schematic transistors. | at most 2 | 0.032744 | uA | ff_hot vdd=0.3 | 2.0106e-05 | 0.032744 | met on the schematic |
| Current that ctl takes from VOUT over the last 10 us of a 20 us gap between bursts, with the clock running and CLK unloaded. Schematic transistors. | at most 0.25 | 0.16276 | uA | tt vdd=0.3 | 0.16276 | 0.16276 | met on the schematic |
| Largest settled differential secondary amplitude of a burst at the top of the input range. The burst footer must not swing the secondary above what the native footer alone gave, 0.81 V. Schematic transistors. | at most 0.81 | 0.84102 | V | ss_cold vdd=0.35 | 0.82642 | 0.84102 | missed on the schematic |
| Input current of the stopped oscillator at the end of a 20 us gap after the last burst, the longest gap of regulation, with the footer gate at NEG. A stopped tank that leaks keeps the pump running towards its open-circuit voltage. Schematic transistors. | at most 5 | 1.9093 | uA | ff_hot vdd=0.3 | 0.0023823 | 1.9093 | met on the schematic |
| Input energy per net coulomb delivered to VOUT over whole bursts, the start of the tank and the footer gate charge included. 7.9 uA from VOUT at 12 V plus 1.5 uW of load keeps the input power under 100 uW. | at most 12 | 14.323 | V | tt vdd=0.3 | 14.323 | 14.323 | missed on the schematic |
| Footer gate pulses shorter than half a burst (62.5 ns, counted above 0.4 V, with ringing within 10 ns of a pulse counted as part of it) after the loop first reaches its trip. A burst must start on the decision of its own clock edge, because the level left from the previous edge opens a runt that costs input energy and charge from NEG. Schematic transistors. | at most 0 | 0 |  | tt iload=1u | 0 | 0 | met on the schematic |
| Current that the IP itself takes from VOUT in steady regulation (every block on VOUT but the divider: cmp, ctl, pgd, calsw and nbias), averaged over whole burst periods from zero-volt probes on each block's VOUT pin. The burst footer's gate charge is inside the ctl probe. Each microampere costs 12 to 13 uW at the input. | at most 1 | 2.007 | uA | tt iload=5u vdd=0.3 | 2.007 | 2.007 | missed on the schematic |
| Current that the comparator with its trim and its trim-input inverters takes from VOUT in steady regulation, from the probe on its VOUT pin. | at most 0.5 | 1.132 | uA | tt iload=5u vdd=0.3 | 1.132 | 1.132 | missed on the schematic |
| Current that ctl takes from VOUT in steady regulation, bursts included, less the charge of the burst footer's gate, which burst_footer_charge holds: the clock buffer, CLKD, the burst gate, the footer drivers' own stages and VH. | at most 0.25 | 0.4166 | uA | tt iload=5u vdd=0.3 | 0.4166 | 0.4166 | missed on the schematic |
| Current that the power-good detector takes from VOUT in steady regulation, its divider and pull-up and whatever PG feeds in osc and ctl, from the probe on its VOUT pin. | at most 0.15 | 0.1423 | uA | tt iload=5u vdd=0.3 | 0.1423 | 0.1423 | met on the schematic |
| Current that calsw, with the inverter that reads CAL from the logic, takes from VOUT in steady regulation. The inverters that read the trim code sit inside cmp and count in cmp_current. | at most 0.1 | 1.679e-05 | uA | tt iload=5u vdd=0.3 | 1.679e-05 | 1.679e-05 | met on the schematic |
| Rise of VOUT within 500 ns of the PG edge, which ends the free run. The limit is the figure of the circuit with one native footer (12.53 mV, signoff sim top at tt, 0.3 V, 5 uA, extracted comparator and schematic elsewhere), so that the split footer stops the free run no later. | at most 12.54 | 0 | mV | tt iload=5u vdd=0.3 | 0 | 0 | met on the schematic |
| As pg_overshoot_tt, at ss_cold, where the circuit with one native footer gave 94.71 mV. | at most 94.72 | 0 | mV | ss_cold iload=5u vdd=0.3 | 0 | 0 | met on the schematic |
| As pg_overshoot_tt, at ff_hot, where the circuit with one native footer gave 0.00 mV: VOUT never rose past its level at the PG edge. | at most 0.01 | 0 | mV | ff_hot iload=5u vdd=0.3 | 0 | 0 | met on the schematic |
| Mean input current during the trim search, from 300 ns after the PG edge, once the free run has rung down, to the DONE edge. The search holds the oscillator off, so the input may draw no more than the stopped oscillator that osc_stop_current allows. A start footer that opens again draws milliamperes without the tank swinging. Schematic transistors. | at most 5 | 0.6949 | uA | ff_hot iload=1u vdd=0.3 | -0.01776 | 0.6949 | met on the schematic |
| As search_current, from the 0.35 V input of ff_hot with 5 uA, the top run that vout_low and vout_high make. | at most 5 | 0.5795 | uA | ff_hot iload=5u | 0.5795 | 0.5795 | met on the schematic |
| Largest tank swing during the trim search, over the window of search_current: half the differential peak-to-peak of DP - DN in 30 ns windows. A stopped tank swings only what the clock edges couple in. Schematic transistors. | at most 10 | 0.02 | mV | ss_cold iload=5u vdd=0.3 | 0 | 0.02 | met on the schematic |
| As search_swing, from the 0.35 V input of ff_hot with 5 uA. | at most 10 | 0 | mV | ff_hot iload=5u | 0 | 0 | met on the schematic |
