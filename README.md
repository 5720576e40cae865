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
27 C, ss 1.70 V -40 and 85 C, ff 1.95 V -40 and 85 C) of one
`signoff run signoff/ldo.toml` on this commit, with the core (`ldo_core`)
extracted from its layout and every other block simulated from its SPICE
netlist. Rows marked unmet are listed in `signoff/pending`.

| Row | Quantity | Limit | Worst figure | Status |
|---|---|---|---|---|
| `function_typical`, `function` | Whole circuit starts and passes the self-test | pass = 1 | 1 at every corner | met |
| `regulation` | Output, 0.1 to 10 mA, 1.70 to 1.95 V | 1.4625 to 1.5375 V | 1.4997 to 1.5004 V | met |
| `undershoot` | 0.1 to 10 mA in 100 ns | at most 60 mV | 45.7 mV at ff 85 C | met |
| `settling` | to 15 mV after that step | at most 1.5 us | 0.31 us at ff 85 C | met |
| `pm_outer` | Outer break, 0.1 and 10 mA | at least 45 deg | 75.7 deg | met |
| `pm_cf` | Fast-loop break, 0.1 and 10 mA | at least 45 deg | 58.2 deg | met |
| `mismatch` | Output sigma, ss -40 C, 1.70 V, 30 samples | at most 8.33 mV | 3.92 mV | met |
| `psrr_1k` | PSRR at 1 kHz, 10 mA | at least 40 dB | 59.1 dB | met |
| `psrr_100k` | PSRR at 100 kHz, 10 mA | at least 20 dB | 30.8 dB | met |
| `quiescent` | tt, test mode off | at most 200 uA | 188.8 uA | met |
| `noise_100k` | 100 kHz, 10 mA, tt (stretch) | at most 300 nV/rtHz | 323.4 nV/rtHz | missed (stretch) |
| `startup` | after 1 us, 1 ms and 100 ms ramps | 1.4625 to 1.5375 V | 1.4998 to 1.5021 V | met |
| `pm_outer_mid` | Outer break, 0.3, 1, 3 mA (project) | at least 45 deg | 79.0 deg | met |
| `pm_cf_mid` | Fast-loop break, 0.3, 1, 3 mA (project) | at least 45 deg | 7.3 deg at ff -40 C, 0.3 mA | unmet |
| `overshoot` | 10 to 0.1 mA release (project) | at most 60 mV | 70.8 mV at ss 85 C | unmet |
| `damping` | Closed-loop sensitivity peak, 0.1 to 10 mA (project) | at most 4.127 dB | 25.0 dB at ff -40 C, 0.3 mA | unmet |
| `ripple_mean` | Mean output, 1 to 9 mA at 1, 10, 100 MHz (project) | 1.4625 to 1.5375 V | 1.4941 V | met |
| `selftest_sink` | Sink step on its own branch (project) | 8.415 to 11.385 mA | 8.78 to 11.04 mA | met |
| `selftest_sink_rise`, `_fall` | 10 to 90% edges (project) | 80 to 130 ns | 98.5 to 113.3 ns | met |
| `load_hi_threshold` | load_hi threshold (project) | 0.3 to 4 mA | 0.40 to 1.04 mA | met |
| `bias_spread` | ib_ea (project) | 7 to 13 uA | 8.39 to 11.56 uA | met |
| `dropout` (core alone) | 10 mA, gate at 0.30 V, ss -40 and 85 C | at most 162.5 mV | 104.4 mV | met |
| `model_undershoot` | Model against transistors | at most 15% | model not built | unmet |
| `sequencer_*` | Sequencer bench, reset, setup, hold, route | 0 failures, slack 0 or more | bench and flow not built | unmet |

The drawn core passes DRC and LVS in `signoff run signoff/ldo_core.toml`,
and the four planted faults (start-up device on the wrong node, weak Cf,
Rf ten times low, a missing via in the core) are caught.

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
| `make seeded` | Runs ten mismatch samples of the whole circuit at ss -40 C (outside CI) |
| `make plots` | Redraws the datasheet plots from the last sign-off run (needs matplotlib, for example `make plots PYTHON=build/venv/bin/python` after `.ci/run`) |

Any single bench, the block benches included, runs at one corner with
`signoff sim signoff/ldo.toml BENCH --corner CORNER`, for example
`signoff sim signoff/ldo.toml sink_block --corner ss_1v70_85`.

## Documents

- `doc/datasheet.rst`: the datasheet.
- `doc/design_review.rst`: the review findings and what covers each.
- `doc/design_notes.rst`: design failures met, with cause and fix.
