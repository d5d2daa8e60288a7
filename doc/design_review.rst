Design review
=============

The plan of cascode-warden was reviewed before any design work by reading it against the specification and the kit's model cards, with no circuit simulation. Each finding below names the failing case, its severity, the fix that went into the first circuit, and the bench or row of ``signoff/cascode_warden.toml`` that covers it. Rows that are not met yet stand in ``signoff/pending`` with their figures.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The npn13G2 mismatch card varies each instance's emitter area by 10% sigma whatever its Nx, so a single pair gives 10.5 mV sigma at the cathode and the threshold misses 30 mV at every corner.
     - high
     - Each side of the pair is 16 separate npn13G2 instances. The static REF ladder uses rhigh units of about 10000 um2, the sense ladder units of about 2500 um2.
     - threshold bench, row ``offset`` (40 mismatch samples)
   * - D2
     - With CAT at 0 V the sense npn is cut off, its cascode starves and the collector rises towards VCB, so VCE reaches 1.66 to 1.96 V.
     - high
     - A 20 uA bleed from each collector to VSS keeps the cascode conducting. VCB is set for 1.35 V or less in the cut-off state and falls to VSS in sleep.
     - rows ``vce`` (quench), ``vce_sleep`` (wake), ``vce_cutoff`` (threshold ramp to 0 V)
   * - D3
     - rhigh body capacitance does not follow the cap_cmim corners, so at ff_hot the divider's high-frequency ratio falls below its DC ratio and SENSE settles from below after a recharge, which re-triggers.
     - high
     - No uncompensated inner node in the sense ladder, and the compensation is biased high so SENSE settles from above at the slow and typical corners. At ff_hot and ff_cold it still undershoots by about 50 mV, because the extracted comparator loads SENSE with about 110 fF against the 80 fF that the compensation assumed (open, ``signoff/pending``).
     - settle bench, rows ``settle_below`` and ``settle_above``; cw_divider row ``block_undershoot`` with 110 fF on SENSE; top bench count of exactly 8
   * - D4
     - An ungated QG pull-up stays on through the hold-off because DETB stays low, so it fights break-before-make and QG rests mid-rail.
     - high
     - An ARM switch in series with the pull-up, off from QG latching until re-arm.
     - quench bench, row ``dead``; top bench count of exactly 8
   * - D5
     - A weakly driven injection plate follows CAT's 5 V edges and puts more than 3.6 V on the inject NMOS at every count.
     - high
     - The plate is driven hard by an hv inverter in both states, and QG resets the TEST latch so the plate returns while CAT is held at 0 V.
     - rows ``stress_counting`` (quench) and ``powerup_stress``
   * - D6
     - An avalanche during a recharge keeps CAT below the threshold, RCH runs to its time-out and the event is neither cut short nor counted.
     - medium
     - A 3 ns RCH time-out, and ARM rising at the end of every recharge so that a low DETB then sets QG as a counted detection. PULSE comes from the QG set event.
     - quench bench, rows ``late_hit_quenched`` and ``late_hit_rearmed``
   * - D7
     - Without VDD33 the VREC-domain level shifters keep a random state and CAT can stay at VREC while the quench cascode's gate is at 0 V.
     - medium
     - rhigh pull-ups default RG and the keeper gate to VREC (off). The datasheet states the power sequence.
     - powerup bench, rows ``powerup_stress`` and ``powerup_vce``
   * - D8
     - Sleep entry and wake-up each trip the comparator and emit a PULSE without a photon.
     - medium
     - DETB is held high in sleep, PULSE is gated by ARMED, which sleep clears and the first re-arm sets, and the sequencer clears its count on start.
     - wake bench, row ``wake_no_false_pulse``; top bench count of exactly 8
   * - D9
     - The reaction budget left out the slew of DETB into the QG pull-up's gate, which puts the reaction at about 1.2 ns at ss_cold.
     - medium
     - A push-pull restore stage with 1 mA peak, DETB loaded by 60 fF or less, every block sized for the lowest bias current.
     - quench bench, row ``reaction`` at every corner
   * - D10
     - The dead-time budget left out about 1.5 ns of release and return steps.
     - medium
     - Hold-off of 4.5 ns nominal and 6.0 ns or less at the slowest corner, 7 mA of recharge at ss_cold, RCH tail of 0.3 ns.
     - quench bench, row ``dead`` at every corner
   * - D11
     - The whole-circuit bench is the longest CI run.
     - low
     - Eight injections at a gap of 4 clocks, started right after wake-up, no global time-step cap, corners run in parallel.
     - CI wall time recorded in the README

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - An avalanche late in the recharge pulls CAT back below the threshold after DETB has risen, so RCH ends on DETB but re-arming waited for CAT above the threshold, and the front end stays with QG, RCH and ARM low until PD is toggled.
     - high
     - A cycle latch, set by QG and cleared at the end of RCH, holds ARM low through the hold-off and the recharge, and ARM rises at the end of every recharge whatever ended it. A low DETB then sets QG at once as a counted detection.
     - quench bench, rows ``late_hit_quenched`` and ``late_hit_rearmed``
   * - S2
     - While the stacks switch, the cascode next to CAT sees about 4.3 V (PMOS at recharge start, NMOS at QG rise or sleep entry), and the plan measured device voltages only at rest.
     - high
     - The cascode of each stack is wider than its switch, so the middle node stays about a threshold from the cascode gate.
     - rows ``stress_counting`` (quench), ``stress_sleep`` (wake, with a sleep entry from the armed state)
   * - S3
     - The hold-off after PD release runs on a bias that is still rising, so RCH can end on a DETB still high from sleep, ARMED is set and the waking comparator then emits a PULSE with no avalanche.
     - medium
     - A wake timer keeps QG forced high and ARMED clear until the bias, REF and the comparator have settled, and only then releases the first recharge.
     - wake bench, row ``wake_no_false_pulse``
   * - S4
     - A single PULSE toggle flip-flop sampled at 100 MHz loses two edges that fall into one clock period, so triple quenches can still count one per injection.
     - high
     - PULSE clocks a small Gray counter of its own, which a two-stage synchroniser brings into the clock domain, and the differences are added to the count.
     - sequencer bench with double and triple pulses 6 to 9 ns apart

Review of the amended plan
--------------------------

The changes above (re-arm rule, wake timer, stack sizing, keeper replica, Gray-code counter) were reviewed again by reading the specification, the plan and the list of amendments, with hand calculation and no simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The REF replica shared the keeper gate KG, so REF and VCB lost their supply in every hold-off and recharge and through the whole wake timer. The first whole-circuit run showed REF near 0 V after wake-up and a recharge loop that never re-armed.
     - high
     - The replica gate sits on its own copy of the KG pull-up and clamp (KGR), so the REF ladder is on whenever VREC is up, in sleep too. It draws 47 to 75 uA from VREC, which the sleep row does not count.
     - quench, wake and top benches at every corner
   * - A2
     - The cycle latch has no defined state at power-on with PD low, and a sleep request during a recharge sets and clears it at once. A start with the latch set and QG low, or with the latch clear and DETB low, would leave CAT at 0 V until PD is toggled.
     - high
     - The wake capacitor goes to VDD33, so a power-up with PD low runs as a wake-up, and the latch clear is blocked while the wake force is on (see R8).
     - powerup_awake bench, rows ``powerup_awake_armed`` and ``powerup_awake_no_pulse``; for slow VDD33 ramps open (``review_slow_ramp``)
   * - A3
     - The keeper stayed on until ARM fell, after QG rose, so its cascode saw up to 4.3 V while CAT fell.
     - high
     - The keeper enable is ARM and DETB high, so the keeper turns off when DETB falls, ahead of the quench. The keeper cascode now stays at 3.02 V or less in the switching-path simulations.
     - row ``stress_counting`` (open for logic overshoot, see ``signoff/pending``)
   * - A4
     - An avalanche early in a recharge is fed by the PMOS stack until the time-out, about 3 to 4 times the charge of a normal avalanche, and it lengthens the cycle, so the count saturates below 1/t_dead.
     - medium
     - The path from DETB to the end of RCH is faster (see R8); the charge is still about four times a normal one.
     - recharge_hit bench, row ``recharge_hit_quench``; open, listed in ``signoff/pending`` (``review_recharge_hit``)
   * - A5
     - A late avalanche at a fixed 7.3 ns after a trigger misses the recharge at ss_cold and ff_hot.
     - medium
     - The quench bench fires the late avalanche once, from the circuit's own state, when CAT rises through half of VREC during the recharge. The post script fails if it did not strike during a recharge.
     - rows ``late_hit_quenched`` and ``late_hit_rearmed`` at every corner
   * - A6
     - When ARM rises with DETB low, QG rises before RG is back at VREC, so the recharge stack and the quench overlap for about 0.2 ns.
     - low
     - Measured as a gap between RG back at VREC and QG rising; with RG held at VMID the gap is negative.
     - row ``rearm_overlap``, open and listed in ``signoff/pending``

Review of the first circuit
---------------------------

The first circuit was reviewed by reading its netlists and the waveforms of a clean-clone CI run, with single-bench runs where a case needed one. The cases are R1 to R12 of the design review of the plan. Each fix went in at its cause, and each case has a row of ``signoff/cascode_warden.toml``, a block configuration, a test or a recorded run. Rows still missed stand in ``signoff/pending`` with their figures.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The 2 um keeper dropped 0.2 to 0.41 V feeding the sense ladder, so the threshold sat 0.48 to 0.73 V below CAT after a recharge and 96 to 380 mV below it at rest.
     - high
     - The keeper is a 32 um PMOS onto the middle node of the recharge stack and shares its cascode. The REF replica is the same 32 um and 100 um pair with the keeper's gate level.
     - quench bench, rows ``cat_rest``, ``distance_rest``, ``distance_count_low`` and ``distance_count_high``; load bench, row ``keeper_drop``
   * - R2
     - The IP load on CAT was 1.76 pF, 1.26 pF of it from a 540 um recharge cascode that conducts at rest.
     - high
     - The recharge cascode is 100 um and shared with the keeper, the switch is 90 um, RG is held at VMID for full drive, and VMID sits at 0.34 VREC so that the smaller cascode stays nearer 3.6 V. The keeper's own cascode is gone.
     - load bench, row ``ip_load``; recharge block, row ``block_rise``
   * - R3
     - A comparator follower reached a VCE of 1.604 V at ff_cold, and VCB stayed up in sleep.
     - high
     - Four npn13G2 diodes from VDD33 across each load clamp the swing to about one VBE, and the follower collector resistor is longer. A PMOS passes VCB to the cascode gates and an NMOS pulls them to VSS in sleep, while the REF ladder stays on.
     - rows ``vce``, ``vce_sleep``, ``powerup_vce`` and ``vce_cutoff`` at every corner
   * - R4
     - The dead time was 11.76 ns at ss_cold, and the hold-off spread by 42% from tt to ss_cold.
     - high
     - The hold-off and the time-out inverters are starved at their foot by rppd instead of a mirror device, so each ramp follows R times C. The hold-off is 4.2 ns nominal.
     - holdoff bench, rows ``holdoff_slow`` and ``rch_timeout``; quench bench, row ``dead``
   * - R5
     - The dead time took the first ARM rise, which a time-out also gives, and the sleep current added signed rail currents.
     - medium
     - Re-armed is ARM and DETB high with RCH low for 1 ns. Each regular avalanche counts its QG sets. Each rail's sleep current counts by its size.
     - tests ``test_arm_rise_with_detb_low_is_no_rearm``, ``test_requench_counts_two_sets`` and ``test_reverse_current_does_not_cancel``; rows ``one_quench_most`` and ``one_quench_least``
   * - R6
     - The REF ladder settles in about 0.3 us, and the settle bench recharged at 50 ns on an unsettled REF, which was the whole cause of the open settle row.
     - medium
     - The quench bench fires its first avalanche after more than 1 us, the top bench starts its injections at 700 ns and the settle bench releases the quench at 600 ns. Each post script fails unless REF moved 1 mV or less in the 200 ns before that first event. The threshold bench is a DC sweep, settled by construction. The quench bench prints the power-up-to-ready time.
     - tests ``test_unsettled_ref_fails`` of the quench, settle and top post scripts; figure ``quench.ready_ns``
   * - R7
     - Logic overshoot put 4.19 V on hv devices while counting and in sleep, and VREC before VDD33 put 5.33 V on the quench cascode.
     - medium
     - Both stacks are forced off until VDD33 passes VMID plus a threshold, and the level-shifter cascodes take their gates from a VREC ladder tap. Stack orders and driver sizes in cw_control, cw_holdoff and cw_inject stop inner nodes from being pumped. Overshoot at the fast corners, where VDD33 itself is 3.6 V, is still open.
     - rows ``stress_counting``, ``stress_sleep`` and ``powerup_stress``
   * - R8
     - The cycle latch had no power-on state, an avalanche early in a recharge was fed for about 4.3 ns, QG could rise before RG was back at VREC, and the re-arm sweep ran only in a development bench.
     - medium
     - The wake capacitor goes to VDD33, so a power-up with PD low runs as a wake-up, and the latch clear is blocked while the wake force is on. The path from DETB to the end of RCH is faster. The overlap is measured as a gap. The sweep is the make target ``rearm-sweep``.
     - powerup_awake bench, rows ``powerup_awake_armed`` and ``powerup_awake_no_pulse``; recharge_hit bench, row ``recharge_hit_quench``; row ``rearm_overlap`` (open: with RG held at VMID the gap is negative, see ``signoff/pending``); ``doc/rearm_sweep.rst``. The charge of a recharge-struck avalanche is still about four times a normal one (``review_recharge_hit``)
   * - R9
     - VREC drew 188 uA at tt and 297 uA at ff_hot in sleep from the VMID and REF ladders.
     - low
     - Printed as ``wake.ivrec_sleep_ua``. The REF ladder stays on, because it needs about 0.3 us to settle against a 200 ns wake-up. The VMID ladder must hold VMID against the cascode's gate charge, so it was not weakened.
     - figure ``wake.ivrec_sleep_ua``
   * - R10
     - Every leaf schematic was a grid of devices with a label on each pin.
     - medium
     - cw_comparator, cw_divider, cw_quench and cw_recharge are drawn with wires, signal from left to right, the npn arrays as instance arrays and sizing notes beside the devices.
     - the schematics, and LVS of the four drawn blocks against theirs
   * - R11
     - Only ``.ci/run`` installed the Python packages.
     - low
     - ``make`` and ``make test`` install ``requirements.txt``, whose versions are pinned.
     - ``make setup``, called by both
   * - R12
     - The offset at ff_cold was -42.9 mV, mean minus 3 sigma of 40 samples.
     - high
     - The threshold bench now measures on the real keeper and keeper gate. The terms were split: the largest was the REF ladder ratio, which put the threshold 2.245% of the rest level below it (112 mV at 5.0 V). The REF head unit went from 34.4 to 31.7 um, which centres the threshold at 5.0 V (0.0 mV mean at tt).
     - threshold bench, row ``offset`` with 40 samples at every corner; ``review_threshold_ratio`` in ``signoff/pending``

Review of the amended plan after the first circuit
--------------------------------------------------

The amendments behind R1 to R12 (keeper on the recharge cascode, full-size replica, VMID at 0.34 VREC, VDD33-gated level shifter, compensated junctions in the sense ladder, clamped comparator load, rppd hold-off, wake capacitor to VDD33) were reviewed again by reading the specification, the plan and a list of the amendments, with hand calculation from the model cards and no simulation. Some cases rest on a reading that the circuit does not have, and say so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Junctions of the sense ladder under-compensated, so SENSE undershoots by about 0.4 V at the cathode after a recharge.
     - high
     - None needed. The case read three resistors in series. The ladder is 70 kOhm over two 70 kOhm legs in parallel, so the top junction sits at 2/3 and the bottom ones at 1/6 of CAT, which is what the junction capacitors are sized for.
     - ``signoff/cw_divider.toml``, row ``block_undershoot`` on the extracted divider; settle bench, row ``settle_below``
   * - M2
     - A REF ladder sized for 45 uA against a sense ladder at 24 uA would unbalance the base-current terms.
     - high
     - None needed. The sense ladder is 105 kOhm (47 uA at 5 V), the REF ladder draws the same, and the two source resistances are within a few percent.
     - threshold bench, row ``offset``
   * - M3
     - The SENSE overshoot after a recharge (0.4 to 1.1 V at the cathode) delays the detection of an avalanche that comes soon after the re-arm, and can push the reaction past 1.2 ns.
     - medium
     - None yet. The overshoot is the price of a compensation that never undershoots at any cap corner, because cap_cmim moves by 10% while the rhigh body capacitance does not.
     - quench bench, row ``reaction`` at 40 Mcounts/s and ``distance_count_high``; settle bench, row ``settle_above``; an avalanche closer to the re-arm than 15 ns has no row yet (``review_overshoot_reaction``)
   * - M4
     - The 100 um recharge cascode sees more than 3.6 V at recharge start when RG falls fast.
     - medium
     - Covered by the stress row. VMID was lowered for it, and the worst figure stands with the stress rows.
     - row ``stress_counting``
   * - M5
     - The npn diode clamp is idle at the design swing or drives the follower VCE above 1.5 V.
     - medium
     - None needed. The clamps limit the largest load drop (0.69 to 0.82 V in the quench bench) and sit off at the trip point.
     - rows ``vce`` and ``vce_cutoff`` at every corner
   * - M6
     - A resistor-timed hold-off departs from the specification's current-starved inverter and could draw static current.
     - medium
     - The hold-off is still an inverter on cap_cmim, starved at its foot by rppd, so it stays within the specification's description. No DC path exists in any state.
     - wake bench, row ``sleep``; holdoff bench
   * - M7
     - A power-up only behaves as a wake-up for VDD33 ramps faster than about 0.3 us, and real supplies ramp in 10 us to 10 ms.
     - medium
     - None yet. A power-on reset held until VDD33 and VREC are valid is needed, and a power-up bench with 10 us and 1 ms ramps.
     - open (``review_slow_ramp``)
   * - M8
     - VMID at 0.34 VREC is 1.615 V at 4.75 V, below the plan's 1.65 V, and puts 3.47 V across the cascode's gate at rest.
     - low
     - Accepted. 3.47 V is within the 3.6 V of the voltage plan.
     - rows ``stress_counting`` and ``stress_sleep``
   * - M9
     - The quench stack's top device, if as wide as its switch, sees up to 4.4 V at quench onset.
     - medium
     - None needed. The quench cascode is five times its switch.
     - row ``stress_counting``

Review of the drawn circuit
---------------------------

The landed circuit with its four drawn blocks was reviewed by reading its netlists, benches, post scripts and layout scripts, with one quench run at ff_cold read device by device. The cases are R13 to R16 of the design review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - The recharge cascode saw 3.50 to 3.81 V at the start of each recharge at ff_cold, because the RG finish dumped about 1.1 pC a recharge into VMID and pumped it by 67, 50 and 37 mV on successive recharges.
     - high
     - The RG finish and the RY, RYB and KGB latch holds return to VLOW, a replica-biased PMOS follower that sinks their charge to VSS, so VMID moves 0.3 to 0.8 mV on the last recharge of the train. The cascode peaks at 3.51 V at ff_cold (quench bench, blocks extracted).
     - quench bench, row ``stress_cascode`` (figure ``cascode_vds_max_v``), which fails the run when VMID still moves more than 2 mV between the last two recharges; row ``stress_counting``
   * - R14
     - The stress figures left out the junctions to the bulk, the accumulated gate and the npn base, and the sense npn array was reverse-biased by up to 0.998 V in the quench.
     - medium
     - Every junction to its bulk, the gate to bulk where the channel is accumulated, the npn reverse VEB and VCB are figures of their own in the quench, wake, powerup and top benches. A SENSE clamp on NBIAS was tried and dropped (``doc/failures.rst``). The reverse VEB in sleep is open.
     - rows ``junction_*``, ``gate_bulk_*``, ``veb_*`` (stretch rows ``veb_*_stretch`` at 0.9 V) and ``vcb_*`` at every corner
   * - R15
     - CI took 70 to 97 minutes on 8 cores.
     - high
     - The transient step caps went from 10 to 50 ps to 0.2 ns (0.5 ns in the power-up benches), without interpolated output, the top bench's clock starts just before its start pulse, the threshold ramp steps 1 mV, and the missing-bleed fault runs on a comparator-alone bench. The figures moved by at most 0.15% at tt (quench, wake, load, settle, recharge_hit and model benches against the run of 596e245), except the hold-off bench, which keeps a 20 ps cap because its figure moved by 17 ps at 0.2 ns. The README gives the time of each bench. The clean-clone run of commit 2b037ca took 2493 s against 4466 s before, still above the 30-minute aim.
     - ``README.md``, bench-time table of the clean-clone run of commit 2b037ca; ``ci_time`` in ``signoff/pending``
   * - R16
     - ``make setup`` stopped at the package install on Debian's own Python.
     - medium
     - The pinned packages go into ``build/venv``, every Python step runs from it, and ``.ci/run`` installs ``python3-venv`` where it is missing. ``make`` on a fresh clone with Debian's python3 first on PATH and an empty HOME took 523 s (commit 7c84cd6) and counted 8.
     - ``make setup``, ``.ci/run``

Review of the amended front end
-------------------------------

The amendments for R13 to R16 were reviewed by one reviewer who had no part in them, from the specification, the plan and a list of the amendments, by hand calculation from the kit's model cards and with no simulation. Where a bench already answers a case, its figure is given.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - The sense npn array is reverse-biased from emitter to base at or over the kit's 1.0 V minimum BVEBO: up to 1.24 V in sleep (wake bench, ff_hot), 0.997 to 0.998 V while counting at ss_hot and ff_hot, and about 0.17 V more at a crossing of ss, 85 C and VREC at 5.25 V.
     - high
     - Open. A SENSE clamp and three switches on the REF bases were drawn, simulated and not kept (``doc/failures.rst``). The emitter level while counting is set by the divider ratio, which belongs to the sense path's rework.
     - rows ``veb_counting``, ``veb_sleep``, ``veb_powerup`` and ``veb_injection``; ``veb_sleep`` and the crossing case (``review_veb_crossing``) stand in ``signoff/pending``
   * - R18
     - At the fast corners VDD33 is the 3.6 V limit itself, so any logic node past its rail fails, and the injection plate may move 0.15 V under a CAT edge.
     - high
     - Node by node the excursions fell from up to 0.58 V to 0.23 V (``doc/failures.rst``). A logic rail below VDD33 is the remaining fix and was not drawn.
     - rows ``stress_counting``, ``stress_sleep``, ``stress_sleep_release``, ``powerup_stress`` and ``stress_injection``, open at the fast corners
   * - R19
     - The top bench, the only one with TEST injections, was not judged for device ratings.
     - medium
     - The top bench now gives every stress figure from just before its first injection.
     - rows ``stress_injection``, ``vce_injection``, ``junction_injection``, ``gate_bulk_injection``, ``veb_injection`` and ``vcb_injection`` at every corner
   * - R20
     - By hand the recharge cascode could still reach 3.66 V with VMID settled.
     - medium
     - None needed. With VMID settled the quench bench gives 3.51 V at ff_cold and 3.46 V at ff_hot, drawn blocks extracted.
     - row ``stress_cascode``
   * - R21
     - The kit's process specification gives npn13G2 BVCEO 1.4 V minimum and rates the hv MOS gate at 3.3 V, where the rows hold 1.5 V and the voltage plan 3.6 V.
     - medium
     - Open. The largest VCE in any bench is 1.39 V (wake, ss_cold), below 1.4 V, but no row holds it there. The 3.6 V basis of the MOS rows follows the plan's voltage plan and is to be settled with it.
     - ``review_ratings`` in ``signoff/pending``
   * - R22
     - The charge on the 300 fF QARM capacitor could lift QG at each re-arm to the quench onset level.
     - medium
     - None needed in the benches run: every regular re-arm of the quench bench is a re-arm with no avalanche, and each avalanche sets QG exactly once at every corner.
     - rows ``one_quench_most`` and ``one_quench_least``; top bench count of exactly 8
   * - R23
     - By hand the comparator-alone fault bench lifts the starved collector only about 0.15 V in 20 ns, so it would catch the missing bleed only near its limit.
     - medium
     - None needed. The bench gives 1.56 V at ff_cold and 1.52 V at ff_hot with the fault, against 1.27 and 1.20 V without it (comparator extracted), so the collector rises about 0.3 V. The margin is 21 to 64 mV, and a longer hold would widen it.
     - ``signoff/cw_comparator.toml``, row ``block_vce`` and its fault
   * - R24
     - The plan's cell table gives VMID at 0.38 VREC within 1.65 to 2.25 V, the circuit 0.34 VREC.
     - low
     - None in the circuit. The rating that matters is the cascode's VDS, which has its own row.
     - row ``stress_cascode``
   * - R25
     - The 2 mV settle check watches VMID, while VLOW now takes the charge, with a time constant near the 25 ns period.
     - low
     - Open. VLOW's lag shows in the cascode's VDS, which is judged, but VLOW itself is not printed.
     - ``review_vlow`` in ``signoff/pending``

Review of the clocked recharge mode
-----------------------------------

The plan's clocked recharge mode was reviewed before any of it was built, with hand calculation and a seeded event simulation of the counting law and the loop, and the plan took each fix below. None of the mode is built yet, so each case is covered by its entry in ``signoff/pending``, which names the row, bench or test that the plan gives it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At 100 Mphotons/s and N = 8 the detected fraction at the top setting (80 MHz) is 0.50, four times the target, so the loop walks to the top and never locks.
     - high
     - The plan states the lockable range at the slowest corner (about 29, 12 and 5 Mphotons/s for N = 4, 8 and 16), above which the loop holds the top setting and raises the saturated flag, and the self-timed mode serves higher flux.
     - ``cell_cw_clockloop`` and ``model_clocked`` in ``signoff/pending`` (not built)
   * - C2
     - The first clocked counting law charged the recharge to every period and left out detections in the last hold-off before an edge, so it was wrong by +20% to -34% at 80 MHz.
     - high
     - The renewal law p = 1 / (k + exp(-n (k/f - a)) / (1 - exp(-n/f))) with a = t_ho + t_r and k = floor(a f) + 1, inverted numerically, with t_ho and t_r from block runs at each corner.
     - ``model_clocked`` and ``bench_clocked`` in ``signoff/pending`` (not built)
   * - C3
     - With the recharge after a PD release waiting for an RCLK edge, wake-up takes about 209 ns at 10 MHz and 910 ns at 1.25 MHz.
     - high
     - The recharge after a PD release is self-timed in both modes, and the loop's period counter starts only once the front end is armed.
     - ``clocked_mode`` and ``bench_clocked`` in ``signoff/pending`` (not built)
   * - C4
     - A dead band of two sigma on the window count lets the loop stop 20 to 25% off 1/N.
     - medium
     - Search steps decide against 32 with no band, tracking moves on a band of one setting's worth, and two sigma sets only the lock flag.
     - ``cell_cw_clockloop`` and ``model_clocked`` in ``signoff/pending`` (not built)
   * - C5
     - From the middle setting a loop window takes 8.5 to 51 us, 19 to 112 minutes of CPU at tt, too long for CI.
     - medium
     - The loop bench presets the top setting with N = 4 under 3 Mphotons/s, so one window of about 1.6 us must lower the setting, and the acquisition stays with the model.
     - ``bench_loop`` in ``signoff/pending`` (not built)

Found after landing
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RM
     - In a settled sleep RM fell towards 0 V, 4.96 V across the recharge switch at tt.
     - high
     - An NMOS from VREC, gate on VL3, holds RM at VL3 less a threshold.
     - sleep bench, rows ``stress_sleep_settled``, ``stress_stack_sleep``, ``stress_sleep_release``
