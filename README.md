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

Only the self-timed mode is built. The plan's second mode, a clocked recharge with an adaptive clock loop (cw_vcro, cw_dac, cw_clockloop, MODE and RCLK), is not built yet; each of its cells, benches and model parts stands in `signoff/pending`.

## Results

The figures come from the clean-clone `.ci/run` of commit 52b04e2, the worst of the five corners tt, ss_cold, ss_hot, ff_hot and ff_cold unless a corner is named. cw_comparator, cw_divider, cw_quench and cw_recharge are simulated from their extracted layouts (capacitance only), every other cell from its schematic with estimated wire loads. Rows that miss stand in `signoff/pending`.

That run took 4178 s and passed 57 of the whole front end's 67 spec items. It ended SIGNOFF OPEN for the whole front end, cw_divider and cw_recharge, with every failed item listed in `signoff/pending`, and SIGNOFF PASS for cw_comparator and cw_quench. All four blocks were DRC clean and LVS matched. The four planted faults were caught: the doubled hold-off capacitor by holdoff_slow (7.19 ns at ss_hot), the missing collector bleed by the comparator's own block_vce (1.564 V at ff_cold), the quench stack without its guard ring by rule_latchup (2) and the toggle synchroniser by logic_multi (4). The pending list, the documents and the plots were brought up to date with its figures after the run.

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
| Threshold offset, mean and 3 sigma of 40 samples | threshold | -27.3 mV (ff_hot) to +26.7 mV (ss_hot), all 200 runs converged | 30 mV | met |
| npn VCE over a cathode ramp to 0 V | threshold | 1.27 V (ff_cold) | 1.5 V | met |
| Wake-up to the first valid quench | wake | 107 ns (ss_hot) | 200 ns | met |
| Sleep current into VDD33 and VDD12, ff_hot | wake | 1.21 uA | 5 uA | met |
| npn VCE in sleep and wake-up | wake | 1.39 V (ss_cold) | 1.5 V | met |
| Largest hv device voltage over the short sleeps (40 and 250 ns) and wake-ups | wake | 3.86 V (ff_hot), 3.55 V at tt | 3.6 V | open |
| RM, the recharge stack's middle node, in a settled sleep | sleep | 1.88 V (ss_cold) to 2.20 V (ff_cold), 2.05 V at tt | printed | |
| Largest hv device voltage in a settled sleep | sleep | 3.60 V (ff_hot and ff_cold, the VDD33 rail), 3.30 V at tt; VREC less RM across the recharge switch and keeper 3.13 V (ff_hot) | 3.6 V | met |
| Largest hv device voltage from PD release, out of a settled sleep, to the end of the first recharge | sleep | 3.83 V (ff_cold), 3.54 V at tt | 3.6 V | open |
| Largest hv device voltage of the recharge stack, settled sleep to the end of the first recharge | sleep | 3.51 V (ff_cold), 3.37 V at tt | 3.6 V | met |
| npn reverse VEB over sleep and wake-up | wake | 1.24 V (ff_hot), 0.92 V at ss_cold | 1.0 V | open |
| PULSE without an avalanche | wake | 0 | 0 | met |
| Injections counted by the whole circuit | top | 8 at every corner | 8 | met |
| Largest hv device voltage over the TEST injections | top | 4.08 V (ff_hot), 3.71 V at tt | 3.6 V | open |
| SENSE below its final value after a recharge | settle | 51.3 mV (ff_cold), 48.6 mV (ff_hot), 0 at the other corners | 10 mV | open |
| SENSE above its final value after a recharge | settle | 762 mV (ss_cold), 85 mV at ff_hot | 300 mV | open |
| IP load on CAT at rest | load | 0.795 pF (ss_hot), 0.771 pF at tt | 0.8 pF | met |
| Keeper drop at the sense ladder's current | load | 16.6 mV (ff_hot) | 30 mV | met |
| Hold-off, slowest corner | holdoff | 4.91 ns (ss_hot), 4.15 ns at tt | 6.0 ns | met |
| RCH time-out, fastest corner | holdoff | 2.62 ns (ff_cold) | 2.5 ns or more | met |
| Armed, no PULSE, after a power-up with PD low | powerup_awake | armed, 0 PULSEs at every corner | | met |
| RG back before QG rises after a recharge-struck avalanche | recharge_hit | QG 1.45 ns early (ss_hot) | 0 ns or later | open |
| Largest hv device voltage over power-up, both orders | powerup | 3.97 V (ff_cold), 3.83 V at tt | 3.6 V | open |
| npn VCE over power-up, both orders | powerup | 1.37 V (ss_cold) | 1.5 V | met |
| Timing jitter, estimate from .noise (stretch) | jitter | 0.29 ps (ss_hot) | 30 ps | met |
| Reaction, stretch | quench | 0.70 ns (ss_hot) | 0.8 ns | met |
| CAT fall through the drawn quench stack alone, 1.7 pF | cw_quench | 0.54 ns (ss_hot) | 1.25 ns | met, extracted |
| SENSE undershoot after a cathode step, drawn divider alone, 110 fF on SENSE | cw_divider | 74.2 mV (ff_cold) | 10 mV | open, extracted |
| CAT rise through the drawn recharge stack alone, 1.7 pF | cw_recharge | 1.26 ns (ss_hot) | 1.15 ns | open, extracted |
| SENSE to DETB through the drawn comparator alone, 100 mV overdrive | cw_comparator | 0.53 ns (ss_cold) | 0.60 ns | met, extracted |
| npn VCE with SENSE held at 0 V for 20 ns, drawn comparator alone | cw_comparator | 1.31 V (ss_cold) | 1.5 V | met, extracted |
| LU.b and wide-metal spacing, own script, four drawn blocks | rules | 0 and 0 | 0 | met |
| Model dead time against the transistors | model | +1.8% (ss_hot), +1.2% at tt; model 8.58 ns against 8.48 ns at tt | within 10% | met, model and mixed |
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

`.ci/run` on a clean clone of commit 52b04e2 ran for 4178 s (70 minutes) on this 8-core machine, against 2493 s for commit 2b037ca and the 30-minute aim, which it misses (`ci_time` in `signoff/pending`). The whole front end's spec checks took 3876 s and its three planted faults 58 s, and the unit tests and the four block configurations took the rest of the 4144 s of `make test`; the table under Bench times gives every run. The benches used 1.6 to 2 times the CPU seconds that the same benches used in the run of 2b037ca, the hold-off bench, whose circuit did not change, 122 s against 61 s over its five corners, and the powerup bench now runs on its 50 ps step at 1234 to 1615 s a corner, where in that run it had aborted at two corners. The sleep bench adds 605 s of CPU. signoff starts the benches in the order of their first row, so the 200 threshold runs and the top bench hold the machine before the project's own benches start; the powerup and recharge_hit rows come first among the project's rows. `make` on a fresh clone of commit 7c84cd6, with Debian's python3 first on PATH and an empty HOME, took 523 s and counted 8. `make flux` took 836 to 2288 s a rate with five runs at a time (doc/flux.rst), and `make model-tt` about 4 minutes.

## Bench times

<!-- bench times: begin -->
Generated by `doc/bench_times.py` from the signoff logs and the CPU samples of the clean-clone run of commit 52b04e2. Each cell gives the CPU seconds of the run's ngspice processes and its wall seconds, from its command file to its last log. A cell with mismatch runs adds up their CPU seconds and gives the longest run's wall time.

| Configuration | Bench | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| cascode_warden | flow | no ngspice / 192 |  |  |  |  |
| cascode_warden | holdoff | 26 / 26 | 27 / 28 | 22 / 22 | 24 / 24 | 23 / 24 |
| cascode_warden | jitter | 68 / 69 | 85 / 85 | 91 / 92 | 88 / 89 | 100 / 101 |
| cascode_warden | load | 172 / 172 | 206 / 207 | 223 / 224 | 240 / 246 | 233 / 235 |
| cascode_warden | model | 301 / 310 | 299 / 307 | 311 / 321 | 307 / 318 | 332 / 342 |
| cascode_warden | powerup | 1360 / 1369 | 1244 / 1257 | 1234 / 1242 | 1363 / 1378 | 1615 / 1625 |
| cascode_warden | powerup_awake | 80 / 81 | 87 / 89 | 86 / 88 | 78 / 78 | 81 / 82 |
| cascode_warden | quench | 343 / 347 | 354 / 357 | 351 / 354 | 338 / 341 | 348 / 350 |
| cascode_warden | recharge_hit | 178 / 180 | 185 / 187 | 187 / 189 | 174 / 176 | 172 / 175 |
| cascode_warden | rules | no ngspice / 5 |  |  |  |  |
| cascode_warden | seq | no ngspice / 0 |  |  |  |  |
| cascode_warden | settle | 54 / 54 | 62 / 63 | 65 / 66 | 60 / 61 | 60 / 61 |
| cascode_warden | sleep | 116 / 117 | 119 / 121 | 124 / 126 | 114 / 116 | 132 / 133 |
| cascode_warden | threshold | 864 / 38 (41 runs) | 1233 / 108 (41 runs) | 1044 / 38 (41 runs) | 1101 / 35 (41 runs) | 567 / 19 (41 runs) |
| cascode_warden | top | 933 / 951 | 989 / 1012 | 896 / 912 | 886 / 902 | 963 / 988 |
| cascode_warden | wake | 754 / 809 | 669 / 695 | 572 / 578 | 800 / 860 | 889 / 937 |
| cascode_warden | fault holdoff_cap_doubled (holdoff) | 18 / 18 | 17 / 18 | 20 / 20 | 21 / 22 | 16 / 16 |
| cascode_warden | fault quench_no_guard_ring (rules) | no ngspice / 5 |  |  |  |  |
| cascode_warden | fault selftest_toggle_sync (seq) | no ngspice / 0 |  |  |  |  |
| cw_comparator | comparator_block | 55 / 56 | 49 / 50 | 48 / 49 | 53 / 54 | 51 / 68 |
| cw_comparator | comparator_vce | 44 / 48 | 41 / 42 | 41 / 53 | 39 / 40 | 39 / 40 |
| cw_comparator | fault no_collector_bleed (comparator_vce) | 31 / 31 | 35 / 35 | 26 / 26 | 38 / 38 | 34 / 34 |
| cw_divider | divider_block | 2 / 2 | 2 / 2 | 2 / 2 | 2 / 2 | 2 / 2 |
| cw_quench | quench_block | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| cw_recharge | recharge_block | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |
<!-- bench times: end -->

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
