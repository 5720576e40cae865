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

@RESULTS@

## Commands

On a fresh machine of this project's kind (Debian with the open EDA tools and
the SKY130 kit under `$PDK_ROOT`):

| Purpose | Command |
|---|---|
| Main job: the whole circuit from power-up through one self-test at tt | `make typical` |
| Tests: measurement tests, then `signoff run` on every configuration | `make test` |

`.ci/run` installs numpy, pytest and matplotlib into `build/venv`, puts it
first on PATH and calls `make test`. On a fresh machine, run `bash .ci/run`
once (or install those three packages) before `make test`.

The project needs the sign-off command `signoff`, installed on the machine
(`signoff help`). A run is signed off only when its last line is
`SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`. The design is open: see `signoff/pending` for every
unmet row with its best figure and every part not built yet.

The whole of `.ci/run` took 6 min 55 s on 8 cores (clean clone, empty HOME),
and `signoff run signoff/ldo.toml` with its three planted circuit faults took
6.5 min on 8 cores.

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
