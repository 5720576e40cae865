# LDO150

LDO150 is a capacitor-less low-dropout regulator for SKY130 that takes 1.70
to 1.95 V down to 1.50 V at 0.1 to 10 mA, with a 100 pF MIM capacitor as its
only output capacitor. It feeds the ring VCO of a SerDes PLL. A sensing
capacitor Cf and a current amplifier around the PMOS pass device speed up
the pass gate (active feedback compensation), while a folded-cascode error
amplifier against the 1.20 V reference sets the DC level. For production
test, a gated on-chip sink steps the load, window comparators watch the
output, and a SystemVerilog sequencer returns one pass/fail bit.

```
 vin ─────┬───────────────┬──────────────────────────────┬──────────────┐
     ┌────┴─────┐   ┌─────┴──────┐  gate   ┌─────────────┴─────────────┐│
     │ bias_gen │──►│ error_amp  │────────►│ ldo_core                  ││
     └────┬─────┘   │ + DC servo │         │ pass PMOS, sense PMOS,    ││
          │ bias    └──▲──────▲──┘         │ current amplifier with    ││
          │            │vref  │vfb         │ gain schedule, Cf (cf_top)││
          │            │  ┌───┴────────┐   └──────┬──────────┬─────────┘│
          │            │  │ fb_divider │◄─────────┤ vout     │ load_sense│
          │            │  └──┬──────┬──┘          │          │           │
          │            │  sense_lo sense_hi  ┌────┴─────┐ ┌──┴─────────┐ │
          │            └─►┌──┴──────┴──┐     │ cout_mim │ │ load_sink  │◄┼─ test_en, sink_en
          ├──────────────►│ window_comp│◄────┘ 100 pF   │ └────────────┘ │
          │ test_en,check►└┬─────┬────┬┘                                 │
          │          cmp_lo  cmp_hi  load_hi
          │                ▼     ▼    ▼
          │         ┌──────────────────┐◄─ clk, rst_n, start
          └────────►│ ldo_selftest (SV)│──► pass, done
                    └──────────────────┘──► test_en, check, sink_en
```

## Results

The table below gives the worst figure over the five corners (tt 1.80 V
27 C, ss 1.70 V -40 and 85 C, ff 1.95 V -40 and 85 C) from
`signoff run signoff/ldo.toml` in the clean-clone `.ci/run` of commit
b4d1bbc, with the core (`ldo_core`) extracted from its layout and every
other block simulated from its SPICE netlist, unless the row says model,
Icarus or the routed sequencer. The datasheet lists every row, the block
benches included. Rows marked unmet are listed in `signoff/pending` with
three recorded attempts each (`doc/attempts/`).

| Row | Quantity | Limit | Worst figure | Status |
|---|---|---|---|---|
| `function_typical`, `function` | Whole circuit starts and passes the self-test | pass = 1 | 1 at every corner | met |
| `regulation` | Output, 0.1 to 10 mA, 1.70 to 1.95 V | 1.4625 to 1.5375 V | 1.5000 to 1.5008 V | met |
| `undershoot` | 0.1 to 10 mA in 100 ns | at most 60 mV | 52.6 mV at ff 85 C | met |
| `settling` | to 15 mV after that step | at most 1.5 us | 0.34 us at ff 85 C | met |
| `pm_outer` | Outer break, 0.1 and 10 mA | at least 45 deg | 65.6 deg | met |
| `pm_cf` | Fast-loop break, 0.1 and 10 mA | at least 45 deg | 59.7 deg | met |
| `mismatch` | Output sigma, ss -40 C, 1.70 V, 30 samples | at most 8.33 mV | 1.36 mV | met |
| `psrr_1k` | PSRR at 1 kHz, 10 mA | at least 40 dB | 63.1 dB | met |
| `psrr_100k` | PSRR at 100 kHz, 10 mA | at least 20 dB | 29.8 dB | met |
| `quiescent` | tt, test mode off | at most 200 uA | 196.9 uA | met |
| `noise_100k` | 100 kHz, 10 mA, tt (stretch) | at most 300 nV/rtHz | 267.9 nV/rtHz | met |
| `startup` | after 1 us, 1 ms and 100 ms ramps | 1.4625 to 1.5375 V | 1.5001 to 1.5008 V | met |
| `model_undershoot` | Verilog-A model against transistors | at most 15% | 6.95% (model) | met |
| `sequencer_bench`, `sequencer_reset` | Sequencer testbench, unknown outputs after reset | 0, 0 | 0, 0 (24 cases, Icarus) | met |
| `sequencer_setup`, `_hold`, `_route` | Routed sequencer, slow and fast, 5% derate | 0 ns or more, 0 violations | 27.94 ns, 0.20 ns, 0 | met |
| `pm_outer_mid` | Outer break, 0.3, 1, 3 mA (project) | at least 45 deg | 76.3 deg | met |
| `pm_cf_mid` | Fast-loop break, 0.3, 1, 3 mA (project) | at least 45 deg | 47.4 deg at ff -40 C, 1 mA | met |
| `overshoot` | 10 to 0.1 mA release (project) | at most 60 mV | 76.4 mV at ss 85 C | unmet |
| `damping` | Closed-loop sensitivity peak, 0.1 to 10 mA (project) | at most 4.127 dB | 7.62 dB at ss -40 C, 3 mA | unmet |
| `ripple_mean` | Mean output, 1 to 9 mA at 1, 10, 100 MHz (project) | 1.4625 to 1.5375 V | 1.4805 V | met |
| `model_undershoot_own` | Model's own undershoot (project) | at most 60 mV | 50.9 mV (model) | met |
| `selftest_sink` | Sink step on its own branch (project) | 8.415 to 11.385 mA | 8.77 to 11.05 mA | met |
| `selftest_sink_rise`, `_fall` | 10 to 90% edges (project) | 80 to 130 ns | 98.1 to 113.0 ns | met |
| `load_hi_threshold` | load_hi threshold (project) | 0.3 to 4 mA | 0.40 to 1.04 mA | met |
| `bias_spread` | ib_ea (project, bias_gen schematic) | 7 to 13 uA | 8.39 to 11.56 uA | met |
| `dropout` (core alone) | 10 mA, gate at 0.30 V, ss -40 and 85 C | at most 162.5 mV | 104.5 mV | met |

The drawn core passes DRC and LVS in `signoff run signoff/ldo_core.toml`,
and the six planted faults (start-up device on the wrong node, weak Cf, Rf
ten times low on the transistors and on the model, a missing via in the
core, the sequencer's fail flag cleared on every clock) are caught.

## Commands

On a fresh machine of this project's kind (Debian with the open EDA tools and
the SKY130 kit under `$PDK_ROOT`):

| Purpose | Command |
|---|---|
| Main job: the whole circuit from power-up through one self-test at tt | `make typical` |
| Tests: measurement tests, then `signoff run` on every configuration | `make test` |

`.ci/run` checks the machine's tools (signoff, ngspice, Icarus, Magic,
OpenVAF, OpenROAD, Yosys, KLayout and the OpenROAD flow under `$FLOW_HOME`),
installs numpy, pytest and matplotlib into `build/venv`, puts it first on
PATH, and runs `make typical` and then `make test`. The main job fails CI
when any of its rows is missed at tt, because `signoff sim` then exits
non-zero. On a fresh machine, run `bash .ci/run` once (or install those
three packages) before `make test`.

The project needs the sign-off command `signoff`, installed on the machine
(`signoff help`). A run is signed off only when its last line is
`SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`. The design is open: `signoff/pending` lists the two
unmet project rows with their best figures, and the crossings and other
findings that stay open.

The whole of `.ci/run` took 11 min 1 s on 8 cores (clean clone, empty
HOME, commit b4d1bbc), of which `signoff run signoff/ldo.toml` spent 5 min
on its rows and 4.4 min on its five planted faults.

Other targets are listed below.

| Target | Purpose |
|---|---|
| `make rtl` | Builds the sequencer for ngspice's `d_cosim` |
| `make layout` | Draws the core in Magic from `layout/ldo_core.tcl` into `build/layout/ldo_core.gds` |
| `make crossings` | Runs each block's shortest bench at the crossing corners and writes the record to `build/crossings.txt` |
| `make seeded` | Runs ten mismatch samples of the whole circuit at ss -40 C (outside CI) and writes the record to `build/seeded.txt` |
| `make tb` | Runs the sequencer's self-checking Icarus testbench |
| `make flow` | Runs the sequencer through the stock OpenROAD flow on sky130hd into `build/orfs` |
| `make plots` | Redraws the datasheet plots from the last sign-off run (needs matplotlib, for example `make plots PYTHON=build/venv/bin/python` after `.ci/run`) |

Any single bench, the block benches included, runs at one corner with
`signoff sim signoff/ldo.toml BENCH --corner CORNER`, for example
`signoff sim signoff/ldo.toml sink_block --corner ss_1v70_85`.

## Views

| View | Where |
|---|---|
| Schematics, one hand-written SPICE subcircuit a block | `circuit/` |
| Drawn core and its extraction | `layout/ldo_core.tcl` (`make layout`), `signoff/ldo_core.toml` |
| Behavioural model in Verilog-A | `model/ldo_model.va` (`make model`), characterised by `model/model_bench.py` |
| Sequencer RTL, testbench and routed flow on sky130hd | `rtl/`, `tb/` (`make tb`), `flow/` (`make flow`) |
| Datasheet | `doc/datasheet.rst` |

## Documents

- `doc/datasheet.rst`: the datasheet.
- `doc/design_review.rst`: the review findings and what covers each.
- `doc/design_notes.rst`: design failures met, with cause and fix.
