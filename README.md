# LDO150

LDO150 is a capacitor-less low-dropout regulator for SKY130 that takes 1.70
to 1.95 V down to 1.50 V at 0.1 to 10 mA, with a 100 pF MIM capacitor as its
only output capacitor. It feeds the ring VCO of a SerDes PLL. A sensing
capacitor Cf and a current amplifier around the PMOS pass device speed up
the pass gate (active feedback compensation), two paths coupled from the
output pull the gate up on a release and down on a dip, and a
folded-cascode error amplifier against the 1.20 V reference sets the DC
level. For production
test, a gated on-chip sink steps the load, window comparators watch the
output, and a SystemVerilog sequencer returns one pass/fail bit.

```
 vin ─────┬───────────────┬──────────────────────────────┬──────────────┐
     ┌────┴─────┐   ┌─────┴──────┐  gate   ┌─────────────┴─────────────┐│
     │ bias_gen │──►│ error_amp  │────────►│ ldo_core                  ││
     └────┬─────┘   │ + DC servo │         │ pass and sense PMOS,      ││
          │ bias    └──▲──────▲──┘         │ current amp. with schedule││
          │            │vref  │vfb         │ release/dip paths, Cf     ││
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
`signoff run signoff/ldo.toml` and `signoff run signoff/ldo_core.toml` on
commit 0615c2e, with the core (`ldo_core`) extracted from its layout and
every other block simulated from its SPICE netlist, unless the row says
model, Icarus or the routed sequencer. The datasheet lists every row, the
block benches included. Rows marked unmet are listed in `signoff/pending`
with three recorded attempts each (`doc/attempts/`).

| Row | Quantity | Limit | Worst figure | Status |
|---|---|---|---|---|
| `function_typical`, `function` | Whole circuit starts and passes the self-test | pass = 1 | 1 at every corner | met |
| `regulation` | Output, 0.1 to 10 mA, 1.70 to 1.95 V | 1.4625 to 1.5375 V | 1.5000 to 1.5008 V | met |
| `undershoot` | 0.1 to 10 mA in 100 ns, nominal devices | at most 60 mV | 56.6 mV at ss 85 C | met |
| `settling` | to 15 mV of the mean output 3.6 to 4.0 us after that step | at most 1.5 us | 0.35 us at ff 85 C | met |
| `pm_outer` | Outer break, 0.1 and 10 mA | at least 45 deg | 56.3 deg at ff 85 C, 10 mA | met |
| `pm_cf` | Fast-loop break, 0.1 and 10 mA | at least 45 deg | 68.4 deg | met |
| `mismatch` | Output sigma, ss -40 C, 1.70 V, 30 samples | at most 8.33 mV | 1.27 mV | met |
| `psrr_1k` | PSRR at 1 kHz, 10 mA | at least 40 dB | 64.1 dB | met |
| `psrr_100k` | PSRR at 100 kHz, 10 mA | at least 20 dB | 30.2 dB | met |
| `quiescent` | tt, test mode off, at 0.1 mA of load | at most 200 uA | 197.5 uA (185 uA target not reached) | met |
| `noise_100k` | 100 kHz, 10 mA, tt (stretch) | at most 300 nV/rtHz | 227.2 nV/rtHz | met |
| `startup` | after 1 us, 1 ms and 100 ms ramps | 1.4625 to 1.5375 V | 1.5001 to 1.5008 V | met |
| `model_undershoot` | Verilog-A model against transistors | at most 15% | 4.52% (model) | met |
| `sequencer_bench`, `sequencer_reset` | Sequencer testbench, unknown outputs after reset | 0, 0 | 0, 0 (24 cases, Icarus) | met |
| `sequencer_setup`, `_hold`, `_route` | Routed sequencer, slow and fast, 5% derate | 0 ns or more, 0 violations | 27.94 ns, 0.20 ns, 0 | met |
| `pm_outer_mid` | Outer break, 0.3, 1, 3 mA (project) | at least 45 deg | 59.0 deg | met |
| `pm_cf_mid` | Fast-loop break, 0.3, 1, 3 mA (project) | at least 45 deg | 63.7 deg at ff -40 C, 0.3 mA | met |
| `overshoot` | 10 to 0.1 mA release, nominal devices (project) | at most 60 mV | 58.1 mV at ss 85 C | met |
| `damping` | Closed-loop sensitivity peak, 0.1 to 10 mA (project) | at most 4.127 dB | 4.04 dB at ff -40 C, 0.3 mA | met |
| `fast_step` | 0.1 to 10 mA with 30 ns edges (project) | at least 1.35 V | 1.423 V at ff 85 C | met |
| `cf_crossover_mid` | Fast-loop crossover, 0.3, 1, 3 mA (project) | at least 1 MHz | 12.4 MHz | met |
| `cf_crossover` | Fast-loop crossover, 0.1 and 10 mA (project) | at least 1 MHz | 0 at ss 85 C, 10 mA (no crossover, \|T\| at most -1.76 dB) | unmet |
| `drive` | Gate pull-down against current drawn through cf_top (project) | slope at least 0.1 A/A | -3.72 A/A at ff -40 C, 0.1 mA | unmet |
| `ripple_mean` | Mean output, 1 to 9 mA at 1, 10, 100 MHz (project) | 1.4625 to 1.5375 V | 1.4895 V | met |
| `model_undershoot_own` | Model's own undershoot (project) | at most 60 mV | 56.8 mV (model) | met |
| `selftest_sink` | Sink step on its own branch (project) | 8.415 to 11.385 mA | 8.76 to 11.05 mA | met |
| `selftest_sink_rise`, `_fall` | 10 to 90% edges (project) | 80 to 130 ns | 97.3 to 114.7 ns | met |
| `load_hi_threshold` | load_hi threshold (project) | 0.3 to 4 mA | 0.40 to 1.05 mA | met |
| `bias_spread` | ib_ea (project, bias_gen schematic) | 7 to 13 uA | 8.39 to 11.56 uA | met |
| `dropout` (core alone) | 10 mA, gate at 0.30 V, ss -40 and 85 C | at most 162.5 mV | 104.4 mV | met |

The drawn core passes DRC and LVS in `signoff run signoff/ldo_core.toml`,
and the seven planted faults (start-up device on the wrong node, weak Cf,
Rf ten times low on the transistors and on the model, the release path's
coupling capacitor ten times small, a missing via in the core, the
sequencer's fail flag cleared on every clock) are caught.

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
unmet project rows (`drive`, `cf_crossover`) with their best figures, and
the crossings and other findings that stay open.

The whole of `.ci/run` took 21 min 18 s on 8 cores (clean clone, empty
HOME, commit 074243d), of which `signoff run signoff/ldo.toml` spent 12.1
min on its rows and 7.6 min on its six planted faults; its figures were
those of the table above.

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
