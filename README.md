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

RESULTS_TABLE

## Commands

You need the machine's EDA tools on PATH (ngspice 45, xschem, Icarus Verilog, Yosys and OpenROAD for the flow), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with the packages of `requirements.txt`, and `signoff`, the project's sign-off command.

| Command | What it does |
|---|---|
| `make` | Netlists the leaf cells, compiles the sequencer for d_cosim and runs the main job: the whole front end with the sequencer counting eight injections at tt (`signoff sim signoff/cascode_warden.toml top --corner tt`). |
| `make test` | CI: the unit tests, then `signoff run` whole on each configuration in `signoff/`. `.ci/run` installs the Python packages and calls it. |
| `make sim BENCH=quench CORNER=ss_cold` | One bench at one corner, while designing. |

`signoff` is a tool that the project needs and does not contain. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which `make test` prints before the run.

CI_TIME

## Files

| Folder | Contents |
|---|---|
| `xschem/` | the nine leaf cells, schematics and symbols |
| `spice/` | `cw_frontend.spice`, which wires the leaves |
| `benches/` | ngspice decks, the SPAD bench model, the d_cosim wrapper, post scripts |
| `rtl/`, `tb/` | `cw_selftest.sv`, its bench around a behavioural front end, the reset test |
| `flow/` | the OpenROAD flow script of the sequencer |
| `signoff/` | the configuration, the copied locked limits, the pending list |
| `tests/` | pytest for the measurements, and `faults/` with the planted faults |
| `doc/` | datasheet, design review, design failures, plots |
