# cascode-warden

cascode-warden is an active quench and recharge front end for one external wire-bonded SPAD on IHP SG13G2. The cathode (CAT) rests at the recharge rail VREC, 5 V above breakdown. A compensated rhigh and cap_cmim divider scales CAT by one third into SENSE, and a cascoded npn13G2 comparator trips when SENSE falls 100 mV (cathode-referred) below the recharged level. Its output DETB sets the quench gate QG through one armed pull-up, a stacked hv NMOS pulls CAT to 0 V, a current-starved hold-off runs, and a stacked hv PMOS then recharges CAT to VREC. Every device across the 5 V swing is a 3.3 V sg13_hv device in a stack of two. A SystemVerilog sequencer fires TEST injections through cap_cmim and counts the PULSE outputs for production self-test.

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

Every figure is from a schematic simulation (no layout is drawn yet) in a `make test` run of these circuits on a clean clone, the worst of the corners tt, ss_cold, ss_hot and ff_hot unless a corner is named. Rows that miss stand in `signoff/pending`.

| Row | Bench | Figure | Limit | Status |
|---|---|---|---|---|
| Reaction, threshold crossing to quench onset | quench | 1.04 ns (ss_hot), 0.77 ns at tt | 1.2 ns | met |
| Cathode fall, 90% to 10% | quench | 1.28 ns (ss_hot) | 1.5 ns | met |
| Dead time | quench | 11.76 ns (ss_cold), 9.15 ns at tt | 12 ns | met |
| npn VCE while counting | quench | 1.47 V (tt) | 1.5 V | met |
| Power at 40 Mcounts/s, tt | quench | 12.8 mW | 15 mW | met |
| Charge per avalanche | quench | 5.0 pC (ss_hot), 4.2 pC at tt | printed | |
| Threshold offset, mean and 3 sigma of 40 samples, tt | threshold | -19.6 to +15.5 mV | 30 mV | met |
| npn VCE in sleep and wake-up | wake | 1.45 V (tt) | 1.5 V | met |
| Wake-up to the first valid quench | wake | 107 ns (ss_hot) | 200 ns | met |
| Sleep current into VDD33 and VDD12, ff_hot | wake | 0.074 uA | 5 uA | met |
| Injections counted by the whole circuit, tt | top | 8 | 8 | met |
| Injections counted, every corner | top | 8 | 8 | met |
| Sequencer bench, 64 events | seq | 64 | 64 | met |
| Unknown sequencer outputs after reset | seq | 0 | 0 | met |
| Sequencer slack, slow and fast, 5% derate | flow | 0.27 ns, 0.114 ns | 0 ns or more | met |
| Sequencer routing violations | flow | 0 | 0 | met |
| Timing jitter, estimate from .noise (stretch) | jitter | 0.24 ps (ss_hot) | 30 ps | met |
| Reaction, stretch | quench | 1.04 ns (ss_hot) | 0.8 ns | missed at ss_cold and ss_hot |
| npn VCE with the sense npn cut off | threshold | 1.34 V (ff_hot) | 1.5 V | met |
| SENSE below its final value after a recharge | settle | 1.68 V (ss_cold) | 10 mV | open |
| Largest hv device voltage while counting | quench | 4.19 V (ff_hot), 3.79 V at tt | 3.6 V | open |
| Largest hv device voltage over sleep and wake-up | wake | 4.18 V (ff_hot) | 3.6 V | open |
| Largest hv device voltage over power-up, both orders | powerup | 5.33 V (ff_hot) | 3.6 V | open |
| npn VCE over power-up, both orders | powerup | 1.47 V (tt) | 1.5 V | met |
| Avalanche during a recharge quenched once and re-armed | quench | yes at every corner | | met |
| PULSE without an avalanche | wake | 0 | 0 | met |
| Model dead time against the transistors | model | not built | 10% | open |
| LU.b and wide-metal spacing, own script | rules | not built | 0 | open |

## Commands

You need the machine's EDA tools on PATH (ngspice 45, xschem, Magic, Icarus Verilog, Yosys and OpenROAD for the flow), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 (both `make` and `make test` install the pinned packages of `requirements.txt` first), `$PYTHON_EXE` with the klayout module, and `signoff`, the project's sign-off command.

| Command | What it does |
|---|---|
| `make` | Netlists the leaf cells, compiles the sequencer for d_cosim and runs the main job: the whole front end with the sequencer counting eight injections at tt (`signoff sim signoff/cascode_warden.toml top --corner tt`). |
| `make test` | CI: the unit tests, then `signoff run` whole on each configuration in `signoff/`: `cascode_warden.toml` (the locked rows on the whole front end) and one analog configuration for each drawn block. `.ci/run` calls it. |
| `make sim BENCH=quench CORNER=ss_cold` | One bench at one corner, while designing. |
| `make layout` | Draws the three laid-out blocks with their Magic scripts into `build/gds/`. |
| `make crossings` | Runs the threshold, settle and quench benches once at the crossed corners and writes `doc/crossings.rst` (outside CI). |
| `make rearm-sweep` | Sweeps a second avalanche through the recharge and re-arm at tt and writes `doc/rearm_sweep.rst` (outside CI). |

`signoff` is a tool that the project needs and does not contain. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which `make test` prints before the run.

`.ci/run` on a clean clone of this project took 1125 s (about 19 minutes) on this 8-core machine, with the verdict SIGNOFF OPEN: every row that misses is listed in `signoff/pending`.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | the nine leaf cells, schematics and symbols |
| `layout/` | Magic Tcl scripts of cw_quench, cw_divider and cw_recharge, the resistor marker step, and `rules.py`, the own LU.b and wide-metal spacing check |
| `spice/` | `cw_frontend.spice`, which wires the leaves |
| `benches/` | ngspice decks, the SPAD bench model, the d_cosim wrapper, post scripts |
| `rtl/`, `tb/` | `cw_selftest.sv`, its bench around a behavioural front end, the reset test |
| `flow/` | the OpenROAD flow script of the sequencer |
| `signoff/` | the whole-circuit configuration, one analog configuration for each drawn block, the copied locked limits, the pending list |
| `crossings/`, `mk/` | the crossed-corner configuration and runner, make fragments |
| `tests/` | pytest for the measurements and the rule script, `cases/` with the rule cases, and `faults/` with the planted faults |
| `doc/` | datasheet, design review, design failures, crossed corners, re-arm sweep, plots |
