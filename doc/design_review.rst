Design review
=============

The plan was reviewed before any circuit existed, by reviewers who read only the requirement and the plan and worked concrete cases by hand. A second reading of the plan later added the cases S1 to S4. The first whole circuit was then read as netlists and waveforms, with the top run repeated at cases that the locked corners do not reach (W1 to W6), and one more reading checked the amended budgets against those cases (A1 to A5). The changes that followed (FIRE, the comparator core on one schematic with its trim on the outputs, the new ``nbias`` and ``ctl``, the ``pgd`` trips and the drawn core) were read again by a fresh reader against the requirement and the plan (V1 to V5). The stacked last stage of the pump and the benches that judge the stall and the start from 0.25 V were read by another fresh reader, who worked the cases by hand and ran nothing (X1 to X3). That reading ran the trim search on two extracted samples at ff_hot and ss_cold and ``osc_restart`` at ss_cold with a 0.35 V input, and read the rest. The second whole circuit was read as netlists and waveforms from its whole signoff run (Y1 to Y7), and the split footer and the internal-current budget that followed were checked by hand by one more fresh reader (Z1 to Z5). Each row gives the failing case, its severity, the fix that the design carries, and the bench or run that covers it. Where a covering bench does not exist yet, the row says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The native footer passes 45 to 700 uA with its gate at 0 V, so a stopped oscillator still burns power and at ff_hot can keep oscillating, taking VOUT towards 5 V.
     - serious
     - FG stops at NEG (-0.15 to -0.25 V) from ``nbias``, and the pull-up from VIN opens once PG is high.
     - ``osc_restart`` row ``osc_stop_current`` (at most 5 uA) at every corner; ``top`` shows the tank decaying after each burst.
   * - R2
     - The input-power budget assumed 9 V of input power per output current, below the floor set by tank loss and pump conversion, which gives 99 to 170 uW against the 100 uW row.
     - serious
     - Bursts last the clock's high half, the pump current while running rises to 250 to 320 uA at tt, and the budget is taken per net coulomb over a whole burst (see S2).
     - ``osc_restart`` prints the current, power and charge per burst and the input energy per coulomb; ``top`` gives the ``input_power`` row.
   * - R3
     - A search that keeps a bit only when it does not over-correct leaves up to one whole step of residual, always of the offset's sign.
     - serious
     - ``trim`` adds half a step on the sign side when DONE is high, so the residual is at most half a step.
     - ``cmp_trim`` prints the step and the code; row ``offset_trimmed``.
   * - R4
     - The trim is found at VOUT 1.03 to 1.40 V and used at 1.40 to 1.70 V, and the capacitive trim step scales with I/gm.
     - serious
     - ``cmp_trim`` searches at VOUT = 1.05 V and measures the residual at the corner's VOUT, so the supply gap lies inside the row.
     - ``cmp_trim``; the 0 C search with 70 C use is recorded under ``runs/crossings`` on the extracted core over 30 samples: 3.56 mV on ff silicon, and 4.34 mV on ss silicon in one sample (code +8), listed under ``crossings`` in ``signoff/pending``.
   * - R5
     - A clock that stops after a "below" decision would run the oscillator for ever and take VOUT far over the stress row.
     - serious
     - The burst needs CLK high and the delayed clock low, so a clock stalled high ends the burst and one stalled low starts none.
     - ``stall`` bench, the project's row ``stall_stress``. The bench stops the clock high at the start of a burst, so CLKD ends that burst at every corner (379 ns at tt and 600 ns at ss_cold, against the design's 150 ns, listed as ``budget_stall_delay`` in ``signoff/pending``).
   * - R6
     - Ideal bridge outputs driving trim and calibration switches would give them more gate drive than the chip has.
     - serious
     - Every bridge output drives only the gate of a VOUT-powered inverter inside ``trim``, ``calsw`` or ``ctl``, and the logic model starts from random register values.
     - ``top``; the logic's reset test is not built yet.
   * - R7
     - The VOUT-side current of the comparator, clock, latch, PG and logic was budgeted at 0.6 uA.
     - minor
     - Budget of 1.2 uA, so 7.9 uA at a 5 uA load.
     - ``top`` row ``input_power``.
   * - R8
     - The ripple was worked at the nominal 310 pF, and the reservoir is 277 pF at ff_hot.
     - minor
     - 125 ns bursts with at most 420 uA at ff_hot.
     - ``top`` rows ``vout_low`` and ``vout_high`` at every corner.
   * - R9
     - The droop during the search and the recovery time were underestimated.
     - minor
     - 1.5 us allowed for recovery and a PG hysteresis target of 150 mV.
     - ``top`` row ``regulation_time``; ``pg`` row ``pg_hysteresis``.
   * - R10
     - PG could sit near 0.2 V below its trip, the switching point of a VOUT-powered input at VOUT = 0.4 V.
     - minor
     - Design target PG at most 0.1 VOUT below the trip.
     - ``pg`` row ``pg_start``.
   * - R11
     - A footer driven to VOUT acts as a plain switch and biases the pair at about 18 mA.
     - minor
     - FG has a run level of its own below VOUT, and the FG span is held to 1.80 V.
     - ``osc_restart`` and ``top``.
   * - S1
     - With CLKD as CLK delayed on both edges, CLKD masks the start of the next high phase, and a delay near 250 ns at low VOUT blocks every burst.
     - serious
     - CLKD is delayed on the rising edge only and falls with CLK, so it is low before every rising edge.
     - ``osc_restart`` bursts, ``top`` and ``stall``.
   * - S2
     - The plan's own figures give 13.1 V per coulomb and 105 uW, and the start of each burst and the footer's gate charge were left out.
     - serious
     - The budget is input energy per net coulomb over a whole burst, start and FG charge included, at 12 V or less.
     - ``osc_restart`` row ``burst_energy`` (at most 12 V at tt); ``top`` row ``input_power``.
   * - S3
     - Only PG ends the free run, its delay had no budget, and slow silicon at 0 C with a 0.35 V input and low capacitance can overshoot towards 1.95 V.
     - serious
     - PG delay budget of 100 ns on a 1.1 V/us ramp at every corner.
     - ``pg`` row ``pg_delay``; the top run at ss, 0 C, 0.35 V and low capacitance is a crossing still to be run.
   * - S4
     - The plan had ``ctl`` leave FG to the pull-up while PG is low, which starves the footer during the whole charge, or else feeds VOUT current back into VIN through the pull-up.
     - serious
     - ``ctl`` drives FG to its run level while PG is low once VOUT can drive logic, and the pull-up in ``osc`` blocks current from FG to VIN.
     - ``osc_start`` and ``top``.
   * - W1
     - In regulation at tt, 0.3 V and 5 uA the stopped oscillator draws 145 to 250 uA between bursts, because NEG decays from -0.12 V to -0.06 V over each 4 to 5 us gap (about 65 uW of 240.7 uW). At 1 uA the gaps reach 15 us. The oscillator bench fired every 500 ns, so its stopped current did not describe regulation.
     - serious
     - ``nbias`` is a cross-coupled negative pump driven by both secondaries, with NEG bounded near -0.6 V by n+ junctions right after a refresh, and the devices of ``ctl`` that leaked into NEG are long or regular-threshold. NEG now ends a 20 us gap at -0.48 V (tt), -0.54 V (ss_cold) and -0.34 V (ff_hot).
     - ``osc_restart`` row ``osc_stop_current``, taken at the end of a 20 us gap after the last burst, at every corner; ``runs/footer_sweep`` sweeps the stopped current against FG at every corner and input.
   * - W2
     - At the clock edge after a burst, BELOW still holds the previous decision until the comparator resolves, so FG rises for 25 to 35 ns, the tank draws about 20 mA, and the return of FG takes 40 to 50 mV off NEG.
     - serious
     - ``cmp`` has an output FIRE, the decision of the present clock edge, and ``ctl`` starts each burst on FIRE; the latched BELOW goes only to ``trim_sar``.
     - Row ``runt_bursts`` of the project's own (no footer gate pulse shorter than half a burst in regulation) on every top run.
   * - W3
     - A whole burst costs about 17 V of input energy per net coulomb at tt, while the input-power row allows about 12.8 V.
     - serious
     - The power is measured item by item in the top run (``doc/power_budget.md``), and the stopped tank and the runts were removed (240.7 to 134.7 uW). The steady burst cost (13.3 V per coulomb) is left.
     - ``top`` prints the items as ``pb_*`` figures; rows ``input_power`` and ``burst_energy``, both missed and listed in ``signoff/pending``.
   * - W4
     - Device stress reaches 2.031 V at ss_cold and 1.996 V at tt with a 0.35 V input and 1 uA, across a stage-3 flying capacitor of the pump. The locked corners reach 0.35 V only at ff_hot.
     - serious
     - The last pump stage is its own leaf ``dbl3``, whose flying capacitors are two 3.6 pF MIM in series with the middle nodes tied to the stage input through about 1.6 Mohm. Each holds at most 1.46 V, and the worst pair of the circuit is XN of the drawn comparator at 1.931 V at tt and ss_cold. A peak detector on SP and SN that lowered the footer's run level in ``ctl`` was tried first and withdrawn, because it lost regulation at ss_cold from 0.25 V with 5 uA.
     - Row ``stress_035`` of the project's own (``top`` at tt and ss_cold, 0.35 V and 1 uA).
   * - W5
     - The trimmed offset misses at ss_cold (4.10 mV) and ff_hot (7.07 mV), and at tt with another draw of samples (4.73 mV). The offset moves by -4.5 to +2.5 mV between the search supply and the rail at ff_hot.
     - serious
     - The trim capacitors moved to the sense amplifier outputs, where the step changes by 8 % or less with the supply, every plate is driven the same way whatever T4 is, and the regenerative pair and reset switches grew to cut the supply shift from their mismatch.
     - ``cmp_trim`` row ``offset_trimmed`` on the extracted core at every corner over 30 samples, in both configurations.
   * - W6
     - At ff_hot and 0.25 V the free run draws 11.4 mA, VIN sags to 0.225 V behind 2 ohm, and VOUT reaches only 0.70 V at 11.5 us.
     - serious
     - None kept. With the footer gate forced in a scratch run, VOUT at 3 us is 0.013 V with the gate at 0.12 V, 0.250 V at 0.228 V (VIN, as designed) and 0.759 V at 0.50 V, so a gate above VIN early in the free run would start it. Three attempts are recorded: a doubler from the primary drains made no node above VIN, and VH taken from VOUT while PG is low brought PG to 11.5 or 14.0 us but never regulation, and raised the stress to 2.167 V at tt. A working version needs a defined state for the M33 and M34 latch of ``ctl`` at a low VH and a bound on VH at the PG edge.
     - Rows ``start_025`` (``top_start`` at tt and ff_hot, 0.25 V and 5 uA) and ``start_025_ss_cold``, missed at ff_hot and listed in ``signoff/pending``.
   * - A1
     - The floor of the input energy per coulomb is about 8.5 V with an ideal pair and 10.3 V with the first one, so the 12 V budget leaves 10 to 15 %.
     - serious
     - The budget states both floors, and the power is measured item by item in the top run.
     - ``doc/power_budget.md``; rows ``input_power`` and ``burst_energy``, missed and listed in ``signoff/pending``.
   * - A2
     - The 96 uW sum left out the footer gate charge, about 6 pC a burst from VOUT against 1.5 pC of slack.
     - serious
     - The footer gate is taken from VSS to VIN through a PMOS from VIN before M51 tops it up from VH, which cut the charge from VOUT from 9.9 to 8.3 pC a burst. The 1.5 pC target is still missed.
     - ``pb_gate_uw`` of the top run; ``budget_gate_charge`` in ``signoff/pending``.
   * - A3
     - The largest pump current is at 0.35 V on slow or typical silicon, not at ff_hot, so a larger burst current breaks the ripple there first.
     - serious
     - None yet.
     - Not built yet: ``stress_035`` in ``signoff/pending``; ``vout_high`` at every corner.
   * - A4
     - NEG follows the secondary amplitude, so a NEG pump sized for ff_hot at 0.25 V gives about -1.1 V at 0.35 V on slow silicon and breaks the 1.80 V span.
     - serious
     - NEG is bounded near -0.6 V by n+ junctions right after a refresh and held to -0.34 V or deeper at the end of a 20 us gap at every corner, and the stopped current is swept against FG.
     - ``osc_restart`` rows ``osc_stop_current`` and ``device_stress`` of the top run; ``runs/footer_sweep``.
   * - A5
     - Stage 3's flying capacitor sees about (VIN + 2 VOUT)/3 plus the secondary amplitude, 1.99 V at VOUT = 1.60 V with a 0.81 V secondary.
     - serious
     - None yet.
     - Not built yet: ``stress_035`` in ``signoff/pending``.
   * - L1
     - Placement and wiring that differ between the two sides of the sense amplifier add a systematic offset and unequal trim steps.
     - minor
     - The drawn core is mirrored about its axis, the input pair is a cross-coupled quad with dummies, the trim arrays are mirror images with end dummies, mirror nets take mirrored trunks and shared tracks, and a guard ring surrounds the core.
     - ``signoff/cmp.toml`` row ``offset_trimmed`` on the extracted core; ``make layout`` prints the wiring of XP, XN, OUTP and OUTN. The trunk slots and channel tracks are written out as tables in the layout script, and the GDS drawn from those tables is identical to the one drawn before by procedures that chose them (``layout/compare.py``, zero differences).
   * - T1
     - With NEG at -0.5 V the footer is hard off, so nothing damps the stopped tank. Each clock edge draws a current pulse from VOUT that rings the secondaries in common mode at about 700 MHz, which doubles the simulator's points in the gaps and takes a top run from about 4 to 7 to 17 minutes.
     - minor
     - None kept. RC-filtered supplies for ``ctl`` and ``cmp`` halved the points in the gaps but saved only about 10 % of a top run, whose points now fall in the free run and the bursts, and they moved the cold start onto the slow branch of a latch in ``ctl``, so they were not kept.
     - ``doc/failures/top-timestep.md``; ``top_runtime`` in ``signoff/pending``.
   * - V1
     - At tt, 0.3 V and 5 uA the current from VOUT is 5 uA of load, 1.5 uA in 1 MOhm, 0.2 uA in the divider and 1.3 to 1.7 uA in the extracted comparator, before the clock, PG and logic, against 7.9 uA in all. The footer gate takes another 7.8 to 8.3 pC a burst, 1.6 to 1.8 uA at about 212 000 bursts a second. At 12 V per coulomb that is 115 to 122 uW, and even at the 10.3 V floor 99 to 105 uW.
     - serious
     - None yet. Moving the trim back onto XP and XN lowered the comparator current on an earlier core (0.43 to 0.61 uA at ff_hot) but gave back the supply shift of W5, and the footer gate charge cannot reach 1.5 pC with an 11 pF gate and its run level at VH.
     - Rows ``input_power`` and ``burst_energy``, missed and listed in ``signoff/pending`` with ``budget_cmp_current`` and ``budget_gate_charge``.
   * - V2
     - At ss_cold with a 0.35 V input and VOUT at 1.65 V, NEG is pumped to -0.74 V in the free run and -0.67 V after a burst, and M33 and M34 of ``ctl`` (RPN against NEG) reach 1.958 V, because RPN is kicked 0.30 V above VH at each burst-start clock edge.
     - serious
     - None in ``ctl``. In the whole circuit at 0.35 V and 1 uA, after the stacked last stage (W4), M33 and M34 reach 1.829 V at tt and 1.886 V at ss_cold, and ``osc_restart`` at ss_cold and 0.35 V gives 1.723 V on M33 (schematic). The design's 1.80 V is missed and listed as ``budget_stress_target``.
     - Row ``stress_035`` (met).
   * - V3
     - On the extracted core the trim step is 1.51 to 1.67 mV at ss_cold and the range 22.7 to 25.1 mV, so an untrimmed offset of 27 mV (3.4 sigma at the planned 8 mV) would be left at 4 mV.
     - minor
     - None yet. The array must be sized for range at ss_cold together with V1.
     - ``offset_trimmed`` only where a sample falls outside the range; ``budget_trim_step`` in ``signoff/pending``.
   * - V4
     - ``osc_restart`` printed a stopped current of 0.0015 uA at ss_cold, which signoff takes for a figure without its unit's prefix, so the row came out as not measured on a correct result.
     - minor
     - The bench lists ``i_stop_ua`` in ``as_printed``.
     - ``osc_stop_current`` at ss_cold.
   * - V5
     - A top run takes 412 s at tt on one core against the plan's five minutes, and the drawn core adds nodes.
     - minor
     - None yet (see T1).
     - ``top_runtime`` in ``signoff/pending``.
   * - X1
     - The stall bench runs only at each corner's own input, so a burst held by CLKD under a clock stalled high is never seen at 0.35 V on typical or slow silicon. At 0.3 V it already lifts VOUT to 1.717 V at tt, and a hand estimate with the larger current at 0.35 V puts VOUT near 1.83 V at tt and 2.0 V at ss_cold, with XN of the comparator above it. One stall run at ss_cold, 0.35 V and 5 uA then gave a 453 ns burst, VOUT at 1.98 V and 2.169 V on M33 of ``ctl`` (RPN against NEG) when the clock returned after the low stop (schematic, extracted comparator).
     - serious
     - None yet. A shorter CLKD (``budget_stall_delay``) would bound the burst.
     - Not built yet: stall rows at 0.35 V for tt and ss_cold, listed as ``stall_035`` in ``signoff/pending``.
   * - X2
     - The stall bench's figure is the largest pair over the whole run, cold start included, and the bench does not print whether the stop was armed, so a run in which FIRE never arms would still pass. The 30 uA step also drains VOUT during the stops, so the clock never returns on a high VOUT.
     - moderate
     - None yet. End the step when the stop arms, print the pair voltage after the arm, and print the length of the high stop.
     - Listed as ``stall_bench`` in ``signoff/pending``.
   * - X3
     - ``top_start`` ends at 24 us, so a start at ff_hot that only just reaches the band and then droops slowly would pass ``start_025``. The band at 0.25 V is judged over 46 us only at ss_cold.
     - moderate
     - None yet. Judge VOUT in the band and the share of bursting periods near the end of ``top_start`` as well.
     - Listed as ``start_bench`` in ``signoff/pending``.
   * - Y1
     - The IP itself drew 3.1 uA from VOUT at tt, 0.3 V and 5 uA, against the plan's 1.2 uA: the drawn comparator 1.3 uA, ``ctl`` 0.68 to 0.75 uA between bursts, and the rest in the clock load, PG and the logic. At 13 uW a microampere that is about 40 uW of 157.5 uW.
     - serious
     - A zero-volt probe sits on the VOUT pin of every block in ``weirboost``, and the top run prints each block's current. CLKD charges only while a burst is requested and the clock buffer is smaller, so ``ctl`` takes 0.18 uA between bursts at tt. The comparator's current is cut where its offset allows.
     - ``top`` rows ``ip_current``, ``cmp_current``, ``ctl_loop_current``, ``pgd_current`` and ``logic_current`` at tt, and ``iv_*`` figures at every corner; ``osc_restart`` row ``ctl_current``; ``ctl_idle`` splits ``ctl`` by group. Missed rows stand in ``signoff/pending``.
   * - Y2
     - The native footer's 11 pF gate was cycled from NEG to the run level at every burst, 7.9 pC a burst from VOUT (27.4 uW at tt), and no driver of that gate reaches 1.5 pC.
     - serious
     - Two footers. The native start footer (FGS) carries the cold start and sits at NEG once PG is high. A thin-oxide lvt burst footer (FGB, W = 480 um, L = 0.15 um) runs every burst with its gate driven from VSS to VOUT by an inverter in ``ctl``. NEG carries no charge per burst.
     - ``osc_restart`` rows ``burst_footer_charge``, ``burst_footer_resistance`` and ``burst_footer_off`` at every corner; ``top`` prints ``pb_gate_pc``.
   * - Y3
     - From 0.25 V at ff_hot the circuit never regulated (VOUT 1.20 V after 46 us), because the three stages gained only 0.30, 0.29 and 0.41 V at the secondary's 0.42 V swing.
     - serious
     - The burst footer runs in the free run once VOUT can drive its gate. The doubler's PMOS is narrower (W = 80 um) and stages 1 and 2 have a 1.8 pF hold on their outputs. A bench prints each stage's gain, the reverse charge of its switches and I_on with VOUT held. The pump current at ff_hot from 0.25 V stays under its floor, because the tank gives at most about 240 uW into the secondaries there (failure note on the pump current at ff_hot).
     - ``pump_stages`` at every corner; ``osc_restart`` row ``pump_on_025``; ``top_start`` row ``start_025``. Missed rows stand in ``signoff/pending``.
   * - Y4
     - Device stress had almost no margin at 0.35 V (1.925 to 1.931 V on XN of the comparator), 1.978 V at ss with low passives, and 2.169 V on M33 of ``ctl`` (RPN against NEG) under a stalled clock.
     - serious
     - The split footer takes the RPN-to-NEG span out of the burst path. The comparator kick and the stalled clock are left to the next change.
     - Row ``stress_035``; ``budget_stress_target``, ``stall_035`` and ``crossings`` in ``signoff/pending``.
   * - Y5
     - The trim range of the extracted core is about half the specification's 45 mV.
     - moderate
     - None yet.
     - ``budget_trim_step`` in ``signoff/pending``.
   * - Y6
     - Thirty fresh samples a corner on the extracted core stay within 2.0 to 3.2 mV after trim. Not a fault.
     - none
     - None needed.
     - ``cmp_trim`` row ``offset_trimmed`` on the extracted core at every corner.
   * - Y7
     - The whole CI run took 50 minutes, half of it in trim samples of 1.2 to 1.5 minutes each.
     - moderate
     - None yet.
     - ``top_runtime`` in ``signoff/pending``.
   * - Z1
     - A native pull-up on FGS that cannot open once FGS sits at NEG would leak 1 to 1.5 uA from VIN into NEG at ff_hot. Not a fault of the circuit: the pull-up is an lvt PMOS whose gate follows PG, behind a native blocking device.
     - none
     - None needed.
     - ``osc_restart`` row ``osc_stop_current`` at every corner, taken at the end of a 20 us gap.
   * - Z2
     - The burst footer as a plain switch could swing the secondary higher than the native footer did at 0.35 V.
     - serious
     - The burst footer is sized for 2.5 ohm and no lower, and the stress rows at 0.35 V hold the effect.
     - ``osc_restart`` row ``secondary_035`` (tt and ss_cold, 0.35 V); ``top`` row ``stress_035``.
   * - Z3
     - A slow FGS stop would let the start footer alone sustain the free run past the PG trip, and taking its 11 pF straight from VIN to NEG costs NEG about 5 pC.
     - serious
     - ``ctl`` dumps FGS into VSS through a VOUT-driven NMOS in the same step that takes FGB to VSS, and only then takes FGS to NEG.
     - ``top`` rows ``pg_overshoot_tt``, ``pg_overshoot_ss_cold`` and ``pg_overshoot_ff_hot``, each held to the overshoot of the circuit with one native footer; ``osc_restart`` figure ``neg_v``.
   * - Z4
     - At 12 V per coulomb the input-power sum left no margin once the drivers' own stages and the stopped current are counted.
     - serious
     - The internal budget is 1.0 uA with the drivers' stages inside it, and the power table gives every item from the top run.
     - ``doc/power_budget.md`` from the ``pb_*`` and ``iv_*`` figures; rows ``input_power`` and ``burst_energy``, missed and listed in ``signoff/pending``.
   * - Z5
     - From 0.25 V at ff_hot the time budget overruns (16 to 19 us) unless the burst footer conducts from about 0.5 V of VOUT and I_on reaches 150 uA.
     - serious
     - The burst footer is lvt, and ``ctl`` drives FGB from VOUT in the free run once VOUT can drive its inverter.
     - ``top_start`` row ``start_025`` at tt and ff_hot; ``osc_restart`` row ``pump_on_025``. Missed rows stand in ``signoff/pending``.
   * - Z6
     - At ff_hot the droop of the trim search lets leaking natives drop PGH, and the pull-up reopens the start footer (2967 uA).
     - moderate
     - M12 lifts the natives' middle node to VIN while PG is high.
     - ``top`` rows ``search_current`` and ``search_swing``.
