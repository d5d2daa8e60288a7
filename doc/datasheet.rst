cascode-warden datasheet
========================

cascode-warden quenches and recharges one wire-bonded SPAD on IHP SG13G2. The cathode (CAT) idles at the recharge rail VREC, so the SPAD sits 5 V above breakdown. An avalanche pulls CAT down, a compensated rhigh and cap_cmim divider passes one third of it to SENSE, and an npn13G2 comparator with hv NMOS cascodes trips when SENSE falls below REF. A 32 um keeper holds CAT within about 17 mV of VREC at rest through the recharge stack's own cascode, and REF comes from a second ladder that hangs from VREC through a replica of that keeper and cascode, so the threshold sits about 100 mV (cathode-referred) below the one level that both the keeper and every recharge leave. The comparator output DETB sets the quench gate QG through one armed pull-up, a stacked hv NMOS pulls CAT to 0 V, an rppd-starved hold-off on cap_cmim runs, and a stacked hv PMOS recharges CAT. Every device that sees the 5 V swing is a 3.3 V sg13_hv device in a stack of two.

The comparator, the divider, the quench stack and the recharge stack are drawn in Magic and every bench simulates their extracted netlists (capacitance only). The other cells (bias, control, hold-off, recharge gate, injection) are simulated from their schematics with estimated wire loads. The figures below name the run they come from.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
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

Operation
---------

While armed, ARM enables the QG pull-up and the keeper holds CAT at VREC. When DETB falls, QG rises with no gate between DETB and the pull-up, the cycle latch in cw_control sets, ARM falls and the keeper turns off. QG stays latched through the hold-off of cw_holdoff (4.5 ns nominal). At the end of the hold-off QG falls first, and only then does RCH turn the PMOS stack on through cw_recharge_gate. RCH ends shortly after DETB rises again, or at a time-out of about 3 ns. The end of RCH clears the cycle latch and ARM rises whatever ended the recharge. If DETB is still low then, because an avalanche struck during the recharge, the armed pull-up sets QG at once and the event is counted as a new detection. The front end therefore never rests with CAT low and the quench disarmed.

PULSE is QG gated by ARMED, shifted to VDD12. ARMED is set at the first re-arm with DETB high and cleared by sleep, so sleep entry and wake-up emit no PULSE.

Sleep and wake-up
-----------------

PD high forces QG high, so CAT is held at 0 V and the SPAD sits at zero excess bias. RCH, ARM and the keeper are off, DETB is held high and the bias, the comparator and the control draw only leakage from VDD33 and VDD12. The REF ladder and its replica stay on from VREC, so REF and VCB need no settling time at wake-up. When PD falls, a wake timer on rppd and cap_cmim (about 80 ns at tt) keeps QG forced high until the bias and the comparator have settled. The hold-off has then expired, so QG falls, the first recharge runs, and the first re-arm with DETB high sets ARMED.

Self-test
---------

cw_selftest (SystemVerilog, VDD12 domain, 100 MHz clock, asynchronous active-low reset) clears its count when ``start`` rises and fires ``events`` TEST pulses, one clock long and ``gap`` clocks apart. Each TEST edge sets a latch in cw_inject, whose hv inverter pulls the lower plate of the injection capacitor from VDD33 to VSS and steps CAT down by about 0.3 V. QG resets the latch, so the plate returns while the quench holds CAT at 0 V. PULSE edges are counted by a 4-bit Gray counter clocked by PULSE itself and carried into the clock domain by a two-stage synchroniser, so pulses closer than a clock period are not lost. ``done`` rises 9 clocks after the last TEST, and ``pass`` is ``done`` with a count equal to ``events``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clk, rst_n
     - input
     - 1
     - clock and asynchronous reset
   * - start
     - input
     - 1
     - a rising edge clears the count and starts a run
   * - pulse
     - input
     - 1
     - PULSE of the front end
   * - events, gap
     - input
     - 8
     - injections in a run, clocks between injections (2 at least)
   * - test
     - output
     - 1
     - to the TEST input of the front end
   * - busy, done, pass
     - output
     - 1
     - run status
   * - count
     - output
     - 8
     - PULSEs counted since start, saturating at 255

Power sequence
--------------

Bring VDD33 up before VREC, and take VREC down before VDD33. The front end also survives the reverse order: until VDD33 passes VMID plus a threshold, rhigh pull-ups force RG and the keeper gate KG to VREC and the level shifter ignores RCH and KEN, so CAT stays near 0 V and the quench cascode, whose gate is on VDD33, sees 0.34 V or less (power-up bench). A power-up with PD held low runs as a wake-up only when VDD33 rises within about 0.3 us, so hold PD high until the rails are up. The REF ladder needs about 0.36 us from power-up at ss_cold to settle within 1 mV (``quench.ready_ns``), and the first avalanches before that meet a threshold that is still moving.

Results
-------

The figures come from the earlier clean-clone CI run of commit 90482df (the README's table gives those of the latest run), with cw_divider, cw_quench and cw_recharge extracted from their layouts and the other cells from their schematics. The threshold offsets are from a single-bench run after the REF head unit was shortened.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
     - Limit
   * - Reaction (ns)
     - 0.67
     - 0.78
     - 0.85
     - 0.56
     - 0.53
     - 1.2
   * - Cathode fall 90% to 10% (ns)
     - 0.87
     - 1.03
     - 1.20
     - 0.75
     - 0.62
     - 1.5
   * - Dead time (ns)
     - 8.45
     - 9.73
     - 10.69
     - 7.52
     - 6.84
     - 12
   * - Power at 40 Mcounts/s (mW)
     - 13.4
     - 10.1
     - 10.2
     - 18.4
     - 17.7
     - 15 at tt
   * - Charge per avalanche (pC)
     - 4.00
     - 4.26
     - 4.64
     - 3.72
     - 3.45
     -
   * - VREC minus CAT at rest (mV)
     - 11.8
     - 9.8
     - 14.8
     - 16.6
     - 10.7
     - 30
   * - Power-up to ready (ns)
     - 273
     - 365
     - 286
     - 195
     - 240
     -
   * - Wake-up (ns)
     - 87
     - 107
     - 107
     - 76
     - 76
     - 200
   * - Sleep current, VDD33 and VDD12 (uA)
     - 0.80
     - 0.60
     - 0.70
     - 1.18
     - 0.98
     - 5 at ff_hot
   * - VREC current in sleep (uA)
     - 206
     - 141
     - 180
     - 327
     - 257
     -
   * - npn VCE while counting (V)
     - 1.27
     - 1.37
     - 1.18
     - 1.19
     - 1.33
     - 1.5
   * - Threshold offset, nominal sample (mV)
     - 0.0 (mean of 40)
     - 4.6
     - 6.5
     - -5.0
     - -6.5
     -
   * - IP load on CAT (pF)
     - 0.78
     - 0.80
     - 0.80
     - 0.75
     - 0.75
     - 0.8
   * - Injections counted by the sequencer
     - 8
     - 8
     - 8
     - 8
     - 8
     - 8
   * - Largest hv device voltage while counting (V)
     - 3.64
     - 3.54
     - 3.45
     - 3.91
     - 3.90
     - 3.6

The ss_cold count is from a single-bench run with the sequencer started at 700 ns. The comparator alone, extracted, takes 0.49 to 0.53 ns from SENSE crossing REF to DETB at half VDD33 with 100 mV overdrive and 60 fF on DETB (cw_comparator configuration, five corners), within the 0.60 ns that the reaction budget gives it. The reaction and power figures above were taken before its restore tail was raised from 0.25 to 0.35 mA. The sleep currents include the 1e10 Ohm node shunts of the simulator options, which add a few hundred nanoamperes.

.. image:: plots/quench_cycle.png

The quench cycle plot is made by ``doc/plots/make_plots.py`` from the quench bench's waveforms at tt of an earlier run and was not redrawn for this circuit.

The four drawn blocks, made from their GDS by ``doc/plots/layout_png.py``:

.. image:: plots/layout_cw_comparator.png

.. image:: plots/layout_cw_divider.png

.. image:: plots/layout_cw_quench.png

.. image:: plots/layout_cw_recharge.png

Figures that miss their limits stand in ``signoff/pending`` with their reasons.

Limitations
-----------

- At rest SENSE is only 25 mV above REF, which leaves the comparator's restore stage partly switched, so its pull-down conducts against the pull-up. With the 0.35 mA restore tail that meets the comparator's delay budget, this costs about 0.5 mA from VDD33 at tt and holds DETB at 3.14 V instead of 3.27 V at rest (quench bench, tt).
- At the fast corners VDD33 is itself 3.6 V, and logic edges in the control, hold-off, injection and level-shifter cells still couple a few hundred millivolts past the rail, up to 4.0 V on an hv device. The rows stand in ``signoff/pending``.
- After a recharge SENSE overshoots by up to 0.76 V (cathode-referred) at the slow corners, and at the fast corners it undershoots by about 50 mV a few nanoseconds later, because the extracted comparator loads SENSE with about 110 fF where the divider was compensated for 80 fF (settle bench, clean-clone CI of commit e2861f3). While the overshoot decays, with a time constant of about 15 ns, the threshold sits further below CAT, up to 128 mV 25 ns after the previous avalanche at ss_cold (quench bench, same run).
- An avalanche that starts early in a recharge carries about four times the charge of a normal one before it is quenched.
- The jitter figure is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in a transient.
