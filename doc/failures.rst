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

Hold-off spread by 42% over the corners
   The starved hold-off mirror's current, (VDD33 less VGS) over its resistor, fell faster than the ramp's swing at 3.0 V, ss and cold, so the hold-off grew from 4.84 ns at tt to 6.86 ns at ss_cold and the dead time reached 11.76 ns (development runner of cw_holdoff with the signoff corner header, and quench bench). The ramp now discharges through rppd to a trip at a fixed fraction of VDD33, which follows only R times C: 4.15 ns at tt and 5.03 ns at ss_hot (holdoff bench).

Dead time at ss_hot with a 4.4 ns hold-off
   The first rppd hold-off of 4.4 ns nominal gave 10.90 ns of dead time at ss_hot (quench bench). It is now 4.2 ns nominal.

Hold-off moved when the reset device shrank
   A 2 um reset PMOS instead of 8 um took junction capacitance off the ramp and cut the hold-off by 7% at tt (holdoff bench). The discharge resistor was retuned.

TOUT pulled to -0.48 V
   The CLRB edge coupled through the clear gate into TOUT, which a 1 um device held (quench bench, tt, 3.79 V on its driver). The TOUT driver is four times wider and the coupling devices smaller.

Inner nodes of PMOS stacks pumped above VDD33
   The ARMED latch stack reached 3.72 V at tt and the KEN stack 4.0 V at ff_cold (quench bench), because the input that switched sat next to the rail while the other device was off. The static input now sits at the rail.

FORCE pushed to -0.27 V and CLRB to 4.05 V
   At ff_cold the ARMI edge pushed FORCE below VSS through the NOR, and with a weakened pull-up the TOUT edge pushed CLRB above VDD33 (quench bench). The NOR was reordered, the NAND pull-down strengthened, the CLRB pull-up restored and the coupling devices made smaller.

Power-up with PD low left the cycle latch random
   With the wake capacitor to VSS a power-up with PD held low never asserted FORCE (powerup_awake bench, tt). The capacitor now goes to VDD33, so WAKE rises with the rail and the power-up runs as a wake-up.

The re-arm sweep missed avalanche starts
   The start crossing of the avalanche falls 1.3 ps before the trigger crossing, outside the window of the sweep's post script. The window now opens 0.3 ns before the trigger.

Reverse rail order charged CAT
   With VREC up before VDD33 the RY and RYB latch started with RYB high, so RG sat at VMID and CAT followed VREC while the quench cascode's gate was at 0 V (powerup bench, ff_hot, 5.33 V). Releasing the force at 0.8 V of VDD33 still let power-on RCH and KEN pulses charge CAT (4.13 V). The stacks are now forced off through rhigh pull-ups until VDD33 passes VMID plus a threshold, and RCH and KEN are ignored until then.

Recharge too slow without the VMID hold
   With RG falling only to VMID plus a threshold, CAT took 2.73 ns to reach 90% at ss_cold and the dead time was 12.84 ns (quench bench). The NMOS that finishes RG at VMID is kept, made safe by the force.

VMID lifted by latch leakage
   Latch holds with their gate near VMID leaked into VMID and lifted it to 0.41 VREC, which put 3.79 V on the recharge cascode at ff_hot (quench bench). The holds are 6 um long and VMID sits at 0.34 VREC.

VL3 lagged the VREC ramp
   VL3, decoupled only to VSS, lagged a 20 ns VREC ramp, so a level-shifter cascode saw 4.31 V at ss_cold (quench and wake benches). Its decoupling is split, 1.5 pF to VREC and 1.0 pF to VSS.

Sleep current from the VDD33 detector
   A 300 um rhigh pull-down under the VDD33 detector drew 4.5 uA from VDD33 in sleep, which gave 5.69 uA at ff_hot against the specification's 5 uA (wake bench). It is 2000 um long.

Injection latch kicked above VDD33
   A NOR node of cw_inject floated at VDD33 and the reset edge kicked it to 3.97 V at ff_hot (quench bench). The stack order is swapped.

Recharge cascode at 3.65 V while counting
   The NMOS that finishes RG at VMID dumped about 1.1 pC of the switch's gate charge into VMID on every recharge, and the RY, RYB and KGB holds another 0.36 pC. VMID climbed from 1.78 to 1.93 V over four avalanches 25 ns apart, and the cascode's VDS, about VMID plus its 1.93 V VSG less CAT, reached 3.50 to 3.65 V after each RCH rise and 3.81 V after the recharge-struck avalanche (quench bench, ff_cold, drawn blocks extracted). The finish and the holds now go to VLOW, a PMOS follower under a replica diode from VMID that sinks their charge to VSS, so VMID climbs 3.5 mV or less over the train at every corner (same bench).

The follower alone left the recharge-struck peak at 3.59 V
   With VLOW in place the regular peaks fell to 3.49 V, but the recharge after the recharge-struck avalanche still reached 3.59 V at ff_cold (quench bench with a 100 ps step cap, drawn blocks extracted). Its cycle is short, so RYB was still 0.5 V above its low level at the next RCH rise, the coupling edge lifted it higher than usual and the RG finish came early. The RYB hold is now 2 um long and the finishing NMOS 4 um wide, which gives 3.49 V on the regular recharges and 3.51 V on that one (quench bench, ff_cold, drawn blocks extracted).

RYB dipped 3.66 V below VREC
   With VLOW at VMID, RYB fell 0.19 V below it at every RCH rise, where the RY edge and the Miller dip of RCH4 couple into it, so the RG pull-up and the latch PMOS saw 3.66 V from VREC to their gate at ff_hot (quench bench, drawn blocks extracted). The replica diode is now the follower's size on an eighth of its current, which sets VLOW 0.07 to 0.09 V above VMID at rest, and those devices see 3.56 V or less at ff_cold and ff_hot (same bench).

Stronger RY and RYB holds raised the cascode VDS
   Both holds at 2 um instead of 6 um let RY fall faster, RYB and the RG finish followed earlier, and the regular peaks rose from 3.49 to 3.56 V at ff_cold (quench bench with a 100 ps step cap, drawn blocks extracted). Only the RYB hold is shortened.

QG pushed to -0.24 V when the hold-off ended
   The 24 um reset device of QG turned off in about 60 ps as HEND fell, and half of its channel charge went into QG, which only the weak keeper holds once the device is off (quench bench, ff_cold, schematic logic). HEND now falls through a 1 um device in about 0.5 ns, so the charge drains to VSS through the device while it still conducts.

QARM and QG kicked above VDD33 by the ARM switch
   The 60 um ARM switch turned off fast, and its channel charge lifted QARM to 4.05 V at sleep entry (wake bench, ff_cold) and QARM and QG by 0.26 and 0.20 V in every cycle (quench bench, ff_cold). ARMB now rises through a 4 um device, and QARM has 300 fF of cap_cmim to VDD33, which also feeds the QG pull-up.

PD shifter node pushed to -0.44 V as PD released
   PDLA floats between the release of its pull-down and the flip of the latch, and the falling PDLB coupled into it through the gate of the 1 um by 2 um latch PMOS (wake bench, ff_cold, 4.04 V). The latch PMOS are 0.5 um by 1 um, with the same strength and a quarter of the gate, and each shifter node has 30 fF.

Floating inner nodes of the NAND and NOR stacks
   With the device next to the rail off, the inner node of a two-input stack floated, and edges on the other input pumped it up to a junction drop past the rail: -0.38 V in the ARMED set NAND, +0.37 V in the KEN and ARMED NORs, -0.37 V under the QG reset device (wake bench, ff_cold). A small device now holds each inner node at the rail while the rail-side input is off, which agrees with the gate's output in that state. In the CYC NOR a 1 um holder left the node at -0.26 V against +0.12 V without it, because the 6 um CYCB device pushed against it, and in the clear gate holders on the NMOS inner nodes coupled their full swing into the upper gate through its channel (DT +0.56 V, DET +0.24 V). Those holders were sized against the device beside them or dropped (shortened copy of the quench bench with the avalanches from 400 ns, ff_cold). The holder under the QG reset device let the HEND rise at sleep entry lift that node to +0.44 V, so it also has 150 fF of cap_cmim, and in the ARMED latch the SETARMED edge lifted ARMEDB to +0.29 V through the 4 um latch PMOS, which are now 2 um with a 2 um set device and leave +0.22 V (wake bench, ff_cold).

Clear gate inner node at +0.58 V
   The PMOS pair of the CLRB gate floated whenever DETH was high, and the time-out edge pumped it to 4.17 V (wake bench, ff_cold). Swapping the pair moved the pump to the DETH edge (+0.48 V). The clear is now a NAND of DT, RCHI and FORCEB, with DT a NAND of DET and TOUTB, so no PMOS stack is left. The path from DETB to the clear keeps its two gates.

Hold-off foot pushed to -0.47 V
   The hold-off switch sat between the ramp and the rppd, so its source was a floating foot node, and its channel charge took the foot to -0.45 V as QG fell after a wake-up (wake bench, ff_cold). A half-size dummy switch on QGI made it -0.47 V, because QGI moves one inverter delay before the switch. The switch now sits below the resistor with its source on VSS and turns off slowly. The resistor moved from 125 to 139 um to keep the hold-off at 4.15 ns at tt (holdoff bench).

Cycle latch kicks of -0.30 V
   While a PMOS of the CYC and CYCB NOR latch is on, its channel couples the edge of its drain into its gate, so the fast CYC fall took CYCB to -0.30 V and the CYCB fall took CYC to -0.22 V (quench bench, ff_cold). The 12 um latch PMOS are 6 um, the CYC pull-up 2 um, the CYC hold 4 um and the CYC clear device 2 um. A 2 um CYC pull-up alone left CYC at -0.43 V and a 1 um CYC hold at -0.44 V (shortened copy of the quench bench, ff_cold).

RM fell towards 0 V in sleep
   In sleep QG holds CAT at 0 V and RG and KG sit at VREC, so the recharge cascode cuts off once RM falls to VMID plus a threshold, and leakage then carries RM towards 0 V. Started from the sleep operating point, RM sat at 0.040 V at tt, which put 4.96 V across the recharge switch and keeper, and 5.01 V until the first recharge after the release (sleep deck started with the rails up, circuit of commit 4721a23, blocks extracted). After 10 us of sleep from power-up RM was still falling by 7.9 mV (tt) and 8.4 mV (ss_cold) in 200 ns (sleep bench, same circuit). The wake bench sleeps for 40 and 250 ns only, so it never showed this. A 1 um by 1 um hv NMOS from VREC to RM with its gate on VL3 (0.6 VREC) now holds RM at VL3 less a threshold. RM settles at 1.88 V (ss_cold) to 2.20 V (ff_cold), the switch and keeper see 3.13 V or less, and the recharge stack 3.51 V or less from the sleep to the end of the first recharge (sleep bench, clean-clone run of commit 52b04e2, blocks extracted).

Logic edges still cross the rails by up to 0.23 V at 3.6 V
   After the fixes above the largest excursion of a logic node in the quench and wake benches at ff_cold is 0.23 V (DT above VDD33, where the clear gate's DT device couples the CLRB edge in through its channel), and about a dozen nodes pass a rail by 0.15 to 0.19 V. These are the ordinary kicks of a CMOS gate whose input swings in 50 to 100 ps through the gate-drain capacitance of the hv devices into an output of 30 to 80 fF. At VDD33 of 3.6 V the supply path leaves about 3 mV between a node and the kit's 3.6 V, so a gate-level fix would need node capacitances about fifty times the coupling capacitance or edges several nanoseconds long, which the reaction and dead-time budgets do not allow. The logic devices then see 3.83 V at ff_cold (quench and wake benches, schematic logic), against 3.51 V at tt. Meeting the rating at the fast corners needs a logic rail that follows VDD33 up to about 3.3 V and stops there, with the level shifting into cw_recharge_gate, cw_comparator and cw_bias checked for a high level 0.3 V below VDD33. A diode or resistor drop cannot give such a rail, because it either costs 0.6 V at 3.0 V or moves with the logic current, so the rail needs a temperature-stable reference that the cells do not have. It was not drawn or simulated.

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

SENSE settled from below after a recharge
   The settle bench recharged at 50 ns, when the REF ladder had not settled (REF at 0.50 V instead of 1.53 V), so the sense npns saturated and loaded SENSE. With the recharge moved to 600 ns, after REF has settled, the undershoot is 4.5 mV at tt (settle bench, schematic). Every bench that judges the threshold or a count cycle now fails unless REF moved by 1 mV or less in the 200 ns before its first event.

A sense-ladder resistor hid an uncompensated inner node
   Each sense-ladder resistor was one rhigh device, whose model puts half of its body capacitance at each end, so the simulated divider had no inner node. Drawn as two units in series, or simulated as four (development bench of the divider alone with an ideal 5 V step through 150 Ohm), SENSE undershot its final value by 137 mV (ss_hot) to 183 mV cathode-referred (ff_hot), more than the 100 mV threshold. The middle of each resistor now has its own cap_cmim to CAT, sized at twice its body capacitance on the top resistor and one fifth of it on the bottom ones, and C1 is 11 um square. On the extracted divider the undershoot after a cathode step is 2.5 mV or less at every corner (signoff/cw_divider.toml).

Benches at ss_cold did not finish
   After the npn diode clamps were added, the wake, powerup and top benches at ss_cold ran past the 30-minute time-out, while the other corners finished in 3 to 10 minutes. The clamp npns sit at zero current for most of each run, and in the cold their self-heating nodes stall the solver. With ``rshunt=1e10`` in the project's simulator options the wake bench at ss_cold finishes in about 6 minutes. The shunts draw under 1 nA a node, which only adds to the sleep current that the bench reports.

npn13G2 operating point fails in the cold
   With every rail up at time zero and the comparator asleep, the npn13G2 devices sit at zero current and the operating point at ss_cold fails with 'timestep too small'. The benches now ramp the rails from 0 V in 20 ns with PD high, which gives a trivial operating point.

REF and VCB collapsed in every hold-off and in wake-up
   The REF ladder hung from VREC through a replica whose gate was the keeper gate KG, which is off from the detection to the re-arm and through the whole wake timer. The whole-circuit quench bench at tt showed REF and VCB near 0 V after PD release, DETB at mid-rail and a recharge loop with no re-arm. The replica's gate now sits on its own copy of the KG pull-up and clamp (KGR), at the keeper's on-level, so REF follows the keeper's level whatever the sequence does.

Follower VCE of 1.60 V at ff_cold
   The first-stage load swing grew with the tail current and so with VDD33, and VBE grows in the cold (quench bench, ff_cold, 1.604 V). Four npn diodes across each load clamp the drop to about one VBE and the follower collector resistor is longer: 1.305 V at ff_cold and 1.361 V at ss_cold.

DC threshold sweeps failed or stalled
   The operating point failed in 31 of 41 mismatch samples at ff_cold, because the latches of cw_recharge_gate have two DC states. The bench sets nodesets on the awake state. The sweep also stalled where the sense npns cut off, because their self-heating node has no path at zero current, so each has a 1e10 Ohm shunt, which moves the offset by 0.18 mV against 1e12. Three bracketing sweeps took 20 s a sample, so the bench now runs one ratio-spaced sweep of 1000 steps in about 4 s.

Threshold sweeps lost their operating point after the merge
   In the clean-clone CI run after the keeper, the recharge gate and VMID changed, 86 of 200 threshold runs found no DC operating point, because the nodesets still named VMID at 0.38 VREC and did not cover the new VDD33 detector. With the nodesets brought up to date all 40 tt samples and every nominal corner run converge, but about a third of the ss_cold mismatch samples still fail (listed in ``signoff/pending``).

Threshold sweeps failed with the extracted comparator
   With cw_comparator simulated from its layout, 28 of 40 ss_cold mismatch samples of the threshold bench gave no value (single-bench run of branch converge). Twelve found no operating point at the first point, and sixteen lost it where the draw passes the keeper's largest current and CAT drops from about 1.9 V to 0.2 V in one step. The nodesets left the comparator's collectors, followers and restore stage at 0 V, which forward-biases the input npns' collector junctions on the first iteration, and gmin stepping, source stepping and the transient operating point then failed on the npns in the cold. A sweep point that fails restarts from the same nodesets. Every comparator node now has a nodeset, the hints for REF and VCB match the present ladder, and a sweep point may take 1000 iterations (``itl2``), so the drop resolves without a restart. The samples that converged before give the same offset to within 1 uV, and all 41 ss_cold samples gave a value (single-bench run of branch converge). KLU, a finer or ramped transient operating point (``optran``) and more gmin or source steps did not cure the failing samples.

Threshold sweeps lost their operating point where CAT collapsed
   In the clean-clone CI run of commit bd6fcc7, 14 of 200 threshold runs gave no value (6 at tt, 6 at ff_hot, 2 at ss_hot), most of them past the trip, where the current draw passes the keeper's largest current and CAT falls from about 1.9 V to near 0 V in one step. With 1000 iterations a point each run took about 70 s of CPU. The bench now forces CAT along a ramp from its rest level to 0 V instead of drawing current, so no step is left where the keeper runs out.

   A first version found the rest level with an operating point and then ran three DC analyses (3 mV steps to find the trip, 0.1 mV steps through it, 50 mV steps to 0 V). Every DC analysis after the first in a run finds its first point afresh, and in some mismatch samples that point was far from a solution (SENSE 353 mV low at rest at ss_cold), with the next few points returning only step by step. Five of 40 ss_cold samples were refused by the monotonic checks, and one gave an offset 6.4 mV off. The ramp is now one sweep and the run's first analysis: its first point leaves CAT free at the keeper's level, and from the second on CAT follows VREC less the ramp's depth, with 0.5 mV steps from 50 to 190 mV below VREC. gmin is 10 pS, which brought back one ss_cold sample that had lost the rest point in gmin stepping. In the five-corner run of 200 samples, 199 gave a value, and the offset is within its limit at every corner (mean and 3 sigma from -22.3 mV at ff_cold to +23.1 mV at ss_hot, comparator and divider extracted). ff_hot sample 2 still finds no operating point (singular matrix at the inner nodes of dummy npns, then NaN), so the row stays in ``signoff/pending``. Against the draw bench of the bd6fcc7 run the offsets moved by 0.015 mV or less at tt, ss_hot, ff_hot and ff_cold, and by up to 0.15 mV at ss_cold, except ss_cold sample 4, which read 3.6 mV there and reads 10.0 mV on the forced ramp, where SENSE, REF and DETB follow CAT smoothly from the rest point on. That rest point, like those of 7 other runs (6 at ss_cold, and the failing ff_hot sample), came only from ngspice's transient fallback, and the draw bench's points were not kept, so which of the two values is right was not traced. A run takes about 14 s of CPU. The ramp also reaches 0 V at ff_cold, where the 5 mA draw had left CAT at 3.6 V against the 32 um keeper, so vce_cutoff is now taken with the sense npn cut off at every corner.

The settle bench recharged before REF had settled at the fast corners
   In the clean-clone CI run of commit bd6fcc7, which is the first with the comparator extracted, REF still moved 1.02 mV (ff_cold) and 1.08 mV (ff_hot) in the 200 ns before the settle bench's recharge at 600 ns, and its post script refused both runs. A recharge at 1000 ns gave the same 1.08 mV at ff_hot (single settle run), and REF had moved by 0.009 mV between 400 and 600 ns there: REF had settled, and the post script measured its own cycle. It took REF's value at the RCH rise, 0.5 ns after QG had started to fall, and the QG edge kicks CAT and with it REF by about 1 mV within that time. The post script now judges REF over the 200 ns before QG leaves 95% of its high level, and the recharge stays at 600 ns. Its two ff runs then measure SENSE 48.8 mV (ff_hot) and 51.4 mV (ff_cold) below its final value, cathode-referred, about 10 ns after the recharge, against the specification's 10 mV (single settle runs, comparator and divider extracted); settle_below stands in ``signoff/pending`` with those figures.

SENSE undershoots after a recharge at the fast corners
   The divider's compensation was set against the 80 fF that the divider block bench puts on SENSE for the comparator's npn bases. The extracted comparator takes about 107 fF at ff_hot and 112 to 134 fF at ss_cold (the charge into its SENSE pin over the recharge divided by the SENSE swing, settle bench with a current monitor on the pin). Of this, 46 fF is the comparator's own wiring, and 20 fF of that couples to REF. At cap bcs the extra load leaves the slow mode of the sense ladder, about 12 ns, below the DC ratio. SENSE is 88 mV above its final value just after RCH ends and 48.8 mV (ff_hot) and 51.4 mV (ff_cold) below it a few nanoseconds later (6 ns at ff_hot), cathode-referred, while CAT is already within 2.4 mV of its final value. REF is then still about 9 mV above its own final value, so SENSE clears it by only 5.6 mV and DETB dips to 2.83 V (ff_hot). The divider alone with 107 fF in place of 80 fF on SENSE undershoots by 63.5 mV at ff_hot (development bench of the divider after a 150 Ohm cathode step), so the REF kick, the keeper handover and the QG edge are not the cause.

   A 13.2 um C2 in place of 12.3 um cures the undershoot: 0.5 mV (ff_hot), 1.7 mV (ff_cold) and 0 mV at tt, ss_cold and ss_hot, while the overshoot is 145 mV (ff_hot), 157 mV (ff_cold), 495 mV (tt), 791 mV (ss_cold) and 790 mV (ss_hot) (single settle runs, comparator and divider extracted). It costs about 4 fF of IP load (0.797 pF at ss_hot, 0.796 pF at ss_cold, single load runs), and the extracted divider still passes its own configuration. The change raises the slow mode at every corner, though. 14 ns after the recharge at ss_cold SENSE stands 335 mV instead of 268 mV above its final value, and the quench bench's threshold distance for avalanches 25 ns apart rises from 116.4 mV to 133.1 mV at ss_hot, over its 130 mV limit (single quench runs). The change was therefore not kept. A larger C1 gives less for each femtofarad of IP load, and moving area from C2 to C1 brings the undershoot back. Every cmim change moves the fast and the slow corners together, because cap_cmim spreads by 10% while the rhigh body capacitance and the comparator do not.

   The divider block bench could not see this failure, because it loaded SENSE with 80 fF. It now loads SENSE with 110 fF, and the extracted divider alone undershoots by 73.5 mV (ff_hot) and 74.1 mV (ff_cold) after its cathode step (signoff run of cw_divider), so its row block_undershoot stands in ``signoff/pending`` with settle_below. The cures that are left, cmim on both sides of SENSE (about 1.8 pF more, beyond the IP load) or a lower-resistance sense ladder (more ladder current and keeper drop), were not simulated.

Threshold 112 mV below the rest level at 5 V
   The REF ladder's 34.4 um head unit set REF at 0.32585 of the ladder top against the sense ratio of 0.33333, so the threshold sat 2.245% of CAT below the rest level, and the offset of 40 samples reached -32.7 mV at ff_cold and -33.8 mV at ff_hot (clean-clone CI). A 31.7 um head unit centres it at 5.0 V: 0.0 mV mean at tt, and -6.5 mV (ff_cold) to +6.5 mV (ss_hot) on the nominal samples.

The top bench injected before REF had settled at ss_cold
   At ss_cold REF needs about 365 ns from power-up to settle within 1 mV, and the top bench started its injections at 500 ns, so its post script refused the run (REF moved 2.77 mV in the 200 ns before). The sequencer now starts at 700 ns, and the ss_cold run counts 8.

The missing-bleed fault passed the DC threshold bench
   In a DC sweep the starved collector settles at a VCE of 1.37 V at ff_cold, so the planted missing-bleed fault is aimed at the quench bench's VCE row, which read 1.54 V at tt with it while the comparator was simulated from its schematic. With the comparator extracted the fault gives 1.41 V at tt and 1.51 V at ff_cold (single quench runs of the patched copy), so it is now caught at ff_cold only, and the patch takes the bleeds out of the layout as well.

A SENSE clamp on NBIAS moved the threshold while counting
   While CAT is quenched the sense npn array is reverse-biased from emitter to base by 0.950 V at tt, 0.899 V at ss_cold, 0.997 V at ss_hot, 0.998 V at ff_hot and 0.901 V at ff_cold, against the kit's minimum BVEBO of 1.0 V, because the divider's high-frequency ratio sits above its DC ratio and the CAT fall takes SENSE to -0.18 V (tt) and -0.25 V (ss_hot), where it stays for the 6 ns of the hold-off (quench bench, four blocks extracted). A clamp was drawn in cw_comparator: an hv NMOS of four 1 um fingers, 1 um long, from VDD33 to SENSE with its gate on NBIAS, off at rest and at the bias current density with SENSE at 0 V. It kept cw_comparator DRC clean and LVS matched and left the block delay at 0.533 ns (ss_cold, 0.5327 ns without it), but it failed in both benches that judge the sense ladder's state.

   In the settle bench it holds SENSE at 0.17 V while CAT rests at 0 V, so the overshoot after the recharge rose from 764 mV to 1221 mV at ss_cold. In the quench bench at ss_hot it lifted SENSE to +0.08 V by the end of the hold-off, and SENSE was still 74 mV higher when the next avalanche came 25 ns later, so the threshold distance for avalanches 25 ns apart rose from 103 to 116 mV to 307 to 341 mV and the reaction from 0.70 to 0.85 ns, while the reverse VEB fell only to 0.922 V (single runs, blocks extracted). The charge that any clamp puts into SENSE stays in the sense ladder, whose slow mode of about 14 ns still holds 28% of it at the next avalanche. An ideal clamp that held SENSE at the -0.15 V that 0.9 V needs at ss_hot would, by the lift it needs, still put in about a fifth of this charge, which is more than the 14 mV left to distance_count_high at ss_hot allows. A MOS clamp also changes its current by at most a decade for every 70 to 85 mV, so one that supplies tens of microamps at -0.15 V still conducts enough at 0 V to move the settle bench. At ff_hot SENSE dips only to -0.07 V, but the emitters sit at 0.93 V (REF less a hot VBE), so the reverse VEB is 0.998 V there and would still be 0.93 V with SENSE held at 0 V (quench bench, blocks extracted). The clamp was dropped. The reverse VEB has to come down in the divider, where both the high-frequency excess and the level of SENSE and REF are set.

The sense npn array is reverse-biased for the whole sleep
   In sleep CAT and SENSE sit at 0 V, while the REF ladder stays on and holds the REF bases at about 1.6 V. With the tail off, the shared emitter node floats at REF less a leakage VBE, so the sense npns see a reverse VEB of 0.92 V (ss_cold) to 1.16 V (ff_hot) through the sleep and up to 1.24 V (ff_hot) as PD releases (wake bench, four blocks extracted), against the kit's minimum BVEBO of 1.0 V. Three cures on the REF bases were drawn and simulated, and none was kept, so the row stays open.

   First, the REF bases on a node of their own behind an NMOS pass gated by PD33B, with an NMOS hold to VSS gated by PD33. PD33B rises about 2 ns before PD33 falls at a wake-up and PD33 rises 1.5 ns before PD33B falls at sleep entry, so both devices conducted together and REF fell from 1.628 V to 0.607 V at the wake-up (wake bench, tt, blocks extracted).

   Second, a 16 um PMOS pass on PD33 with the hold on PD33, which can never conduct with its hold. With REF still near 1 V after power-up its body-affected threshold left it nearly off, the REF bases stayed at 0.2 to 0.7 V while the tail was already on, the emitters went to 0 V and the sense npn VCE reached 1.532 V at tt at the first release (wake bench, blocks extracted).

   Third, a transmission gate (4 um NMOS on PD33B, 8 um PMOS on PD33) with a 2 um PMOS hold to VSS on PD33B. It keeps the sense VEB at 0.2 to 0.58 V in sleep, and the wake bench gives 0.906 V at tt and 0.873 V at ss_hot, but 1.014 V at ff_hot from the avalanches after the wake-up (below). It cost a deeper REF dip at the wake-up (1.406 V at tt against 1.507 V), 18 ps of reaction, 11 to 14 mV of measured threshold distance while counting (77.6 mV at tt against 91.1 mV), because SENSE's wiring now couples to the bases and not to the REF ladder, a block delay of 0.598 ns at ss_hot against the 0.60 ns limit, one tt mismatch sample of the threshold bench without an operating point, and an abort of the powerup bench at ff_hot with 'timestep too small' on a sense npn that was not traced (single runs, blocks extracted, comparator DRC clean and LVS matched). With the ff_hot figure still over 1.0 V and three rows pushed to their limits, it was not kept.

The reverse VEB while counting stays at REF less an active VBE
   When CAT is quenched, SENSE sits at or a little below 0 V and the REF half carries the whole tail, so the emitters sit at REF less its VBE. At ff_hot that is 0.937 V, and SENSE dips to -0.076 V through the divider's high-frequency excess, which gives 0.998 V in the quench bench and 1.014 V in the wake bench's avalanches 10 ns apart (blocks extracted). Neither a switch on the REF bases nor a clamp on SENSE can lower this figure without charging the sense ladder. What sets it is the input level, about 0.314 of VREC at ff_hot. A sense ratio of 0.30 instead of one third would lower REF by about 0.1 V and the figure to about 0.91 V, at the cost of a retuned divider and compensation, VCB moved with the REF ladder and a cathode-referred offset 11% larger. It was not simulated.

Self-test logic
---------------

Count unknown in d_cosim
   d_cosim sets every input to 0 before the Icarus processes start, so a reset that is low from the start gives no falling edge and the PULSE-clocked counter stayed unknown. The d_cosim wrapper holds its reset high for the first 1 ps.

Planted toggle fault not caught at first
   With the behavioural front end's PULSE delay fixed at 4 to 6 ns, paired pulses always fell into different clock periods. The model now draws its delay from 1 to 9 ns, so PULSE lands at every clock phase.

Layout
------

Generated MOS devices broke the kit's rules with some options
   With gate contacts on one side only (topc or botc 0) the generator moves the gate 0.19 um towards the guard ring, and the ring's pSD then sits closer than 0.30 um to the gate (pSD.j, pSD.i). Gate vias (viagate 100) put 0.23 um Metal2 pads 0.20 um from the drain and source strips (M2.b). The devices now keep contacts on both gate ends without gate vias, and the PMOS rings drop their contacts and Metal1 on the side that the gate leaves through.

Resistors drawn by Magic were no devices to LVS
   Magic writes rhigh without its EXTBlock and nSD layers. layout/resistor_layers.py adds both over every resistor body after Magic has written the GDS, with gaps under the 0.31 um EXTBlock space closed between the units of an array.

IP load on CAT 1 fF over its limit
   The extracted quench stack had Metal2 along the whole length of every drain and source strip, and the interleaved strips coupled CAT to the stack's middle node by about 31 fF, so the IP load read 0.801 pF at ss_hot. Metal2 now covers only the fifth of each strip where its Metal3 bar lands, and the load bench gives 0.788 pF at ss_hot and 0.792 pF at ss_cold (single-bench runs).

The drawn comparator missed its delay budget
   The comparator alone took 0.59 to 0.69 ns from SENSE crossing REF to DETB at half VDD33 (100 mV overdrive, 60 fF on DETB) after extraction, against the plan's 0.60 ns. Probing the extracted block bench at tt showed the loads crossing over 0.12 ns and the followers 0.13 ns after SENSE, so the restore stage took the other 0.52 ns. Its 0.25 mA tail charged the mirror nodes slowly, and the output PMOS was still on while the pull-down fought it. The restore tail is now 48 um (0.35 mA, 34 fingers in the band and 14 beside the restore pair), which gives 0.49 to 0.53 ns at the five corners (cw_comparator configuration, extracted). The pull-down now peaks at 1.13 mA at tt against 0.88 mA before. The cost is power. The quench bench's power row rises from 13.40 to 14.62 mW at tt and from 17.76 to 19.27 mW at ff_cold (single quench runs, comparator extracted), because VDD33 draws about 0.5 mA more at rest, where the tail itself adds only 0.14 mA. At rest SENSE is only 25 mV above REF, so the followers differ by 0.32 V, which does not switch the restore pair fully at the higher tail current. The sense half then keeps the pull-down partly on against the pull-up, and DETB rests at 3.14 V instead of 3.27 V (quench bench at tt). A 42 or 44 um tail would give about 0.58 or 0.56 ns at the slow corners (block bench, tail fingers added to the old extracted netlist) for a smaller share of this current.

   Smaller mirror devices were faster but moved the threshold. A 2.5 um push diode with a 10 um pull-up gave 0.41 to 0.44 ns, and a 2.5 um diode under the pull-down (with a 20 um restore pair and a 0.3 mA tail) 0.44 to 0.49 ns, but they shifted the offset at tt by +8.2 mV and +29.6 mV (threshold bench, no mismatch), because the narrower diode sits at a larger gate voltage, so the output device at half VDD33 no longer copies its current in the drawn ratio. Both were dropped.

The block bench found no operating point at tt
   With the larger restore tail, the extracted comparator's operating point at tt diverged from NBIAS at 0 V, with an HBT self-heating node at NaN and every stepping method failing. The block bench now starts NBIAS at 0.95 V with a nodeset, as the threshold bench does.

Waveforms of the quench bench were read on a wrong time axis
   With a maximum time step on the tran line and ``.options interp``, ngspice 45 wrote a raw file whose time axis stopped at 310 ns and then jumped to the end, and the post script found no second avalanche. The bench now writes every time step.

Benches
-------

Interpolated waveforms with a 0.2 ns step cap
   With ``.options interp`` kept and the step cap raised to 0.2 ns above the 20 ps print step, the wake bench at tt wrote PD at 4725 V and CAT at 5042 V between computed points, and the recharge_hit post found a hit at 21.7 ns (single runs, blocks extracted). The benches with a raised cap no longer interpolate their output.

The wake bench stopped counting at its first valid quench
   Gating the trigger train off at the first PULSE after the release cut the wake bench at tt from 464 s to 145 s of CPU, but the largest hv voltage fell from 3.784 V to 3.682 V, because the recharge cascode's peak came from the avalanches 10 ns apart after the wake-up (wake bench, tt, blocks extracted). That counting case stays in the bench.

A 1 ns step cap stopped the quench bench
   With the cap at 1 ns the quench bench at tt stopped with 'timestep too small' on a comparator npn during the recharge-struck avalanche, while 0.2 ns gave the figures of the 50 ps bench within 0.15% in 263 s of CPU against 485 s (single runs, tt, blocks extracted). The transient benches use 0.2 ns.

The powerup bench aborted with a 0.5 ns step cap
   In the clean-clone run of commit 2b037ca the powerup bench stopped with 'timestep too small' on a sense npn at 407 ns at tt (VREC ramping down with VDD33 up) and at 153 ns at ff_cold, where single runs of the same deck on the circuit before the VLOW and logic changes had finished. The bench is back on its 50 ps step, which every earlier run of it had finished on.

The sleep bench had no operating point at ff_cold
   Started with the rails up and PD high, so that the operating point would be the settled sleep, the sleep bench at ff_cold stopped before its first step: the HICUM temperature function received NaN, and gmin stepping, source stepping and the transient operating point (also with a 1 us supply ramp) all failed, on the circuit before and after the RM floor (blocks extracted). The bench now powers up in sleep and sleeps for 10 us, which RM needs at ss_cold.

The sleep bench aborted with 5 ns steps through the wake-up
   Steps of up to 5 ns carry the 10 us of sleep in 109 s of CPU at ss_cold, against 1000 s with the 0.2 ns cap, and moved the figures by 0.9 mV at most. Kept through the wake-up, they stopped the run at tt with 'timestep too small' on a comparator npn 75 ns after the release, as did 2 ns steps after a 1 us sleep. From 10 ns before the release a pulse source on a node of its own now holds the step to 0.2 ns (sleep bench, tt and ss_cold, blocks extracted).

The hold-off bench moved 17 ps with a 0.2 ns step cap
   The ramp of cw_holdoff discharges slowly, so the step grew to the cap and the trip came 17 ps early at tt (4.135 ns against 4.152 ns). The bench keeps a 20 ps cap, which gives 4.151 ns in 12 s of CPU.

Model
-----

The model's hold-off came out 17% short
   The first hold-off stage took one capacitance for the ramp node, from an AC run at rest with QG low, and gave 3.48 ns against 4.18 ns for cw_holdoff alone at tt. The node reads 77 fF at VDD33 but up to 113 fF near the Schmitt trip, where the trigger's devices conduct, and the Schmitt trigger itself needs 0.66 ns to regenerate once the ramp reaches its DC trip level. The model now integrates C(V)/I(V) from an AC run every 100 mV along the ramp, and takes the output stage from the ramp's crossing of the DC trip level to HEND, which gives 4.25 ns (model bench at tt).

The model's threshold sat 64 mV high
   The base currents were read at rest, where SENSE is 100 mV above REF and the sense array takes the whole tail (0.99 uA against 0.03 uA on the REF side), so the model charged 22 mV of base drop at SENSE and none at REF. At the trip the pair shares its tail, so each side now draws half of the total, and both drops nearly cancel through the matched source resistances of the two ladders.
