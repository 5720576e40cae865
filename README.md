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

The table below gives the worst figure over the five corners of one
`signoff run signoff/ldo.toml` (tt 1.80 V 27 C, ss 1.70 V -40 and 85 C, ff
1.95 V -40 and 85 C), on the schematic: every block is simulated from its
hand-written SPICE netlist with estimated wire loads, and nothing is drawn or
extracted yet. Rows marked unmet are listed in `signoff/pending`.

| Row | Quantity | Limit | Figure (schematic) | Status |
|---|---|---|---|---|
| `function_typical` | Whole circuit starts and passes the self-test, tt | pass = 1 | 1 at tt | met |
| `function` | Same, every corner | pass = 1 | 0 at ss 1.70 V 85 C and ff 1.95 V 85 C | unmet |
| `regulation` | Output, 0.1 to 10 mA, 1.70 to 1.95 V | 1.4625 to 1.5375 V | 1.4971 to 1.5310 V | met |
| `undershoot` | Undershoot, 0.1 to 10 mA in 100 ns | at most 60 mV | 211.3 mV at ss 85 C (138.9 at best) | unmet |
| `settling` | Settling to 15 mV after the step | at most 1.5 us | 0.223 us at ss 85 C | met |
| `pm_outer` | Phase margin, outer break, 0.1 and 10 mA | at least 45 deg | 27.9 deg at ff -40 C, 0.1 mA | unmet |
| `pm_cf` | Phase margin, Cf break, 0.1 and 10 mA | at least 45 deg | 9.4 deg at ff -40 C, 10 mA | unmet |
| `mismatch` | Output sigma from mismatch, ss -40 C, 1.70 V | at most 8.33 mV | 11.29 mV (30 samples) | unmet |
| `psrr_1k` | PSRR at 1 kHz, 10 mA | at least 40 dB | 35.0 dB at ss 85 C | unmet |
| `psrr_100k` | PSRR at 100 kHz, 10 mA | at least 20 dB | 29.8 dB at ss 85 C | met |
| `quiescent` | Quiescent current, tt, test mode off | at most 200 uA | 152.6 uA | met |
| `noise_100k` | Output noise at 100 kHz, 10 mA, tt (stretch) | at most 300 nV/rtHz | 265.2 nV/rtHz | met |
| `startup` | Output after 1 us and 1 ms ramps from 0 V | 1.4625 to 1.5375 V | 1.4999 to 1.5310 V | met |
| `pm_outer_mid` | Phase margin, outer break, 0.3, 1, 3 mA (project) | at least 45 deg | 45.5 deg at ff -40 C, 0.3 mA | met |
| `pm_cf_mid` | Phase margin, Cf break, 0.3, 1, 3 mA (project) | at least 45 deg | 48.4 deg at ss -40 C, 3 mA | met |
| `selftest_sink` | Self-test sink step (project) | 8.415 to 11.385 mA | 8.38 to 12.14 mA | unmet |
| `selftest_sink_rise` | Sink current rise, 10 to 90% (project) | 70 to 130 ns | 78.8 to 118.9 ns | met |
| `selftest_sink_fall` | Sink current fall, 90 to 10% (project) | 70 to 130 ns | 89.0 to 121.4 ns | met |
| `output_capacitance` | Capacitance on vout, tt (project) | 95 to 115 pF | 101.5 pF | met |
| `model_undershoot` | Model against transistors, undershoot | at most 15% | model not built | unmet |
| `sequencer_*` | Sequencer bench, reset, setup, hold, route | 0 failures, slack 0 or more | bench and flow not built | unmet |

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

The whole of `.ci/run` took 1 min 51 s on 8 cores (clean clone, empty
HOME), of which `signoff run` with its two planted faults took about 1.5 min.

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
