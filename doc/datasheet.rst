cascode-warden datasheet
========================

cascode-warden quenches and recharges one wire-bonded SPAD on IHP SG13G2. The cathode (CAT) idles at the recharge rail VREC, so the SPAD sits 5 V above breakdown. An avalanche pulls CAT down, a compensated rhigh and cap_cmim divider passes one third of it to SENSE, and an npn13G2 comparator with hv NMOS cascodes trips when SENSE falls below REF. REF comes from a second ladder that hangs from VREC through a replica of the keeper, so the threshold sits 100 mV (cathode-referred) below the level that the keeper actually holds. The comparator output DETB sets the quench gate QG through one armed pull-up, a stacked hv NMOS pulls CAT to 0 V, a current-starved hold-off runs, and a stacked hv PMOS recharges CAT. Every device that sees the 5 V swing is a 3.3 V sg13_hv device in a stack of two, with the cascode next to CAT wider than its switch so that the middle node stays near the cascode gate in every transient.

All figures below come from schematic simulations (no layout is drawn yet) of the run named in the README.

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

The quench cascode's gate is on VDD33, so VDD33 must be up whenever VREC is above 3.6 V. Bring VDD33 up before VREC, and take VREC down before VDD33. Without VDD33, rhigh pull-ups hold the recharge gate RG and the keeper gate KG at VREC (off). The power-up bench runs both orders. In the reverse order the slow rhigh pull-up lets the recharge switch conduct during a fast VREC ramp, CAT follows VREC and the quench cascode sees the full VREC (see the results), so the order above is a requirement, not a recommendation.

Results
-------

The figures come from schematic simulations (no layout is drawn yet) in the ``make test`` run recorded in the README, at the corners tt, ss_cold, ss_hot and ff_hot.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Limit
   * - Reaction (ns)
     - 0.77
     - 0.97
     - 1.04
     - 0.69
     - 1.2
   * - Cathode fall 90% to 10% (ns)
     - 0.92
     - 1.14
     - 1.28
     - 0.82
     - 1.5
   * - Dead time (ns)
     - 9.15
     - 11.76
     - 11.28
     - 7.66
     - 12
   * - Power at 40 Mcounts/s (mW)
     - 12.8
     - 9.6
     - 9.7
     - 16.9
     - 15 at tt
   * - Charge per avalanche (pC)
     - 4.2
     - 4.7
     - 5.0
     - 4.0
     -
   * - Wake-up (ns)
     - 87
     - 107
     - 107
     - 76
     - 200
   * - Sleep current, VDD33 and VDD12 (uA)
     - 0.056
     - 0.047
     - 0.075
     - 0.074
     - 5 at ff_hot
   * - npn VCE while counting (V)
     - 1.47
     - 1.44
     - 1.30
     - 1.45
     - 1.5
   * - Threshold offset without mismatch (mV)
     - -3.0
     - 1.9
     - 6.2
     - -6.4
     -
   * - Injections counted by the sequencer
     - 8
     - 8
     - 8
     - 8
     - 8
   * - Largest hv device voltage while counting (V)
     - 3.79
     - 3.57
     - 3.49
     - 4.19
     - 3.6

The threshold offset over 40 mismatch samples at tt is -19.6 mV to +15.5 mV (mean and 3 sigma), against 30 mV.

.. image:: plots/quench_cycle.png

The plot is made by ``doc/plots/make_plots.py`` from the quench bench's waveforms at tt.

Figures that miss their limits stand in ``signoff/pending`` with their reasons.

Limitations
-----------

- The comparator, the divider and both stacks are not drawn yet, so every figure is from the schematic with estimated wire loads.
- The recharge cascode is sized for the 3.6 V rule at the start of a recharge, and its gate capacitance puts about 1.5 pF of the IP's own load on CAT, against a planned 0.5 pF.
- The jitter figure is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in a transient.
