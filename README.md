# cascode-warden

cascode-warden is an active quench and recharge front end for one external wire-bonded SPAD on IHP SG13G2. The cathode (CAT) rests at the recharge rail VREC, 5 V above breakdown, held there by a keeper that shares the recharge stack's cascode. A compensated rhigh and cap_cmim divider scales CAT by one third into SENSE, and a cascoded npn13G2 comparator trips when SENSE falls about 100 mV (cathode-referred) below the recharged level, against a REF ladder that hangs from VREC through a replica of the keeper. Its output DETB sets the quench gate QG through one armed pull-up, a stacked hv NMOS pulls CAT to 0 V, an rppd-starved hold-off runs, and a stacked hv PMOS then recharges CAT to VREC. Every device across the 5 V swing is a 3.3 V sg13_hv device in a stack of two. A SystemVerilog sequencer fires TEST injections through cap_cmim and counts the PULSE outputs for production self-test.

```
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
```

## Results

The figures come from the clean-clone `.ci/run` of commit 2b037ca, the worst of the five corners tt, ss_cold, ss_hot, ff_hot and ff_cold unless a corner is named. cw_comparator, cw_divider, cw_quench and cw_recharge are simulated from their extracted layouts (capacitance only), every other cell from its schematic with estimated wire loads. Rows that miss stand in `signoff/pending`.

That run took 2493 s and passed 50 of the whole front end's 64 spec items. It ended SIGNOFF FAIL for the whole front end, because the powerup bench aborted at tt and ff_cold ('timestep too small' on a sense npn) with the 0.5 ns step cap it then had, and because the rows new in that commit (veb_sleep, stress_injection) were not listed yet. The powerup bench is back on its 50 ps step, and its five corners were run again on their own (below). cw_comparator and cw_quench ended SIGNOFF PASS, cw_divider and cw_recharge SIGNOFF OPEN. All four blocks were DRC clean and LVS matched. The four planted faults were caught: the doubled hold-off capacitor by holdoff_slow (7.19 ns at ss_hot), the missing collector bleed by the comparator's own block_vce (1.564 V at ff_cold), the quench stack without its guard ring by rule_latchup (2) and the toggle synchroniser by logic_multi (4). The pending list, the documents and the plots were brought up to date with its figures after the run.

| Row | Bench | Figure | Limit | Status |
|---|---|---|---|---|
| Reaction, threshold crossing to quench onset | quench | 0.70 ns (ss_hot), 0.53 ns at tt | 1.2 ns | met |
| Cathode fall, 90% to 10% | quench | 1.08 ns (ss_hot) | 1.5 ns | met |
| Dead time | quench | 10.69 ns (ss_hot), 8.48 ns at tt | 12 ns | met |
| npn VCE while counting | quench | 1.38 V (ss_cold) | 1.5 V | met |
| Power at 40 Mcounts/s, tt | quench | 14.7 mW | 15 mW | met |
| Charge per avalanche | quench | 4.20 pC (ss_hot), 3.52 pC at tt | printed | |
| VREC minus CAT after more than 1 us at rest | quench | 16.6 mV (ff_hot) | 30 mV | met |
| Threshold distance at the cathode, first avalanche after a rest | quench | 54.9 mV (ss_hot) to 104 mV (ff_cold) | 70 to 130 mV | open |
| Threshold distance, avalanches 25 ns apart | quench | 85.3 mV (ff_hot) to 126 mV (ss_cold) | 70 to 130 mV | met |
| QG sets per regular avalanche | quench | 1 | exactly 1 | met |
| Avalanche during a recharge quenched once and re-armed | quench | yes at every corner | | met |
| Power-up to ready (REF within 1 mV) | quench | 366 ns (ss_cold), 271 ns at tt | printed | |
| Recharge cascode VDS, VMID settled at 40 Mcounts/s | quench | 3.51 V (ff_cold) | 3.6 V | met |
| Largest hv device voltage while counting | quench | 3.84 V (ff_hot), 3.55 V at tt | 3.6 V | open |
| Junction to bulk, accumulated gate to bulk, npn VCB while counting | quench | 5.36 V, 2.52 V, 2.09 V | 12, 3.6, 3.8 V | met |
| npn reverse VEB while counting | quench | 1.000 V (ff_hot), 0.998 V (ss_hot) | 1.0 V (aim 0.9 V) | met, aim missed |
| Threshold offset, mean and 3 sigma of 40 samples | threshold | -24.2 mV (ff_hot) to +25.8 mV (ss_hot), all 200 runs converged | 30 mV | met |
| npn VCE over a cathode ramp to 0 V | threshold | 1.27 V (ff_cold) | 1.5 V | met |
| Wake-up to the first valid quench | wake | 107 ns (ss_hot) | 200 ns | met |
| Sleep current into VDD33 and VDD12, ff_hot | wake | 1.21 uA | 5 uA | met |
| npn VCE in sleep and wake-up | wake | 1.39 V (ss_cold) | 1.5 V | met |
| Largest hv device voltage over sleep and wake-up | wake | 3.86 V (ff_hot), 3.55 V at tt | 3.6 V | open |
| npn reverse VEB over sleep and wake-up | wake | 1.24 V (ff_hot), 0.92 V at ss_cold | 1.0 V | open |
| PULSE without an avalanche | wake | 0 | 0 | met |
| Injections counted by the whole circuit | top | 8 at every corner | 8 | met |
| Largest hv device voltage over the TEST injections | top | 4.08 V (ff_hot), 3.71 V at tt | 3.6 V | open |
| SENSE below its final value after a recharge | settle | 51.3 mV (ff_cold), 48.6 mV (ff_hot), 0 at the other corners | 10 mV | open |
| SENSE above its final value after a recharge | settle | 762 mV (ss_cold), 85 mV at ff_hot | 300 mV | open |
| IP load on CAT at rest | load | 0.794 pF (ss_hot), 0.770 pF at tt | 0.8 pF | met |
| Keeper drop at the sense ladder's current | load | 16.6 mV (ff_hot) | 30 mV | met |
| Hold-off, slowest corner | holdoff | 4.91 ns (ss_hot), 4.15 ns at tt | 6.0 ns | met |
| RCH time-out, fastest corner | holdoff | 2.62 ns (ff_cold) | 2.5 ns or more | met |
| Armed, no PULSE, after a power-up with PD low | powerup_awake | armed, 0 PULSEs at every corner | | met |
| RG back before QG rises after a recharge-struck avalanche | recharge_hit | QG 1.45 ns early (ss_hot) | 0 ns or later | open |
| Largest hv device voltage over power-up, both orders | powerup | 3.97 V (ff_cold), 3.83 V at tt, runs after the clean-clone run | 3.6 V | open |
| npn VCE over power-up, both orders | powerup | 1.37 V (ss_cold), runs after the clean-clone run | 1.5 V | met |
| Timing jitter, estimate from .noise (stretch) | jitter | 0.29 ps (ss_hot) | 30 ps | met |
| Reaction, stretch | quench | 0.70 ns (ss_hot) | 0.8 ns | met |
| CAT fall through the drawn quench stack alone, 1.7 pF | cw_quench | 0.54 ns (ss_hot) | 1.25 ns | met, extracted |
| SENSE undershoot after a cathode step, drawn divider alone, 110 fF on SENSE | cw_divider | 74.2 mV (ff_cold) | 10 mV | open, extracted |
| CAT rise through the drawn recharge stack alone, 1.7 pF | cw_recharge | 1.26 ns (ss_hot) | 1.15 ns | open, extracted |
| SENSE to DETB through the drawn comparator alone, 100 mV overdrive | cw_comparator | 0.53 ns (ss_cold) | 0.60 ns | met, extracted |
| npn VCE with SENSE held at 0 V for 20 ns, drawn comparator alone | cw_comparator | 1.31 V (ss_cold) | 1.5 V | met, extracted |
| LU.b and wide-metal spacing, own script, four drawn blocks | rules | 0 and 0 | 0 | met |
| Model dead time against the transistors | model | +1.8% (ss_hot), +1.3% at tt; model 8.58 ns against 8.48 ns at tt | within 10% | met, model and mixed |
| Count rate under Poisson photons, tt (`make flux`, outside CI, circuit of 596e245) | flux | 112 pulses for 605 photons in 1 us at 600 Mphotons/s; event model 120 | printed | |

`make crossings` ran the threshold, settle and quench benches at six crossed corners on commit c259097, on the schematic; `doc/crossings.rst` lists every result, failures too.

## Commands

You need the machine's EDA tools on PATH (ngspice 45, xschem, Magic, Icarus Verilog 13, which must come before any older Icarus so that its compiled sequencer matches the VVP runtime that ngspice loads, Yosys and OpenROAD for the flow), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with its venv module (Debian's `python3-venv`), `$PYTHON_EXE` with the klayout module, and `signoff`, the project's sign-off command. Both `make` and `make test` first install the pinned packages of `requirements.txt` into a virtual environment under `build/venv` and run every Python step from it, because Debian's own Python refuses a `pip install` outside one. `.ci/run` installs `python3-venv` where it is missing.

| Command | What it does |
|---|---|
| `make` | Netlists the leaf cells, compiles the sequencer for d_cosim and runs the main job: the whole front end with the sequencer counting eight injections at tt (`signoff sim signoff/cascode_warden.toml top --corner tt`). |
| `make test` | CI: the unit tests, then `signoff run` whole on each configuration in `signoff/`: `cascode_warden.toml` (the locked rows on the whole front end) and one analog configuration for each drawn block. `.ci/run` calls it. |
| `make sim BENCH=quench CORNER=ss_cold` | One bench at one corner, while designing. |
| `make layout` | Draws the four laid-out blocks with their Magic scripts into `build/gds/`. |
| `make crossings` | Runs the threshold, settle and quench benches once at the crossed corners and writes `doc/crossings.rst` (outside CI). |
| `make rearm-sweep` | Sweeps a second avalanche through the recharge and re-arm at tt and writes `doc/rearm_sweep.rst` (outside CI). |
| `make model-tt` | Runs the model bench at tt into `build/model_tt/`: the block runs, the Python model and one whole-circuit cycle. |
| `make timing` | Writes `tb/cw_frontend_timing.svh`, the sequencer bench's dead time, PULSE width and shortest PULSE delay, from the model bench record of `make model-tt`. |
| `make flux` | Runs the whole front end under seeded Poisson photon trains at tt and writes `doc/flux.rst` and `doc/flux.csv` with the model's count for the same photons (outside CI). |

The post scripts read ngspice's binary raw files through spicelib 1.6.4 (`benches/stress.py`). It loads every trace at once (`traces_to_read="*"`), because each lazily loaded trace re-reads the whole file and took about 120 MB. spicelib raises on a cut-short binary section, but it reads a non-finite value, a file with no variables and a header with no binary section without complaint, so `read_raw` checks those itself.

`signoff` is a tool that the project needs and does not contain. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which `make test` prints before the run.

`.ci/run` on a clean clone of commit 2b037ca ran for 2493 s (41.5 minutes) on this 8-core machine, against 4466 s for commit 596e245 and the 30-minute aim, which it still misses (`ci_time` in `signoff/pending`). The whole front end's spec checks took 2325 s, its three planted faults 34 s and the four block configurations about a minute together; the table under Bench times gives every run. signoff starts the benches in the order of their first row, so the 200 threshold runs and the top bench hold the machine before the project's own benches start; the powerup and recharge_hit rows now come first among the project's rows. `make` on a fresh clone of commit 7c84cd6, with Debian's python3 first on PATH and an empty HOME, took 523 s and counted 8. `make flux` took 836 to 2288 s a rate with five runs at a time (doc/flux.rst), and `make model-tt` about 4 minutes.

## Bench times

<!-- bench times: begin -->
Generated by `doc/bench_times.py` from the signoff logs and the CPU samples of the clean-clone run of commit 2b037ca. Each cell gives the CPU seconds of the run's ngspice processes and its wall seconds, from its command file to its last log. A cell with mismatch runs adds up their CPU seconds and gives the longest run's wall time.

| Configuration | Bench | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| cascode_warden | flow | no ngspice / 146 |  |  |  |  |
| cascode_warden | holdoff | 14 / 15 | 12 / 12 | 11 / 11 | 13 / 13 | 11 / 11 |
| cascode_warden | jitter | 31 / 35 | 39 / 40 | 40 / 40 | 40 / 41 | 41 / 41 |
| cascode_warden | load | 114 / 115 | 115 / 116 | 132 / 133 | 119 / 120 | 119 / 121 |
| cascode_warden | model | 164 / 221 | 175 / 236 | 171 / 219 | 160 / 212 | 167 / 223 |
| cascode_warden | powerup | 299 / 300 | 571 / 574 | 562 / 565 | 694 / 698 | 105 / 106 |
| cascode_warden | powerup_awake | 42 / 43 | 46 / 47 | 49 / 49 | 41 / 41 | 43 / 43 |
| cascode_warden | quench | 200 / 288 | 206 / 299 | 201 / 291 | 203 / 291 | 206 / 296 |
| cascode_warden | recharge_hit | 128 / 129 | 144 / 145 | 131 / 133 | 125 / 126 | 139 / 141 |
| cascode_warden | rules | no ngspice / 3 |  |  |  |  |
| cascode_warden | seq | no ngspice / 0 |  |  |  |  |
| cascode_warden | settle | 36 / 37 | 40 / 40 | 42 / 42 | 38 / 38 | 42 / 43 |
| cascode_warden | threshold | 516 / 28 (41 runs) | 643 / 43 (41 runs) | 527 / 40 (41 runs) | 569 / 36 (41 runs) | 284 / 24 (41 runs) |
| cascode_warden | top | 498 / 602 | 538 / 636 | 489 / 591 | 468 / 564 | 522 / 617 |
| cascode_warden | wake | 451 / 589 | 412 / 560 | 378 / 507 | 458 / 633 | 486 / 677 |
| cascode_warden | fault holdoff_cap_doubled (holdoff) | 10 / 10 | 10 / 10 | 11 / 11 | 11 / 11 | 10 / 11 |
| cascode_warden | fault quench_no_guard_ring (rules) | no ngspice / 3 |  |  |  |  |
| cascode_warden | fault selftest_toggle_sync (seq) | no ngspice / 0 |  |  |  |  |
| cw_comparator | comparator_block | 23 / 24 | 23 / 28 | 21 / 21 | 26 / 26 | 22 / 22 |
| cw_comparator | comparator_vce | 20 / 25 | 19 / 21 | 19 / 19 | 16 / 17 | 22 / 22 |
| cw_comparator | fault no_collector_bleed (comparator_vce) | 17 / 17 | 22 / 22 | 17 / 17 | 22 / 22 | 19 / 19 |
| cw_divider | divider_block | 1 / 2 | 1 / 1 | 2 / 2 | 1 / 2 | 1 / 1 |
| cw_quench | quench_block | 0 / 1 | 1 / 1 | 1 / 1 | 0 / 1 | 0 / 1 |
| cw_recharge | recharge_block | 0 / 1 | 0 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |
<!-- bench times: end -->

The powerup runs at tt and ff_cold in the table aborted on the 0.5 ns step cap that commit 2b037ca gave the bench. Back on its 50 ps step, the bench took 812 to 1098 s of CPU a corner (ss_hot to ff_cold), run at each corner on its own after that run with five runs at a time, and every corner finished; its figures in the results table come from those runs.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | the nine leaf cells, schematics and symbols |
| `layout/` | Magic Tcl scripts of cw_comparator, cw_quench, cw_divider and cw_recharge, the resistor marker step, and `rules.py`, the own LU.b and wide-metal spacing check |
| `spice/` | `cw_frontend.spice`, which wires the leaves |
| `benches/` | ngspice decks, the SPAD bench model, the d_cosim wrapper, post scripts |
| `model/` | the Python model (threshold, dead time, counting), its block decks and the model bench |
| `rtl/`, `tb/` | `cw_selftest.sv`, its bench around a behavioural front end with timing from the model, the reset test |
| `flow/` | the OpenROAD flow script of the sequencer |
| `signoff/` | the whole-circuit configuration, one analog configuration for each drawn block, the copied locked limits, the pending list |
| `flux/` | the photon-flux configuration (`flux.toml`, outside CI), its decks, runner and post script |
| `crossings/`, `mk/` | the crossed-corner configuration and runner, make fragments |
| `tests/` | pytest for the measurements and the rule script, `cases/` with the rule cases, and `faults/` with the planted faults |
| `doc/` | datasheet, design review, design failures, crossed corners, re-arm sweep, plots, the CPU sampler that `make test` runs beside signoff and the generator of the bench-time table (`doc/bench_times.py build/signoff --cpu build/cpu_samples.csv --label RUN`) |
