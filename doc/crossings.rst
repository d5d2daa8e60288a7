Crossed corners
===============

This page is written by ``crossings/run_crossings.py`` (``make crossings``) and is not edited by hand.
Each block's shortest bench ran once at the corners that the specification's ranges allow beyond the
five locked corners, on the schematic. The threshold bench ran its nominal sample only.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Row
     - Result
     - Figure
   * - threshold
     - ss_bcs_cold
     - (run)
     - failed
     - threshold ss_bcs_cold: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more; see build/crossings/threshold_ss_bcs_cold/spec/threshold/ss_bcs_cold/run.log / row vce_cutoff, not measured: 1 of 1 runs gave no value: at ss_bcs_cold, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more; see build/crossings/threshold_ss_bcs_cold/spec/threshold/ss_bcs_cold/run.log / Not a sign-off. Schematic of cw_recharge_gate, cw_bias, cw_comparator; runs in build/crossings/threshold_ss_bcs_cold/spec
   * - settle
     - ss_bcs_cold
     - settle_below
     - met
     - 0.0356134 mV (at most 10)
   * - settle
     - ss_bcs_cold
     - settle_above
     - missed
     - 526.846 mV (at most 300)
   * - quench
     - ss_bcs_cold
     - reaction
     - met
     - 0.660474 ns (at most 1.2)
   * - quench
     - ss_bcs_cold
     - fall
     - met
     - 0.909778 ns (at most 1.5)
   * - quench
     - ss_bcs_cold
     - dead
     - met
     - 8.59916 ns (at most 12)
   * - quench
     - ss_bcs_cold
     - vce
     - met
     - 1.31881 V (at most 1.5)
   * - quench
     - ss_bcs_cold
     - power
     - met
     - 11.4675 mW (at most 15)
   * - quench
     - ss_bcs_cold
     - reaction_stretch
     - met
     - 0.660474 ns (at most 0.8)
   * - quench
     - ss_bcs_cold
     - stress_counting
     - met
     - 3.51042 V (at most 3.6)
   * - quench
     - ss_bcs_cold
     - cat_rest
     - met
     - 16.3453 mV (at most 30)
   * - quench
     - ss_bcs_cold
     - distance_rest
     - met
     - 92.5759 mV (at least 70, at most 130)
   * - quench
     - ss_bcs_cold
     - distance_count_low
     - met
     - 104.786 mV (at least 70)
   * - quench
     - ss_bcs_cold
     - distance_count_high
     - met
     - 107.391 mV (at most 130)
   * - quench
     - ss_bcs_cold
     - one_quench_most
     - met
     - 1 (at most 1)
   * - quench
     - ss_bcs_cold
     - one_quench_least
     - met
     - 1 (at least 1)
   * - quench
     - ss_bcs_cold
     - late_hit_quenched
     - met
     - 1 (at least 1, at most 1)
   * - quench
     - ss_bcs_cold
     - late_hit_rearmed
     - met
     - 1 (at least 1)
   * - threshold
     - ff_wcs_hot
     - (run)
     - failed
     - threshold ff_wcs_hot: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more; see build/crossings/threshold_ff_wcs_hot/spec/threshold/ff_wcs_hot/run.log / row vce_cutoff, not measured: 1 of 1 runs gave no value: at ff_wcs_hot, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more; see build/crossings/threshold_ff_wcs_hot/spec/threshold/ff_wcs_hot/run.log / Not a sign-off. Schematic of cw_recharge_gate, cw_bias, cw_comparator; runs in build/crossings/threshold_ff_wcs_hot/spec
   * - settle
     - ff_wcs_hot
     - (run)
     - failed
     - row settle_below, not measured: 1 of 1 runs gave no value: at ff_wcs_hot, the post of bench settle exited with 1: measurement failed: REF moves 1.06 mV in the 200 ns before the recharge; see build/crossings/settle_ff_wcs_hot/spec/settle/ff_wcs_hot/post.log / row settle_above, not measured: 1 of 1 runs gave no value: at ff_wcs_hot, the post of bench settle exited with 1: measurement failed: REF moves 1.06 mV in the 200 ns before the recharge; see build/crossings/settle_ff_wcs_hot/spec/settle/ff_wcs_hot/post.log / Not a sign-off. Schematic of cw_bias, cw_comparator, cw_recharge_gate; runs in build/crossings/settle_ff_wcs_hot/spec
   * - quench
     - ff_wcs_hot
     - reaction
     - met
     - 0.662169 ns (at most 1.2)
   * - quench
     - ff_wcs_hot
     - fall
     - met
     - 0.850737 ns (at most 1.5)
   * - quench
     - ff_wcs_hot
     - dead
     - met
     - 8.68957 ns (at most 12)
   * - quench
     - ff_wcs_hot
     - vce
     - met
     - 1.37379 V (at most 1.5)
   * - quench
     - ff_wcs_hot
     - power
     - missed
     - 15.5192 mW (at most 15)
   * - quench
     - ff_wcs_hot
     - reaction_stretch
     - met
     - 0.662169 ns (at most 0.8)
   * - quench
     - ff_wcs_hot
     - stress_counting
     - missed
     - 3.90592 V (at most 3.6)
   * - quench
     - ff_wcs_hot
     - cat_rest
     - met
     - 9.95153 mV (at most 30)
   * - quench
     - ff_wcs_hot
     - distance_rest
     - missed
     - 52.0272 mV (at least 70, at most 130)
   * - quench
     - ff_wcs_hot
     - distance_count_low
     - met
     - 109.805 mV (at least 70)
   * - quench
     - ff_wcs_hot
     - distance_count_high
     - met
     - 126.533 mV (at most 130)
   * - quench
     - ff_wcs_hot
     - one_quench_most
     - met
     - 1 (at most 1)
   * - quench
     - ff_wcs_hot
     - one_quench_least
     - met
     - 1 (at least 1)
   * - quench
     - ff_wcs_hot
     - late_hit_quenched
     - met
     - 1 (at least 1, at most 1)
   * - quench
     - ff_wcs_hot
     - late_hit_rearmed
     - met
     - 1 (at least 1)
   * - threshold
     - ff_hot_low
     - vce_cutoff
     - met
     - 1.10582 V (at most 1.5)
   * - settle
     - ff_hot_low
     - settle_below
     - met
     - 0.136364 mV (at most 10)
   * - settle
     - ff_hot_low
     - settle_above
     - missed
     - 442.797 mV (at most 300)
   * - quench
     - ff_hot_low
     - reaction
     - met
     - 0.633048 ns (at most 1.2)
   * - quench
     - ff_hot_low
     - fall
     - met
     - 0.902766 ns (at most 1.5)
   * - quench
     - ff_hot_low
     - dead
     - met
     - 8.40898 ns (at most 12)
   * - quench
     - ff_hot_low
     - vce
     - met
     - 1.14223 V (at most 1.5)
   * - quench
     - ff_hot_low
     - power
     - met
     - 12.8596 mW (at most 15)
   * - quench
     - ff_hot_low
     - reaction_stretch
     - met
     - 0.633048 ns (at most 0.8)
   * - quench
     - ff_hot_low
     - stress_counting
     - met
     - 3.36595 V (at most 3.6)
   * - quench
     - ff_hot_low
     - cat_rest
     - met
     - 16.5701 mV (at most 30)
   * - quench
     - ff_hot_low
     - distance_rest
     - met
     - 87.6418 mV (at least 70, at most 130)
   * - quench
     - ff_hot_low
     - distance_count_low
     - met
     - 97.0128 mV (at least 70)
   * - quench
     - ff_hot_low
     - distance_count_high
     - met
     - 98.8536 mV (at most 130)
   * - quench
     - ff_hot_low
     - one_quench_most
     - met
     - 1 (at most 1)
   * - quench
     - ff_hot_low
     - one_quench_least
     - met
     - 1 (at least 1)
   * - quench
     - ff_hot_low
     - late_hit_quenched
     - met
     - 1 (at least 1, at most 1)
   * - quench
     - ff_hot_low
     - late_hit_rearmed
     - met
     - 1 (at least 1)
   * - threshold
     - ss_hot_high
     - (run)
     - failed
     - threshold ss_hot_high: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more; see build/crossings/threshold_ss_hot_high/spec/threshold/ss_hot_high/run.log / row vce_cutoff, not measured: 1 of 1 runs gave no value: at ss_hot_high, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more; see build/crossings/threshold_ss_hot_high/spec/threshold/ss_hot_high/run.log / Not a sign-off. Schematic of cw_recharge_gate, cw_bias, cw_comparator; runs in build/crossings/threshold_ss_hot_high/spec
   * - settle
     - ss_hot_high
     - settle_below
     - met
     - 0.081048 mV (at most 10)
   * - settle
     - ss_hot_high
     - settle_above
     - missed
     - 1313.77 mV (at most 300)
   * - quench
     - ss_hot_high
     - reaction
     - met
     - 0.72856 ns (at most 1.2)
   * - quench
     - ss_hot_high
     - fall
     - met
     - 1.00411 ns (at most 1.5)
   * - quench
     - ss_hot_high
     - dead
     - met
     - 9.69303 ns (at most 12)
   * - quench
     - ss_hot_high
     - vce
     - met
     - 1.18282 V (at most 1.5)
   * - quench
     - ss_hot_high
     - power
     - met
     - 14.5636 mW (at most 15)
   * - quench
     - ss_hot_high
     - reaction_stretch
     - met
     - 0.72856 ns (at most 0.8)
   * - quench
     - ss_hot_high
     - stress_counting
     - missed
     - 3.89459 V (at most 3.6)
   * - quench
     - ss_hot_high
     - cat_rest
     - met
     - 15.3442 mV (at most 30)
   * - quench
     - ss_hot_high
     - distance_rest
     - missed
     - 53.7643 mV (at least 70, at most 130)
   * - quench
     - ss_hot_high
     - distance_count_low
     - met
     - 123.847 mV (at least 70)
   * - quench
     - ss_hot_high
     - distance_count_high
     - missed
     - 144.47 mV (at most 130)
   * - quench
     - ss_hot_high
     - one_quench_most
     - met
     - 1 (at most 1)
   * - quench
     - ss_hot_high
     - one_quench_least
     - met
     - 1 (at least 1)
   * - quench
     - ss_hot_high
     - late_hit_quenched
     - met
     - 1 (at least 1, at most 1)
   * - quench
     - ss_hot_high
     - late_hit_rearmed
     - met
     - 1 (at least 1)
   * - threshold
     - tt_cold
     - (run)
     - failed
     - threshold tt_cold: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more; see build/crossings/threshold_tt_cold/spec/threshold/tt_cold/run.log / row vce_cutoff, not measured: 1 of 1 runs gave no value: at tt_cold, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more; see build/crossings/threshold_tt_cold/spec/threshold/tt_cold/run.log / Not a sign-off. Schematic of cw_recharge_gate, cw_bias, cw_comparator; runs in build/crossings/threshold_tt_cold/spec
   * - settle
     - tt_cold
     - settle_below
     - met
     - 0.000576906 mV (at most 10)
   * - settle
     - tt_cold
     - settle_above
     - missed
     - 890.559 mV (at most 300)
   * - quench
     - tt_cold
     - reaction
     - met
     - 0.634418 ns (at most 1.2)
   * - quench
     - tt_cold
     - fall
     - met
     - 0.798111 ns (at most 1.5)
   * - quench
     - tt_cold
     - dead
     - met
     - 8.09617 ns (at most 12)
   * - quench
     - tt_cold
     - vce
     - met
     - 1.34487 V (at most 1.5)
   * - quench
     - tt_cold
     - power
     - met
     - 13.3568 mW (at most 15)
   * - quench
     - tt_cold
     - reaction_stretch
     - met
     - 0.634418 ns (at most 0.8)
   * - quench
     - tt_cold
     - stress_counting
     - missed
     - 3.6772 V (at most 3.6)
   * - quench
     - tt_cold
     - cat_rest
     - met
     - 9.7748 mV (at most 30)
   * - quench
     - tt_cold
     - distance_rest
     - met
     - 78.9783 mV (at least 70, at most 130)
   * - quench
     - tt_cold
     - distance_count_low
     - met
     - 122.546 mV (at least 70)
   * - quench
     - tt_cold
     - distance_count_high
     - missed
     - 135.48 mV (at most 130)
   * - quench
     - tt_cold
     - one_quench_most
     - met
     - 1 (at most 1)
   * - quench
     - tt_cold
     - one_quench_least
     - met
     - 1 (at least 1)
   * - quench
     - tt_cold
     - late_hit_quenched
     - met
     - 1 (at least 1, at most 1)
   * - quench
     - tt_cold
     - late_hit_rearmed
     - met
     - 1 (at least 1)
   * - threshold
     - tt_hot
     - (run)
     - failed
     - threshold tt_hot: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more; see build/crossings/threshold_tt_hot/spec/threshold/tt_hot/run.log / row vce_cutoff, not measured: 1 of 1 runs gave no value: at tt_hot, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more; see build/crossings/threshold_tt_hot/spec/threshold/tt_hot/run.log / Not a sign-off. Schematic of cw_recharge_gate, cw_bias, cw_comparator; runs in build/crossings/threshold_tt_hot/spec
   * - settle
     - tt_hot
     - settle_below
     - met
     - 0.0933042 mV (at most 10)
   * - settle
     - tt_hot
     - settle_above
     - missed
     - 857.461 mV (at most 300)
   * - quench
     - tt_hot
     - reaction
     - met
     - 0.679341 ns (at most 1.2)
   * - quench
     - tt_hot
     - fall
     - met
     - 0.94401 ns (at most 1.5)
   * - quench
     - tt_hot
     - dead
     - met
     - 8.89554 ns (at most 12)
   * - quench
     - tt_hot
     - vce
     - met
     - 1.16333 V (at most 1.5)
   * - quench
     - tt_hot
     - power
     - met
     - 13.5816 mW (at most 15)
   * - quench
     - tt_hot
     - reaction_stretch
     - met
     - 0.679341 ns (at most 0.8)
   * - quench
     - tt_hot
     - stress_counting
     - met
     - 3.59103 V (at most 3.6)
   * - quench
     - tt_hot
     - cat_rest
     - met
     - 14.8842 mV (at most 30)
   * - quench
     - tt_hot
     - distance_rest
     - met
     - 72.9959 mV (at least 70, at most 130)
   * - quench
     - tt_hot
     - distance_count_low
     - met
     - 112.053 mV (at least 70)
   * - quench
     - tt_hot
     - distance_count_high
     - met
     - 120.385 mV (at most 130)
   * - quench
     - tt_hot
     - one_quench_most
     - met
     - 1 (at most 1)
   * - quench
     - tt_hot
     - one_quench_least
     - met
     - 1 (at least 1)
   * - quench
     - tt_hot
     - late_hit_quenched
     - met
     - 1 (at least 1, at most 1)
   * - quench
     - tt_hot
     - late_hit_rearmed
     - met
     - 1 (at least 1)

Commands
--------

- ``signoff sim crossings/cascode_warden_crossings.toml threshold --corner ss_bcs_cold --samples 0 --out build/crossings/threshold_ss_bcs_cold``
- ``signoff sim crossings/cascode_warden_crossings.toml settle --corner ss_bcs_cold --samples 0 --out build/crossings/settle_ss_bcs_cold``
- ``signoff sim crossings/cascode_warden_crossings.toml quench --corner ss_bcs_cold --samples 0 --out build/crossings/quench_ss_bcs_cold``
- ``signoff sim crossings/cascode_warden_crossings.toml threshold --corner ff_wcs_hot --samples 0 --out build/crossings/threshold_ff_wcs_hot``
- ``signoff sim crossings/cascode_warden_crossings.toml settle --corner ff_wcs_hot --samples 0 --out build/crossings/settle_ff_wcs_hot``
- ``signoff sim crossings/cascode_warden_crossings.toml quench --corner ff_wcs_hot --samples 0 --out build/crossings/quench_ff_wcs_hot``
- ``signoff sim crossings/cascode_warden_crossings.toml threshold --corner ff_hot_low --samples 0 --out build/crossings/threshold_ff_hot_low``
- ``signoff sim crossings/cascode_warden_crossings.toml settle --corner ff_hot_low --samples 0 --out build/crossings/settle_ff_hot_low``
- ``signoff sim crossings/cascode_warden_crossings.toml quench --corner ff_hot_low --samples 0 --out build/crossings/quench_ff_hot_low``
- ``signoff sim crossings/cascode_warden_crossings.toml threshold --corner ss_hot_high --samples 0 --out build/crossings/threshold_ss_hot_high``
- ``signoff sim crossings/cascode_warden_crossings.toml settle --corner ss_hot_high --samples 0 --out build/crossings/settle_ss_hot_high``
- ``signoff sim crossings/cascode_warden_crossings.toml quench --corner ss_hot_high --samples 0 --out build/crossings/quench_ss_hot_high``
- ``signoff sim crossings/cascode_warden_crossings.toml threshold --corner tt_cold --samples 0 --out build/crossings/threshold_tt_cold``
- ``signoff sim crossings/cascode_warden_crossings.toml settle --corner tt_cold --samples 0 --out build/crossings/settle_tt_cold``
- ``signoff sim crossings/cascode_warden_crossings.toml quench --corner tt_cold --samples 0 --out build/crossings/quench_tt_cold``
- ``signoff sim crossings/cascode_warden_crossings.toml threshold --corner tt_hot --samples 0 --out build/crossings/threshold_tt_hot``
- ``signoff sim crossings/cascode_warden_crossings.toml settle --corner tt_hot --samples 0 --out build/crossings/settle_tt_hot``
- ``signoff sim crossings/cascode_warden_crossings.toml quench --corner tt_hot --samples 0 --out build/crossings/quench_tt_hot``

Printed figures
---------------

- ``threshold ss_bcs_cold: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more; see build/crossings/threshold_ss_bcs_cold/spec/threshold/ss_bcs_cold/run.log``
- ``settle ss_bcs_cold: undershoot_mv=0.035613, overshoot_mv=526.85, ratio=0.33221``
- ``quench ss_bcs_cold: reaction_ns=0.66047, fall_ns=0.90978, charge_pc=3.8118, dead_ns=8.5992, qg_sets_most=1, qg_sets_least=1, ref_settle_ns=235.58, ready_ns=235.58, rest_drop_mv=16.345, distance_rest_mv=92.576, distance_count_low_mv=104.79, distance_count_high_mv=107.39, power_mw=11.467, late_quenches=1, late_rearmed=1, vce_max_v=1.3188, hv_max_v=3.5104``
- ``threshold ff_wcs_hot: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more; see build/crossings/threshold_ff_wcs_hot/spec/threshold/ff_wcs_hot/run.log``
- ``settle ff_wcs_hot: the post of bench settle exited with 1: measurement failed: REF moves 1.06 mV in the 200 ns before the recharge; see build/crossings/settle_ff_wcs_hot/spec/settle/ff_wcs_hot/post.log``
- ``quench ff_wcs_hot: reaction_ns=0.66217, fall_ns=0.85074, charge_pc=4.1832, dead_ns=8.6896, qg_sets_most=1, qg_sets_least=1, ref_settle_ns=286.55, ready_ns=286.55, rest_drop_mv=9.9515, distance_rest_mv=52.027, distance_count_low_mv=109.81, distance_count_high_mv=126.53, power_mw=15.519, late_quenches=1, late_rearmed=1, vce_max_v=1.3738, hv_max_v=3.9059``
- ``threshold ff_hot_low: cat_rest=4.7334, cat_low_v=0.048283, cat_step_mv=0.91075, offset_mv=-3.174, vce_max_v=1.1058``
- ``settle ff_hot_low: undershoot_mv=0.13636, overshoot_mv=442.8, ratio=0.33163``
- ``quench ff_hot_low: reaction_ns=0.63305, fall_ns=0.90277, charge_pc=3.8058, dead_ns=8.409, qg_sets_most=1, qg_sets_least=1, ref_settle_ns=191.35, ready_ns=191.35, rest_drop_mv=16.57, distance_rest_mv=87.642, distance_count_low_mv=97.013, distance_count_high_mv=98.854, power_mw=12.86, late_quenches=1, late_rearmed=1, vce_max_v=1.1422, hv_max_v=3.366``
- ``threshold ss_hot_high: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more; see build/crossings/threshold_ss_hot_high/spec/threshold/ss_hot_high/run.log``
- ``settle ss_hot_high: undershoot_mv=0.081048, overshoot_mv=1313.8, ratio=0.32552``
- ``quench ss_hot_high: reaction_ns=0.72856, fall_ns=1.0041, charge_pc=4.5006, dead_ns=9.693, qg_sets_most=1, qg_sets_least=1, ref_settle_ns=286.53, ready_ns=286.53, rest_drop_mv=15.344, distance_rest_mv=53.764, distance_count_low_mv=123.85, distance_count_high_mv=144.47, power_mw=14.564, late_quenches=1, late_rearmed=1, vce_max_v=1.1828, hv_max_v=3.8946``
- ``threshold tt_cold: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more; see build/crossings/threshold_tt_cold/spec/threshold/tt_cold/run.log``
- ``settle tt_cold: undershoot_mv=0.00057691, overshoot_mv=890.56, ratio=0.33056``
- ``quench tt_cold: reaction_ns=0.63442, fall_ns=0.79811, charge_pc=3.8108, dead_ns=8.0962, qg_sets_most=1, qg_sets_least=1, ref_settle_ns=304.51, ready_ns=304.51, rest_drop_mv=9.7748, distance_rest_mv=78.978, distance_count_low_mv=122.55, distance_count_high_mv=135.48, power_mw=13.357, late_quenches=1, late_rearmed=1, vce_max_v=1.3449, hv_max_v=3.6772``
- ``threshold tt_hot: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 3 more; see build/crossings/threshold_tt_hot/spec/threshold/tt_hot/run.log``
- ``settle tt_hot: undershoot_mv=0.093304, overshoot_mv=857.46, ratio=0.3294``
- ``quench tt_hot: reaction_ns=0.67934, fall_ns=0.94401, charge_pc=4.1298, dead_ns=8.8955, qg_sets_most=1, qg_sets_least=1, ref_settle_ns=242.87, ready_ns=242.87, rest_drop_mv=14.884, distance_rest_mv=72.996, distance_count_low_mv=112.05, distance_count_high_mv=120.39, power_mw=13.582, late_quenches=1, late_rearmed=1, vce_max_v=1.1633, hv_max_v=3.591``
