Design failures
===============

Each note gives what failed, its cause and the fix. The figures come from schematic simulations at the corner named.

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

REF and VCB collapsed in every hold-off and in wake-up
   The REF ladder hung from VREC through a replica whose gate was the keeper gate KG, which is off from the detection to the re-arm and through the whole wake timer. The whole-circuit quench bench at tt showed REF and VCB near 0 V after PD release, DETB at mid-rail and a recharge loop with no re-arm. The replica's gate now sits on its own copy of the KG pull-up and clamp (KGR), at the keeper's on-level, so REF follows the keeper's level whatever the sequence does.

Self-test logic
---------------

Count unknown in d_cosim
   d_cosim sets every input to 0 before the Icarus processes start, so a reset that is low from the start gives no falling edge and the PULSE-clocked counter stayed unknown. The d_cosim wrapper holds its reset high for the first 1 ps.

Planted toggle fault not caught at first
   With the behavioural front end's PULSE delay fixed at 4 to 6 ns, paired pulses always fell into different clock periods. The model now draws its delay from 1 to 9 ns, so PULSE lands at every clock phase.
