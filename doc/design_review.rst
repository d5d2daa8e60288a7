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
     - No uncompensated inner node in the sense ladder, and the compensation is biased high so SENSE settles from above at every corner.
     - settle bench, rows ``settle_below`` and ``settle_above``; top bench count of exactly 8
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
     - None yet. Every bench starts in sleep, so no bench shows this case.
     - open, listed in ``signoff/pending`` (``review_cycle_latch``)
   * - A3
     - The keeper stayed on until ARM fell, after QG rose, so its cascode saw up to 4.3 V while CAT fell.
     - high
     - The keeper enable is ARM and DETB high, so the keeper turns off when DETB falls, ahead of the quench. The keeper cascode now stays at 3.02 V or less in the switching-path simulations.
     - row ``stress_counting`` (open for logic overshoot, see ``signoff/pending``)
   * - A4
     - An avalanche early in a recharge is fed by the PMOS stack until the time-out, about 3 to 4 times the charge of a normal avalanche, and it lengthens the cycle, so the count saturates below 1/t_dead.
     - medium
     - None yet. The quench bench prints the charge per avalanche.
     - open, listed in ``signoff/pending`` (``review_recharge_hit``)
   * - A5
     - A late avalanche at a fixed 7.3 ns after a trigger misses the recharge at ss_cold and ff_hot.
     - medium
     - The quench bench fires the late avalanche once, from the circuit's own state, when CAT rises through half of VREC during the recharge. The post script fails if it did not strike during a recharge.
     - rows ``late_hit_quenched`` and ``late_hit_rearmed`` at every corner
   * - A6
     - When ARM rises with DETB low, QG rises before RG is back at VREC, so the recharge stack and the quench overlap for about 0.2 ns.
     - low
     - None yet.
     - open, listed in ``signoff/pending`` (``review_rearm_overlap``)
