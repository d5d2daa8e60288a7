cascode-warden datasheet
========================

cascode-warden is an active quench and recharge front end for one external wire-bonded SPAD on IHP SG13G2. You connect the SPAD cathode to CAT, and the front end holds it at the recharge rail VREC, so the SPAD rests 5 V above breakdown. An avalanche pulls CAT down, a compensated rhigh and cap_cmim divider passes one third of it to SENSE, and a cascoded npn13G2 comparator trips when SENSE falls below REF, about 100 mV (cathode-referred) below the recharged level. The comparator output DETB sets the quench gate QG through one armed pull-up, a stacked hv NMOS pulls CAT to 0 V, an rppd-starved hold-off runs, and a stacked hv PMOS then recharges CAT to VREC. Every device that sees the 5 V swing is a 3.3 V sg13_hv device in a stack of two. Each counted quench gives one PULSE on the 1.2 V rail, and a TEST input injects an emulated avalanche for production self-test.

::

            VREC ──────────┬────────────────┬──────────────────┐
                           │                │                  │
                 cw_recharge_gate     cw_recharge         cw_divider
                 (RG, KG, VMID) ──►   (PMOS stack,        (REF ladder ── REF, VCB)
                           ▲           keeper)                 │
                           │              │                    ▼
 SPAD ── CAT ──┬───────────┼──────────────┴── cw_divider ── SENSE ──► cw_comparator ── DETB
               │           │                  (sense ladder)          (npn arrays, cascodes,
           cw_quench ◄─ QG ── cw_control ◄── DETB                      followers, restore)
           (NMOS stack)        │   ▲   ▲
               │               │   │   └── cw_holdoff (hold-off, RCH time-out)
           cw_inject ◄─ TEST33 ┘   └────── PD, TEST (1.2 V) ; PULSE (1.2 V) ──► cw_selftest
                                           cw_bias (rppd-set mirrors, sleep) feeds comparator and holdoff

The comparator, the divider, the quench stack and the recharge stack are drawn in Magic. Every figure below names its bench, its corner and its view. The view is one of these:

- extracted: the block alone, simulated from its extracted layout (capacitance only);
- mixed: the whole front end or a group of cells, in which the drawn blocks are extracted and the other cells (bias, control, hold-off, recharge gate, injection) are simulated from their schematics with estimated wire loads;
- schematic: every cell from its schematic;
- model: the Python model.

Unless another run is named, a figure comes from the clean-clone CI run (``.ci/run``, which calls ``signoff run`` on every configuration in ``signoff/``) of commit 52b04e2.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - CAT
     - inout
     - 0 V to VREC
     - SPAD cathode at the bond pad
   * - VREC
     - supply
     - 4.75 to 5.25 V
     - recharge rail, sets the excess bias
   * - VDD33
     - supply
     - 3.0 to 3.6 V
     - comparator, bias, control and stacks
   * - VDD12
     - supply
     - 1.08 to 1.32 V
     - logic interface and cw_selftest
   * - VSS
     - ground
     - 0 V
     -
   * - PD
     - input
     - VDD12
     - high puts the front end to sleep
   * - TEST
     - input
     - VDD12
     - a rising edge injects one emulated avalanche
   * - PULSE
     - output
     - VDD12
     - one pulse per counted quench, from the QG set event to the start of recharge

The SPAD that the benches use is a model with 0.8 pF from cathode to anode, 0.2 pF from cathode to ground for the bond wire and pads, and 1 kOhm in series with the avalanche. The front end itself adds 0.771 pF at tt and 0.795 pF at ss_hot on CAT at rest (load bench, mixed), within the 0.8 pF that the design allows.

Ratings and operating conditions
--------------------------------

Only the operating range below has been simulated, and no rating beyond it is given. Inside the front end every sg13_hv device is meant to see 3.6 V or less between gate, drain and source, 3.6 V or less from gate to bulk where its channel is accumulated, and less than 12 V across any junction to its bulk, and every npn13G2 1.5 V or less from collector to emitter, less than 3.8 V from collector to base and 1.0 V or less of reverse bias from emitter to base. The junction, gate-to-bulk, VCE and VCB limits hold at every corner. The hv limit is still exceeded by logic edges at the fast corners and at power-up, and the reverse VEB limit in sleep (see Open rows). In sleep, however long it lasts, the recharge switch and keeper carry VREC less RM, the middle node of the recharge stack, which an NMOS from VREC with its gate on VL3 holds at VL3 less a threshold. With RM settled they see 3.13 V or less, and the whole recharge stack 3.51 V or less from the sleep to the end of the first recharge after the release (sleep bench, mixed).

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - VDD33
     - 3.0
     - 3.3
     - 3.6
     - V
   * - VDD12
     - 1.08
     - 1.2
     - 1.32
     - V
   * - VREC
     - 4.75
     - 5.0
     - 5.25
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C

The corners are tt (3.3 V, 1.2 V, 5.0 V, 27 C), ss_cold and ss_hot (3.0 V, 1.08 V, 4.75 V, slow devices, worst-case passives and HBT, -20 C and 85 C), ff_hot and ff_cold (3.6 V, 1.32 V, 5.25 V, fast devices, best-case passives and HBT, 85 C and -20 C).

Power sequence
~~~~~~~~~~~~~~

Bring VDD33 up before VREC, and take VREC down before VDD33, because the quench cascode's gate is on VDD33. Hold PD high until every rail is up. A power-up with PD held low runs as a wake-up only when VDD33 rises within about 0.3 us.

The front end also survives the reverse order. Until VDD33 passes VMID plus a threshold, rhigh pull-ups hold RG and the keeper gate KG at VREC, so CAT stays at 0.50 V or less and the quench cascode sees 0.74 V or less (ss_cold) over the 100 ns for which the powerup bench holds VREC up without VDD33 (mixed). The largest npn VCE over both orders is 1.37 V (ss_cold).

After power-up the REF ladder must settle before the threshold is valid. The time from power-up to ready, with REF within 1 mV of its final value, is printed by the quench bench as ``ready_ns``. It is 272 ns at tt and 367 ns at ss_cold (quench bench, mixed). Avalanches that arrive before that meet a threshold that is still moving.

Operation
---------

While armed, ARM enables the QG pull-up and the keeper holds CAT within 16.6 mV of VREC (ff_hot, quench bench, mixed). When DETB falls, QG rises with no gate between DETB and the pull-up, the cycle latch in cw_control sets, ARM falls and the keeper turns off. QG stays latched through the hold-off of cw_holdoff. At the end of the hold-off QG falls first, and only then does RCH turn the PMOS stack on through cw_recharge_gate. RCH ends shortly after DETB rises again, or at a time-out of about 3 ns. The end of RCH clears the cycle latch and ARM rises. If DETB is still low then, because an avalanche struck during the recharge, the armed pull-up sets QG at once and the event is counted as a new detection, so the front end never rests with CAT low and the quench disarmed.

PULSE is QG gated by ARMED and shifted to VDD12. It rises with the QG set event and falls at the start of the recharge. ARMED is set at the first re-arm with DETB high and cleared by sleep, so sleep entry and wake-up emit no PULSE.

Count cycle
~~~~~~~~~~~

.. image:: plots/quench_cycle.png

The plot shows CAT, SENSE, QG, RCH, ARM and DETB around one avalanche. It is made by ``doc/plots/make_plots.py quench-cycle`` from the quench bench's waveforms at tt in the run named at the top (mixed view).

.. list-table::
   :header-rows: 1

   * - Stage
     - Starts at
     - Ends at
     - Figure
   * - Detect
     - avalanche trigger
     - QG at VDD33/2 (quench onset)
     - reaction from the threshold crossing 0.53 ns at tt, 0.70 ns at ss_hot (quench bench, mixed)
   * - Hold-off
     - QG set, PULSE rises
     - hold-off end
     - 4.15 ns at tt, 4.91 ns at ss_hot (holdoff bench, schematic)
   * - Release
     - hold-off end, QG falls
     - RCH rises, PULSE falls
     - 0.65 ns at tt, 0.90 ns at ss_hot (model bench of commit 596e245, model)
   * - Recharge
     - RCH rises
     - RCH ends 0.3 ns after DETB rises, or at the time-out
     - time-out at least 2.62 ns (ff_cold, holdoff bench, schematic)
   * - Re-armed
     - ARM rises with DETB high
     -
     - dead time from the trigger 8.48 ns at tt, 10.69 ns at ss_hot (quench bench, mixed)

Sleep and wake-up
-----------------

Drive PD high between laser shots. PD high forces QG high, so CAT is held at 0 V and the SPAD sits at zero excess bias and cannot fire. RCH, ARM and the keeper are off, DETB is held high, and the bias, the comparator and the control draw only leakage from VDD33 and VDD12. The REF ladder and its replica stay on from VREC, so REF needs no settling time at wake-up.

In sleep the recharge cascode cuts off, and a small NMOS from VREC with its gate on VL3 (0.6 VREC) holds the stack's middle node RM at VL3 less a threshold, so the recharge switch, the keeper and the cascode stay within their 3.6 V rating however long the sleep lasts. RM settles from above. After a power-up in sleep it took about 5 us at ss_cold and 1 to 2 us at the other corners (runs of the sleep bench's deck held asleep for 20 us, mixed).

When you release PD, a wake timer on rppd and cap_cmim keeps QG high until the bias and the comparator have settled. QG then falls, the first recharge runs, and the first re-arm with DETB high sets ARMED. That cycle is not counted.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - Worst
     - Limit
     - Bench, view
   * - Wake-up, PD release to the first valid quench
     -
     - 107 ns (ss_hot)
     - 200 ns
     - wake, mixed
   * - Sleep current into VDD33 and VDD12
     -
     - 1.21 uA (ff_hot)
     - 5 uA at ff_hot
     - wake, mixed
   * - VREC current in sleep
     - 213 uA
     - 340 uA (ff_hot)
     -
     - wake, mixed
   * - PULSEs over sleep entry, sleep and wake-up
     - 0
     - 0
     - 0
     - wake, mixed
   * - RM in a settled sleep
     - 2.05 V
     - 1.88 V (ss_cold) to 2.20 V (ff_cold)
     -
     - sleep, mixed
   * - Largest hv device voltage of the recharge stack, settled sleep to the end of the first recharge
     - 3.37 V
     - 3.51 V (ff_cold)
     - 3.6 V
     - sleep, mixed
   * - Largest hv device voltage of the whole front end in a settled sleep
     - 3.30 V
     - 3.60 V (ff_hot and ff_cold, the VDD33 rail)
     - 3.6 V
     - sleep, mixed

The sleep currents include the 1e10 Ohm node shunts of the simulator options, which add a few hundred nanoamperes.

Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - Worst
     - Limit
     - Bench, view
   * - Reaction, threshold crossing to quench onset
     - 0.53 ns
     - 0.70 ns (ss_hot)
     - 1.2 ns
     - quench, mixed
   * - Cathode fall, 90% to 10% of the excess bias
     -
     - 1.08 ns (ss_hot)
     - 1.5 ns
     - quench, mixed
   * - Dead time, avalanche to re-armed
     - 8.48 ns
     - 10.69 ns (ss_hot)
     - 12 ns
     - quench, mixed
   * - Threshold offset at the cathode, mean and 3 sigma of 40 samples
     -
     - -27.3 mV (ff_hot) to 26.7 mV (ss_hot), every one of the 200 runs converged
     - 30 mV
     - threshold, mixed
   * - Power from all rails at 40 Mcounts/s
     - 14.7 mW
     -
     - 15 mW at tt
     - quench, mixed
   * - Charge per avalanche
     - 3.52 pC
     - 4.20 pC (ss_hot)
     -
     - quench, mixed
   * - Largest npn VCE while counting
     -
     - 1.38 V (ss_cold)
     - 1.5 V
     - quench, mixed
   * - Threshold distance below CAT, avalanches 25 ns apart
     -
     - 85.3 mV (ff_hot) to 126 mV (ss_cold)
     - 70 to 130 mV
     - quench, mixed
   * - Injections counted by the whole circuit
     - 8
     - 8 at every corner
     - 8
     - top, mixed
   * - Timing jitter, estimate from .noise (stretch)
     -
     - 0.29 ps (ss_hot)
     - 30 ps
     - jitter, mixed

Every one of the 200 offset runs converged. The jitter is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in a transient.

The table below gives every row of the configuration with its least, typical and greatest value over the five corners. It is generated by ``doc/datasheet_tables.py`` from the ``spec/values.csv`` of the run named at the top. Its view column says schematic for both the mixed and the schematic views.

.. include:: datasheet_characteristics.rst

Self-test
---------

cw_selftest is a SystemVerilog sequencer on VDD12 that fires a set number of TEST injections and counts the PULSEs that come back. Each TEST edge sets a latch in cw_inject, whose hv inverter pulls the lower plate of the injection capacitor from VDD33 to VSS and steps CAT down by about 0.3 V. QG resets the latch, so the plate returns while the quench holds CAT at 0 V. The PULSE edges are counted by a 4-bit Gray counter clocked by PULSE itself and carried into the clock domain by a two-stage synchroniser, so pulses closer together than a clock period are not lost, as long as no more than 15 arrive between two clock edges.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - input
     - 1
     - clock, 100 MHz
   * - rst_n
     - input
     - 1
     - asynchronous reset, active low
   * - start
     - input
     - 1
     - a rising edge clears the count and starts a run
   * - pulse
     - input
     - 1
     - PULSE of the front end
   * - events
     - input
     - 8
     - injections in a run
   * - gap
     - input
     - 8
     - clocks from one injection to the next, raised to 2 if smaller
   * - test
     - output
     - 1
     - to TEST of the front end, one clock high for each injection
   * - busy
     - output
     - 1
     - high while injecting and settling
   * - done
     - output
     - 1
     - high once the run has finished, until the next start
   * - pass
     - output
     - 1
     - done, with count equal to events
   * - count
     - output
     - 8
     - PULSEs counted since start, saturating at 255

To run a self-test:

1. Release rst_n with the clock running, and hold PD low until the wake-up has finished (200 ns covers every corner).
2. Set events and gap. The benches use a gap of 4 clocks.
3. Raise start and hold it for at least two clocks, because it passes through a two-stage synchroniser.
4. Wait for done, which rises 9 clocks after the last injection, and read pass and count.

A count above events means extra pulses, such as a re-quench. With the transistors, the top bench fires eight injections at a gap of 4 clocks after wake-up, and the whole circuit counts 8 at every corner (top, mixed). The sequencer's own bench fires 64 injections into a behavioural front end in Icarus and must count all 64, and the sequencer goes through the kit's OpenROAD flow. Both passed in the same CI run.

Layout
------

Four blocks are drawn, each by a Magic Tcl script in ``layout/`` that places the kit's devices and draws their wiring by explicit coordinates (``make layout`` writes the GDS into ``build/gds/``). The other cells (cw_bias, cw_control, cw_holdoff, cw_recharge_gate, cw_inject) and the top-level wiring are not drawn yet.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Matching and protection
   * - cw_comparator
     - 89.7 x 108.4
     - the two npn13G2 arrays of 16 in common centroid with a ring of dummies, MOS devices with guard rings
   * - cw_divider
     - 313.2 x 292.2
     - the sense ladder's two-unit resistors interdigitated (R2a, R1a, R3a, R3b, R1b, R2b) and the REF ladder's nine units in a serpentine, each between dummies; the cap_cmim compensation and the keeper replica
   * - cw_quench
     - 25.3 x 13.0
     - the stacked hv NMOS as multi-finger devices with a guard ring
   * - cw_recharge
     - 24.7 x 31.6
     - the stacked hv PMOS as multi-finger devices with a guard ring, and the RM floor NMOS in a substrate ring of its own

The sizes are the bounding boxes of the GDS that ``make layout`` writes. DRC and LVS are judged by ``signoff run`` on each block's own configuration (``signoff/cw_BLOCK.toml``). In the run named at the top all four blocks were DRC clean (antenna and density rules not run) and LVS matched; cw_comparator and cw_quench ended SIGNOFF PASS, and cw_divider and cw_recharge SIGNOFF OPEN on their block rows, which stand under Open rows. The project's own script ``layout/rules.py`` checks LU.b (a substrate tie within 20 um of every N+ area outside a well) and the spacing beside wide metal on the four GDS; it found no violation of either in that run (rules bench).

.. image:: plots/layout_cw_comparator.png

.. image:: plots/layout_cw_divider.png

.. image:: plots/layout_cw_quench.png

.. image:: plots/layout_cw_recharge.png

The pictures are made from the GDS by ``doc/plots/layout_png.py`` with the kit's KLayout layer properties.

Model
-----

The Python model in ``model/`` describes the front end in three parts, one module each:

- ``threshold.py`` refers the comparator's trip point to the cathode. The sense ladder sets SENSE = k_s CAT less the base current times the ladder's source resistance. REF = k_r (VREC less the replica's drop) less the same term on the REF side, and at the trip the pair shares its tail, so each side draws half of the total base current. The spread comes from each rhigh device (5% sheet-resistance sigma over the root of its area in um2), through the ladder ratios, and from the npn arrays (10% area sigma on each of 16 devices a side).
- ``deadtime.py`` adds the stages of one count cycle. The threshold crossing solves C dV/dt = -V/R (1 - exp(-t/tau)) for the SPAD bench model on the cathode's whole capacitance. The hold-off integrates C(V)/I(V) down the starved ramp to the Schmitt trip. The recharge is the gate shifter's delay plus C (V_trip - 0) over the stack's mean current. Comparator, QG drive, release and re-arm are block delays.
- ``counting.py`` gives the passive law m = n exp(-n t_dead), the active law m = n/(1 + n t_dead) and an event simulation of the front end's own cycle. That simulation is blind through the hold-off and counts an avalanche that strikes during the recharge at the RCH time-out.

The model bench (``model`` in ``signoff/cascode_warden.toml``, a command bench) runs at every corner. It simulates the blocks on their own at that corner through the corner's header and netlist, with the drawn blocks extracted:

.. list-table::
   :header-rows: 1

   * - Block run
     - Gives
   * - cathode: recharge stack and gate, divider, quench stack, injection, at rest
     - IP capacitance on CAT (AC at 50 MHz), rest level, keeper drop, REF
   * - comparator on cw_bias, 100 mV overdrive both ways
     - fall and rise delays, base currents
   * - resistors: each rhigh size of cw_divider alone
     - unit resistances at the corner, for the ladder ratios and source resistances
   * - holdoff ramp: cw_holdoff with the ramp node forced
     - ramp current and capacitance every 100 mV, Schmitt trip level
   * - holdoff edges: cw_holdoff driven by QG and RCH
     - input and output delays, RCH time-out
   * - recharge: cw_recharge_gate and cw_recharge into the cathode's capacitance
     - RCH to RG delay, mean stack current up to the threshold
   * - control: cw_control, cw_holdoff and cw_bias with DETB driven
     - QG drive, release and re-arm delays

It then runs one whole-circuit cycle (an avalanche at 600 ns, once REF has settled) and prints ``dead_error_pct``, the model's dead time against the transistors', which the row model_dead holds within 10% at every corner. The model reads the ladders' topology and device sizes from the divider's schematic netlist. The whole-circuit cycle uses the extracted drawn blocks, as every other bench does.

.. include:: datasheet_model.rst

.. image:: plots/dead_stages.png

.. image:: plots/count_rate.png

.. image:: plots/offset.png

The plots are made by ``doc/plots/make_plots.py`` (subcommands ``dead-stages``, ``count-rate`` and ``offset``) and the table by ``doc/model_table.py``, from the run named in each.

The transistor points of the count-rate plot come from ``make flux`` (``doc/flux.rst``): the whole front end at tt, with the drawn blocks extracted, on the circuit of commit 596e245, under one seeded Poisson photon train a rate for 1 us. It counted 16, 39, 73, 105 and 112 pulses for 17, 44, 126, 359 and 605 photons at 10, 40, 120, 300 and 600 Mphotons/s, where the model's event simulation of the same photons with the model bench's cycle at tt gives 16, 39, 77, 108 and 120. Every run ended re-armed and counted nothing before the first photon. At every rate the circuit counts more than the active law gives for an 8.68 ns dead time at the nominal rate (9.2, 29.7, 58.8, 83.2 and 96.6 counts), because an avalanche that strikes during a recharge is counted at the re-arm and is followed by a hold-off and a time-out only, so the front end is blind for less than its dead time. It follows neither law; the event model, which has these rules, stays within 8 counts of the circuit. The passive law is far below both at high rates.

The sequencer bench's behavioural front end takes its dead time, its PULSE width (QG set to the start of the recharge) and its shortest PULSE delay from the model bench at tt, through ``tb/cw_frontend_timing.svh`` (``make model-tt timing``). The injection path ahead of the avalanche is not in the model, so the bench spreads the PULSE delay over 8 ns beyond the model's detect time, which also lands PULSE at every phase of the sequencer clock.

Open rows
---------

These rows miss their limit or are not done, and each stands in ``signoff/pending`` with its reason.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Reason
   * - Largest hv device voltage while counting
     - 3.84 V (ff_hot)
     - 3.6 V
     - logic edges in cw_control and cw_recharge_gate pass VDD33, which is itself 3.6 V at the fast corners, by up to 0.23 V
   * - Largest hv device voltage over the wake bench's short sleeps and wake-ups
     - 3.86 V (ff_hot)
     - 3.6 V
     - the same logic edges
   * - Largest hv device voltage from PD release, out of a settled sleep, to the end of the first recharge
     - 3.83 V (ff_cold)
     - 3.6 V
     - the same logic edges; the recharge stack itself stays at 3.51 V or less
   * - Largest hv device voltage over the TEST injections
     - 4.08 V (ff_hot)
     - 3.6 V
     - CAT's edge pushes the injection plate past its rail, and the TEST level shifter at ff_cold
   * - Largest hv device voltage over power-up
     - 3.97 V (ff_cold)
     - 3.6 V
     - the KG latch of cw_recharge_gate in the reverse rail order
   * - npn reverse VEB over sleep and wake-up
     - 1.24 V (ff_hot)
     - 1.0 V
     - in sleep SENSE sits at 0 V while the REF bases stay near 1.6 V, so the shared emitter floats high
   * - Threshold distance, first avalanche after a rest
     - 54.9 mV (ss_hot)
     - 70 to 130 mV
     - at cap wcs the divider's high-frequency ratio is 16% above its DC ratio, so SENSE falls faster than CAT/3
   * - SENSE above its final value after a recharge
     - 762 mV (ss_cold)
     - 300 mV
     - the compensation is biased high, and a smaller overshoot at wcs needs more cmim than the 0.8 pF load allows
   * - SENSE below its final value after a recharge
     - 51.3 mV (ff_cold)
     - 10 mV
     - the extracted comparator loads SENSE with about 110 fF, where the divider was compensated for 80 fF
   * - RG back before QG rises, after a recharge-struck avalanche
     - QG 1.45 ns early (ss_hot)
     - 0 ns
     - RG is held low and needs about 1.2 ns to return (recharge_hit bench)
   * - CAT rise through the drawn recharge stack alone
     - 1.26 ns (ss_hot, extracted)
     - 1.15 ns
     - above the plan's recharge budget, while the whole-circuit dead time is met
   * - SENSE undershoot, drawn divider alone
     - 74.2 mV (ff_cold, extracted)
     - 10 mV
     - same cause as SENSE below its final value

While counting, the sense npn's reverse VEB reaches 0.998 V at ss_hot and 1.000 V at ff_hot, on the kit's 1.0 V minimum BVEBO, which the row still passes with no margin.

Limitations
-----------

- At rest SENSE is only 25 mV above REF, which leaves the comparator's restore stage partly switched, so its pull-down conducts against the pull-up. This costs about 0.5 mA from VDD33 at tt and holds DETB at 3.14 V instead of 3.27 V at rest (quench bench, tt).
- While the SENSE overshoot after a recharge decays, with a time constant of about 15 ns, the threshold sits further below CAT, up to 128 mV 25 ns after the previous avalanche at ss_cold. An avalanche closer than about 15 ns to a re-arm meets SENSE still overshooting, which lengthens its reaction.
- An avalanche that starts early in a recharge carries about four times the charge of a normal one (19.8 pC at ss_hot, recharge_hit bench) before it is quenched.
- The REF ladder sets the threshold at a fixed ratio of the rest level, 112 mV below 5.00 V and 118 mV below 5.25 V, so the threshold distance follows VREC.
- At wake-up REF dips by about 110 mV for about 100 ns while the cascode gates charge from the VCB tap (threshold bench, ff_cold). The wake-up time is unchanged.
- At crossed corners beyond the five locked ones (``make crossings``, schematic), power at 40 Mcounts/s reaches 17.3 mW at ff_wcs_hot against 15 mW, which the specification judges at tt only.
