Design failures
===============

Each note gives what failed, its cause and the fix. The figures come from schematic simulations at the corner named, either in a block's own development bench (not committed) or, where a project bench is named, in that bench.

Switching path
--------------

VMID dipped 0.8 V on every quench
   The recharge cascode's gate charge (about 2.4 pC) landed on a 3 pF capacitor. VMID now has 20 pF, split 3 to 5 between VREC and VSS, which also lets it follow a fast VREC ramp.

Recharge switch too weak
   With RG resting at VMID plus a threshold (about 3.4 V) the PMOS switch had too little drive. An NMOS, driven from a latch between VREC and VMID, now finishes RG down to VMID.

RG level shifter did not flip
   The latch PMOS won against a clamp to VMID that had little gate drive. Coupling capacitors of 100 to 150 fF now flip the latch, and the clamp paths only hold the state.

Clamps and cascodes of the level shifters saw 3.8 to 5 V
   Latch nodes moved against an active pull-down. The pull-down gates are now timed through NOR gates around the coupling edges, and half-size dummy switches cancel the kick on the foot nodes.

VMID drifted to 2.27 V at ff_hot
   RG's charge and the pull-up resistor current pumped the VMID ladder. A 150 uA ladder and 900 kOhm pull-ups hold it at 2.23 V or less.

Keeper cascode at 4.3 V
   CAT fell while the keeper was still on. The keeper enable is now ARM and DETB high (KEN), so the keeper turns off when DETB falls, ahead of the quench.

No DC operating point for the whole front end
   The latches of the control have no defined state with every rail up at time zero. The development bench starts from a power-up ramp with PD held high. The project benches start in sleep.

Sense path
----------

DETB fall took 566 ps at ss_cold
   With 20 um PMOS mirrors the push side of the restore stage kept sourcing into DETB, because its diode turns off slowly. Mirrors of 5 um give 404 ps.

Input npn close to saturation
   With VCB at half the REF ladder, the sense side taking the whole tail saw a VCE of 0.04 to 0.4 V. VCB now taps 5/9 of a nine-unit ladder with 80 um cascodes, which gives 0.55 to 0.95 V.

Offset ramp read 2 to 6 mV high at the ss corners
   CAT moved 0.6 mV/ns in the threshold bench, and DETB lags at high gain. The ramp now moves CAT by less than 0.15 mV/ns.

Sense npn VCE of 1.34 V at wake after a short sleep
   VCB was still decaying while NBIAS, and with it the bleeds, came up. The always-on REF replica keeps VCB steady, so the clamp that first fixed it was removed.

Offset mean and 3 sigma at +33.3 and -32.7 mV (ss_hot, ff_hot)
   The restore-stage mismatch was amplified by the npn base current through the 23 kOhm SENSE source resistance, on top of a first-stage gain of only about 10. Loads of 0.97 kOhm with a follower-collector resistor, followers of four separate instances, a wider restore pair and a recentred trim give -26.7 and +28.0 mV.

Halving the sense-ladder current made the offset worse
   The base-current term doubles through the higher source resistance. The change was reverted.

Wide mirror fingers carry about 25% less current per um
   This is a narrow-width effect of the hv devices. The bias masters use 1 um (NMOS) and 2 um (PMOS) fingers, and every consumer of NBIAS and PBIAS must use the same fingers.

SENSE settles from below after a recharge (open)
   After the last comparator change, the settle bench shows SENSE rising to only about 0.24 of CAT on a 1.2 ns recharge from 0 V and settling from below, 0.35 V (ff_hot) to 1.68 V (ss_cold) cathode-referred below its final value. The input npns come out of cut-off on that edge and load SENSE. The cause is not isolated yet, and the row stands in ``signoff/pending``. The whole-circuit benches still re-arm at every corner.

npn13G2 operating point fails in the cold
   With every rail up at time zero and the comparator asleep, the npn13G2 devices sit at zero current and the operating point at ss_cold fails with 'timestep too small'. The benches now ramp the rails from 0 V in 20 ns with PD high, which gives a trivial operating point.

REF and VCB collapsed in every hold-off and in wake-up
   The REF ladder hung from VREC through a replica whose gate was the keeper gate KG, which is off from the detection to the re-arm and through the whole wake timer. The whole-circuit quench bench at tt showed REF and VCB near 0 V after PD release, DETB at mid-rail and a recharge loop with no re-arm. The replica's gate now sits on its own copy of the KG pull-up and clamp (KGR), at the keeper's on-level, so REF follows the keeper's level whatever the sequence does.

Self-test logic
---------------

Count unknown in d_cosim
   d_cosim sets every input to 0 before the Icarus processes start, so a reset that is low from the start gives no falling edge and the PULSE-clocked counter stayed unknown. The d_cosim wrapper holds its reset high for the first 1 ps.

Planted toggle fault not caught at first
   With the behavioural front end's PULSE delay fixed at 4 to 6 ns, paired pulses always fell into different clock periods. The model now draws its delay from 1 to 9 ns, so PULSE lands at every clock phase.
