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
     - vce_cutoff
     - met
     - 1.226906 V (at most 1.5)
   * - settle
     - ss_bcs_cold
     - settle_below
     - missed
     - 49.8973 mV (at most 10)
   * - settle
     - ss_bcs_cold
     - settle_above
     - met
     - 130.32 mV (at most 300)
   * - quench
     - ss_bcs_cold
     - reaction
     - met
     - 0.549681 ns (at most 1.2)
   * - quench
     - ss_bcs_cold
     - fall
     - met
     - 0.814031 ns (at most 1.5)
   * - quench
     - ss_bcs_cold
     - dead
     - met
     - 8.67221 ns (at most 12)
   * - quench
     - ss_bcs_cold
     - vce
     - met
     - 1.32562 V (at most 1.5)
   * - quench
     - ss_bcs_cold
     - power
     - met
     - 12.6982 mW (at most 15)
   * - quench
     - ss_bcs_cold
     - reaction_stretch
     - met
     - 0.549681 ns (at most 0.8)
   * - quench
     - ss_bcs_cold
     - stress_counting
     - met
     - 3.51122 V (at most 3.6)
   * - quench
     - ss_bcs_cold
     - cat_rest
     - met
     - 16.3453 mV (at most 30)
   * - quench
     - ss_bcs_cold
     - distance_rest
     - met
     - 95.2075 mV (at least 70, at most 130)
   * - quench
     - ss_bcs_cold
     - distance_count_low
     - met
     - 72.7462 mV (at least 70)
   * - quench
     - ss_bcs_cold
     - distance_count_high
     - met
     - 77.4852 mV (at most 130)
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
     - vce_cutoff
     - met
     - 1.0983 V (at most 1.5)
   * - settle
     - ff_wcs_hot
     - settle_below
     - met
     - 0.00126701 mV (at most 10)
   * - settle
     - ff_wcs_hot
     - settle_above
     - missed
     - 834.26 mV (at most 300)
   * - quench
     - ff_wcs_hot
     - reaction
     - met
     - 0.543155 ns (at most 1.2)
   * - quench
     - ff_wcs_hot
     - fall
     - met
     - 0.736451 ns (at most 1.5)
   * - quench
     - ff_wcs_hot
     - dead
     - met
     - 8.6421 ns (at most 12)
   * - quench
     - ff_wcs_hot
     - vce
     - met
     - 1.22953 V (at most 1.5)
   * - quench
     - ff_wcs_hot
     - power
     - missed
     - 17.3106 mW (at most 15)
   * - quench
     - ff_wcs_hot
     - reaction_stretch
     - met
     - 0.543155 ns (at most 0.8)
   * - quench
     - ff_wcs_hot
     - stress_counting
     - missed
     - 3.90573 V (at most 3.6)
   * - quench
     - ff_wcs_hot
     - cat_rest
     - met
     - 9.9501 mV (at most 30)
   * - quench
     - ff_wcs_hot
     - distance_rest
     - missed
     - 52.9523 mV (at least 70, at most 130)
   * - quench
     - ff_wcs_hot
     - distance_count_low
     - met
     - 90.1983 mV (at least 70)
   * - quench
     - ff_wcs_hot
     - distance_count_high
     - met
     - 99.9633 mV (at most 130)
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
     - 1.105905 V (at most 1.5)
   * - settle
     - ff_hot_low
     - settle_below
     - missed
     - 46.9971 mV (at most 10)
   * - settle
     - ff_hot_low
     - settle_above
     - met
     - 94.8985 mV (at most 300)
   * - quench
     - ff_hot_low
     - reaction
     - met
     - 0.546985 ns (at most 1.2)
   * - quench
     - ff_hot_low
     - fall
     - met
     - 0.828687 ns (at most 1.5)
   * - quench
     - ff_hot_low
     - dead
     - met
     - 8.48497 ns (at most 12)
   * - quench
     - ff_hot_low
     - vce
     - met
     - 1.1425 V (at most 1.5)
   * - quench
     - ff_hot_low
     - power
     - met
     - 14.7604 mW (at most 15)
   * - quench
     - ff_hot_low
     - reaction_stretch
     - met
     - 0.546985 ns (at most 0.8)
   * - quench
     - ff_hot_low
     - stress_counting
     - met
     - 3.36656 V (at most 3.6)
   * - quench
     - ff_hot_low
     - cat_rest
     - met
     - 16.5699 mV (at most 30)
   * - quench
     - ff_hot_low
     - distance_rest
     - met
     - 90.536 mV (at least 70, at most 130)
   * - quench
     - ff_hot_low
     - distance_count_low
     - met
     - 75.2318 mV (at least 70)
   * - quench
     - ff_hot_low
     - distance_count_high
     - met
     - 77.1334 mV (at most 130)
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
     - vce_cutoff
     - met
     - 1.111101 V (at most 1.5)
   * - settle
     - ss_hot_high
     - settle_below
     - met
     - 0 mV (at most 10)
   * - settle
     - ss_hot_high
     - settle_above
     - missed
     - 850.428 mV (at most 300)
   * - quench
     - ss_hot_high
     - reaction
     - met
     - 0.610041 ns (at most 1.2)
   * - quench
     - ss_hot_high
     - fall
     - met
     - 0.894102 ns (at most 1.5)
   * - quench
     - ss_hot_high
     - dead
     - met
     - 9.71573 ns (at most 12)
   * - quench
     - ss_hot_high
     - vce
     - met
     - 1.15414 V (at most 1.5)
   * - quench
     - ss_hot_high
     - power
     - missed
     - 16.5568 mW (at most 15)
   * - quench
     - ss_hot_high
     - reaction_stretch
     - met
     - 0.610041 ns (at most 0.8)
   * - quench
     - ss_hot_high
     - stress_counting
     - missed
     - 3.89383 V (at most 3.6)
   * - quench
     - ss_hot_high
     - cat_rest
     - met
     - 15.3421 mV (at most 30)
   * - quench
     - ss_hot_high
     - distance_rest
     - missed
     - 54.7635 mV (at least 70, at most 130)
   * - quench
     - ss_hot_high
     - distance_count_low
     - met
     - 99.4446 mV (at least 70)
   * - quench
     - ss_hot_high
     - distance_count_high
     - met
     - 111.537 mV (at most 130)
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
     - vce_cutoff
     - met
     - 1.290326 V (at most 1.5)
   * - settle
     - tt_cold
     - settle_below
     - met
     - 0 mV (at most 10)
   * - settle
     - tt_cold
     - settle_above
     - missed
     - 455.198 mV (at most 300)
   * - quench
     - tt_cold
     - reaction
     - met
     - 0.520971 ns (at most 1.2)
   * - quench
     - tt_cold
     - fall
     - met
     - 0.691454 ns (at most 1.5)
   * - quench
     - tt_cold
     - dead
     - met
     - 8.08825 ns (at most 12)
   * - quench
     - tt_cold
     - vce
     - met
     - 1.34343 V (at most 1.5)
   * - quench
     - tt_cold
     - power
     - met
     - 14.0714 mW (at most 15)
   * - quench
     - tt_cold
     - reaction_stretch
     - met
     - 0.520971 ns (at most 0.8)
   * - quench
     - tt_cold
     - stress_counting
     - missed
     - 3.67791 V (at most 3.6)
   * - quench
     - tt_cold
     - cat_rest
     - met
     - 9.77439 mV (at most 30)
   * - quench
     - tt_cold
     - distance_rest
     - met
     - 80.3404 mV (at least 70, at most 130)
   * - quench
     - tt_cold
     - distance_count_low
     - met
     - 95.5676 mV (at least 70)
   * - quench
     - tt_cold
     - distance_count_high
     - met
     - 99.1379 mV (at most 130)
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
     - vce_cutoff
     - met
     - 1.110295 V (at most 1.5)
   * - settle
     - tt_hot
     - settle_below
     - met
     - 0.0130253 mV (at most 10)
   * - settle
     - tt_hot
     - settle_above
     - missed
     - 444.61 mV (at most 300)
   * - quench
     - tt_hot
     - reaction
     - met
     - 0.56625 ns (at most 1.2)
   * - quench
     - tt_hot
     - fall
     - met
     - 0.84021 ns (at most 1.5)
   * - quench
     - tt_hot
     - dead
     - met
     - 8.92084 ns (at most 12)
   * - quench
     - tt_hot
     - vce
     - met
     - 1.14337 V (at most 1.5)
   * - quench
     - tt_hot
     - power
     - missed
     - 15.4439 mW (at most 15)
   * - quench
     - tt_hot
     - reaction_stretch
     - met
     - 0.56625 ns (at most 0.8)
   * - quench
     - tt_hot
     - stress_counting
     - met
     - 3.59152 V (at most 3.6)
   * - quench
     - tt_hot
     - cat_rest
     - met
     - 14.8833 mV (at most 30)
   * - quench
     - tt_hot
     - distance_rest
     - met
     - 74.7685 mV (at least 70, at most 130)
   * - quench
     - tt_hot
     - distance_count_low
     - met
     - 89.2711 mV (at least 70)
   * - quench
     - tt_hot
     - distance_count_high
     - met
     - 91.8119 mV (at most 130)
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

- ``threshold ss_bcs_cold: cat_rest=4.7337, cat_low_v=6.96e-09, offset_mv=3.054, vce_max_v=1.2269``
- ``settle ss_bcs_cold: undershoot_mv=49.897, overshoot_mv=130.32, ratio=0.33225``
- ``quench ss_bcs_cold: reaction_ns=0.54968, fall_ns=0.81403, charge_pc=3.4557, dead_ns=8.6722, qg_sets_most=1, qg_sets_least=1, ref_settle_ns=232.27, ready_ns=232.27, rest_drop_mv=16.345, distance_rest_mv=95.207, distance_count_low_mv=72.746, distance_count_high_mv=77.485, power_mw=12.698, late_quenches=1, late_rearmed=1, vce_max_v=1.3256, hv_max_v=3.5112``
- ``threshold ff_wcs_hot: cat_rest=5.2401, cat_low_v=1.2553e-08, offset_mv=-1.7176, vce_max_v=1.0983``
- ``settle ff_wcs_hot: undershoot_mv=0.001267, overshoot_mv=834.26, ratio=0.32518``
- ``quench ff_wcs_hot: reaction_ns=0.54316, fall_ns=0.73645, charge_pc=3.7213, dead_ns=8.6421, qg_sets_most=1, qg_sets_least=1, ref_settle_ns=284.64, ready_ns=284.64, rest_drop_mv=9.9501, distance_rest_mv=52.952, distance_count_low_mv=90.198, distance_count_high_mv=99.963, power_mw=17.311, late_quenches=1, late_rearmed=1, vce_max_v=1.2295, hv_max_v=3.9057``
- ``threshold ff_hot_low: cat_rest=4.7334, cat_low_v=9.552e-09, offset_mv=5.0429, vce_max_v=1.1059``
- ``settle ff_hot_low: undershoot_mv=46.997, overshoot_mv=94.898, ratio=0.33167``
- ``quench ff_hot_low: reaction_ns=0.54699, fall_ns=0.82869, charge_pc=3.5222, dead_ns=8.485, qg_sets_most=1, qg_sets_least=1, ref_settle_ns=180.93, ready_ns=180.93, rest_drop_mv=16.57, distance_rest_mv=90.536, distance_count_low_mv=75.232, distance_count_high_mv=77.133, power_mw=14.76, late_quenches=1, late_rearmed=1, vce_max_v=1.1425, hv_max_v=3.3666``
- ``threshold ss_hot_high: cat_rest=5.2347, cat_low_v=8.4333e-09, offset_mv=-2.3843, vce_max_v=1.1111``
- ``settle ss_hot_high: undershoot_mv=0, overshoot_mv=850.43, ratio=0.32567``
- ``quench ss_hot_high: reaction_ns=0.61004, fall_ns=0.8941, charge_pc=4.0707, dead_ns=9.7157, qg_sets_most=1, qg_sets_least=1, ref_settle_ns=284.76, ready_ns=284.76, rest_drop_mv=15.342, distance_rest_mv=54.764, distance_count_low_mv=99.445, distance_count_high_mv=111.54, power_mw=16.557, late_quenches=1, late_rearmed=1, vce_max_v=1.1541, hv_max_v=3.8938``
- ``threshold tt_cold: cat_rest=4.9902, cat_low_v=1.0195e-08, offset_mv=-1.2637, vce_max_v=1.2903``
- ``settle tt_cold: undershoot_mv=0, overshoot_mv=455.2, ratio=0.33063``
- ``quench tt_cold: reaction_ns=0.52097, fall_ns=0.69145, charge_pc=3.3754, dead_ns=8.0883, qg_sets_most=1, qg_sets_least=1, ref_settle_ns=305.12, ready_ns=305.12, rest_drop_mv=9.7744, distance_rest_mv=80.34, distance_count_low_mv=95.568, distance_count_high_mv=99.138, power_mw=14.071, late_quenches=1, late_rearmed=1, vce_max_v=1.3434, hv_max_v=3.6779``
- ``threshold tt_hot: cat_rest=4.9851, cat_low_v=9.1023e-09, offset_mv=0.77145, vce_max_v=1.1103``
- ``settle tt_hot: undershoot_mv=0.013025, overshoot_mv=444.61, ratio=0.32949``
- ``quench tt_hot: reaction_ns=0.56625, fall_ns=0.84021, charge_pc=3.7181, dead_ns=8.9208, qg_sets_most=1, qg_sets_least=1, ref_settle_ns=238.53, ready_ns=238.53, rest_drop_mv=14.883, distance_rest_mv=74.769, distance_count_low_mv=89.271, distance_count_high_mv=91.812, power_mw=15.444, late_quenches=1, late_rearmed=1, vce_max_v=1.1434, hv_max_v=3.5915``
