# riedge

riedge is the clock source of a DDR PHY read path on SKY130. It is a bang-bang digital PLL
with gear shifting that locks a four-stage pseudo-differential ring oscillator to a 100 MHz
reference and hands eight phases at 600, 700 or 800 MHz to every byte lane. It runs from
1.8 V ±5% between −40 and 125 °C.

```
            +---------+  early   +------------------------------+  band[4:0]   +------------------+
 REF_IN --->| sampler |--------->|  riedge_ctrl (SystemVerilog) |------------->| dco              |
 100 MHz    | buffer, |  refclk  |  sequencer, PI filter with   |  ft[14:0]    | 4-stage ring,    |
            | Strong- |--------->|  sigma-delta dither, gears,  |  fb[3:0]     | band bank, fine  |
            | ARM,    |          |  lock detect, registers      |------------->| trim             |
            | retime  |<--+      +--------------^---------------+  dco_en      +--------+---------+
            +----+----+   |                     | div_clk                               | n0..n7
                 ^ vbn    |  div   +------------+-----+                                 v
            +----+----+   +--------|  divider         |<-- aux0 --+------------------------------+
            |  bias   |            |  TSPC, /6 /7 /8  |           |  phase_buffer x8             |--> P0..P7
            | (beta   |            +------------------+           |  lane output and aux output  |    50 fF
            |  mult.) |                                           +------------------------------+
            +---------+
```

The sampler's StrongARM latch decides on the rising reference edge whether the divided
clock came early, an SR latch holds the decision and a flip-flop on the falling edge retimes
it for the logic. The logic's proportional-integral filter updates the oscillator's fine code
once a reference cycle. Its fractional bits dither the fine trim's LSB through a first-order
sigma-delta accumulator, so the fine gear's proportional step of 1/8 LSB is far below one
capacitor. Every thermometer unit of the fine trim is split into eight pieces, one on each
ring node, so that the eight phases stay evenly loaded at every code.

## Results

The table gives every row of the specification with the figures of the last CI run
(`.ci/run` on a clean clone of commit 46c46b8, 2026-12-21, with an empty HOME). The commit
that lands differs from it only in the time limits of three benches (below), the band-bit
fault (its patch remade and its entry left out of CI), the pending list, the documents, one
comment block in `rtl/riedge_ctrl.sv` and the plot script. Figures
come from schematics with estimated wire loads, or from the model fitted to schematic block
runs at the same corner. Nothing is drawn or extracted yet. A row marked pending is listed
with its reason in `signoff/pending`.

| Row | Limit | tt | ss_hot | ff_cold | Source and bench | Status |
|---|---|---|---|---|---|---|
| range_low | ≤ 600 MHz | 371.6 | 263.9 | 555.1 (band 28, see below) | schematic, `dco_bands` |  |
| range_high | ≥ 800 MHz | 1332 | 1064 | 1658 | schematic, `dco_bands` |  |
| band_overlap | ≥ 10 % | 69.5 | 65.3 | 65.6 (bands 0 to 28) | schematic, `dco_bands` |  |
| lock_tt | ≥ 1 | not measured |  |  | schematic, `loop` | pending |
| lock | ≥ 1 | not measured | not measured | not measured | schematic, `loop` | pending |
| lock_time | ≤ 25 µs | 20.34 | 20.34 | 20.07 | model, `model` |  |
| model_agreement | ≤ 20 % | not measured | not measured | not measured | model against `loop` | pending |
| ref_spur | ≤ -32 dBc | not measured | not measured | not measured | schematic, `loop` | pending |
| det_jitter | ≤ 25 ps | not measured | not measured | not measured | schematic, `loop` | pending |
| phase_spacing | ≤ 8 ps, 3σ | 4.82 | 5.23 | 3.88 | schematic, `ring`, 20 samples |  |
| random_jitter | ≤ 12 ps | 1.26 | 1.77 | 1.12 | estimate, `model` |  |
| random_jitter_stretch | ≤ 9 ps | 1.26 | 1.77 | 1.12 | estimate, `model` | stretch |
| power | ≤ 14 mW | not measured |  |  | schematic, `loop` | pending |
| dcm_offset | ±1.5 %, 3σ |  |  |  | schematic, `monitor` | pending (not built) |
| dcm_signs | ≤ 0 |  |  |  | schematic, `monitor` | pending (not built) |
| logic_failures | ≤ 0 | 0 |  |  | RTL around the model, `logic` |  |
| logic_cases | ≥ 8 | 43 |  |  | RTL around the model, `logic` |  |
| logic_reset | ≤ 0 | 0 |  |  | RTL, `reset` |  |
| flow_* (six rows) | | | | | routed logic, `flow` | pending (not built) |

Rows of our own configuration, in the same run:

| Row | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| band_step (worst band step over its band's fine span) | ≤ 0.5 | 0.354 | 0.402 | 0.344 (bands 0 to 28) | `dco_bands` |
| divider_ratios (ratios 6, 7, 8 miscounted at the top band) | ≤ 0 | 0 | 0 | see below | `dco_bands` |
| phase_spacing_systematic (fine 127 and 128, no mismatch) | stretch | 0.51 ps | 0.57 ps | stops on its settling check, listed | `ring`, nominal run |

At ff_cold `dco_bands` ran past its 60-minute limit in that run after band 28, so the
ff_cold figures above are computed from the bands it finished, and the limit is now 90
minutes. The oscillator's own runs at ff_cold on the schematic (branch runs that repaired
the ring) gave 521.9 MHz at band 31, a worst step/span of 0.344 and the divider exact at 6,
7 and 8.

The `loop` bench needs over 90 minutes a corner on the repaired ring: its static runs took
about 15 minutes and its dither run 15 to 25 minutes, so in the CI run above it had reached
only its settling run after 60 minutes. CI cannot hold three such corners beside the other
benches within its two hours, so the bench now stops at 30 minutes and its rows stay pending
with no figure. On the first ring the revised bench read `locked` = 0 at tt and ss_hot (the
transistor run's phase slid 2.5 ps a cycle, far beyond Kp's 0.7 ps), `dj_pp_ps` 42.5 and
69.6 ps and `power_mw` 4.93 at tt (branch runs, schematic). `lock_tt` was met in the first
loop's CI run by a bench that could not fail, and is pending now.

Other figures of the same CI run (model fitted to schematic block runs, `model` bench):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band nearest 800 MHz, fine LSB | 8, 0.0584% | 3, 0.0782% | 15, 0.0470% |
| band step, least to most | 2.24 to 5.89% | 2.35 to 6.48% | 2.11 to 5.09% |
| supply sensitivity (% of frequency for 1% of supply) | 1.364 | 1.221 | 1.397 |
| temperature sensitivity (%/°C) | -0.0304 | -0.0091 | -0.0514 |
| divider delay, lane to `div_clk` | 301 ps | 396 ps | 240 ps |
| sampler offset and aperture at the pins | 90.0 and 6.6 ps | 106.1 and 18.5 ps | 76.1 and 1.0 ps |
| bias start from discharged nodes | 44.4 ns | 87.8 ns | 19.1 ns |
| ring L(1 MHz), thermal, flicker, total (dBc/Hz) | -111.3, -105.5, -104.5 | -108.4, -102.1, -101.2 | -112.0, -106.2, -105.2 |
| fine-gear bandwidth (-3 dB) at Kp 1/8, sampler σ | 7.9 MHz, 2.35 ps | 7.9 MHz, 3.22 ps | 7.1 MHz, 1.91 ps |
| cold lock at ratio 6, 7, 8 (worst of eight seeds) | 15.93, 20.34, 20.34 µs | 18.87, 20.34, 20.34 µs | 20.07, 19.80, 19.26 µs |
| supply ramps after lock: hops, worst hop hit, slips | 3, 3756 ps, 0 | 2, 2789 ps, 0 | 3, 5022 ps, 1 |
| temperature ramps after lock: hops, worst hit, slips | 1, 1623 ps, 0 | 0, 78 ps, 0 | 4, 5059 ps, 2 |

Random jitter at tt by source (ps rms): ring thermal 0.57, ring flicker 0.76, bang-bang
quantisation 0.80, reference 0.24, divider clock path 0.03, lane buffer 0.03, sampler 0.01.
The sigma-delta dither is counted as deterministic jitter, and the divider's own stages are
not estimated. These are estimates from the ring's impulse sensitivity function (20 charge
kicks in one transient) and the device noise at 32 frozen points of the cycle with flicker,
never the jitter of a noiseless run. At ff_cold the drift ramps slip one and two divider
cycles, because the first band hop takes the design step of 102 LSB where the lock band's
step is 72 to 75 LSB, and the hop hits of 1.6 to 5.1 ns are far above the 80 to 200 ps the
plan expected (listed as `drift_after_lock`).

The `ring` bench read 3σ figures of 4.82 ps at tt (mean 2.36, σ 0.82, worst sample 3.70 ps),
5.23 ps at ss_hot (mean 2.63, σ 0.87, worst 4.13 ps) and 3.88 ps at ff_cold (mean 2.01, σ
0.62, worst 3.15 ps), each over 20 samples, with the worst pair's magnitude as the figure so
that the mean carries the systematic part. The logic bench ran all 43 cases
with no failure, among them cold starts at ratios 6, 7 and 8, target sweeps across a band
at the smallest and largest LSB, gear shifts from each corner's residual, targets beyond
the range (`cal_fail` with no hang), a 0.5% slip, noisy holds and ramps with hops.

Plots from the same run: the bands at tt and ss_hot (`doc/tuning_curves.png`, `python -m
riedge.plots RUN --corners tt,ss_hot`, because the ff_cold sweep stopped at band 28), the
phase noise by source at tt at the register gains (`doc/phase_noise.png`, `python -m
riedge.plots RUN --phase-noise`, or `make phase-noise`) and the settling run's lock transient at tt from the first loop
(`doc/lock_transient.png`, `make loop`; not renewed, since the revised bench has not
reached its settling run in CI).

### Loop bench

A closed run of the whole transistor IP costs about 20 CPU seconds a reference cycle, so the
`loop` bench has the two-run form of the specification:

| Run | Blocks | What it gives |
|---|---|---|
| static runs | analog top with fixed codes, no logic | band nearest 800 MHz from short runs at fine 128, then a fine estimate from a run that walks 112, 144 and 112 after 100 ns of settling |
| dither run | whole transistor IP, GEAR hold at the estimate plus 1/2, windows 30 reference cycles after enable | the frequency of each of the two codes as the dither runs them, so the LSB and the preset on a sixteenths grid, and the phase error up to the end of the run |
| settling run | behavioural ring at the divided rate and divider fitted to the dither run; sampler, bias, kit buffers and logic real | lock held over 40 cycles after the lock detector's two windows, and the response to a phase step of 4 LSB·T_ref |
| transistor run | the dither run's deck to its end, then three register writes load the preset and drop the hold; 20 reference cycles from 1 ps past the corner's measured offset | the divider count, the sign change and phase slope, `dj_pp_ps`, `spur_dbc` and `power_mw` |

After enable the ring's off band plates and mid-rail recover with a time constant near 45 ns,
and the frequency creeps by about 3% over the first 150 ns, which the fine gear cannot
follow, so every window on the whole IP opens 30 reference cycles after enable. Up to the
load the transistor run is the same deck as the dither run, so the dither run's phase error
gives the reference shift that starts tracking at the wanted error, with no probe run. All
whole-IP runs share one 100 ps breakpoint grid, because the ring's frequency depends on the
time step. The bench writes KP and KI as 0x70, so its fine gear runs at Kp 1/8 and Ki
1/1024, 3.2 times the register defaults, where the dither's and the limit cycle's steps are
largest.

`locked` is 1 only when the settling run holds lock within three fine LSB of phase over its
last 40 cycles, the transistor run counts one divider edge a cycle, `early` changes sign
within ten cycles, the phase slope after that stays within half of Kp·LSB·T_ref a cycle,
and each cycle's phase advance regressed on its fine code gives the static LSB within 30%
with the right sign. `dj_pp_ps` is taken against T_ref/8 with only its mean removed, and
`spur_dbc` from a coherent transform over whole reference cycles, printed only when the
slope test passes. `tests/test_loop_figures.py` holds their known-answer tests, including a
clean carrier 0.1% off frequency, which fails every part.

### CI

`.ci/run` on a clean clone of commit 46c46b8 (empty HOME, 8 cores) ran the build and 308
pytest tests and nine Icarus testbenches in about 4 minutes, then `signoff run`, in 76
minutes 24 seconds of wall time and 523 CPU minutes in all. It ended `SIGNOFF FAIL`, for
three reasons that the landed commit mends: `dco_bands` ran past its 60-minute limit at
ff_cold (now 90), the `loop` benches were stopped by hand after about 62 minutes in their
dither and settling runs to free the cores (the bench now stops at 30 minutes, and its rows
are pending), and the band-bit fault's patch no longer applied to the repaired ring's
schematic (remade, and left out of CI, see `signoff/pending`). The landed commit was not
run through CI again here; from the times above we expect about 80 minutes of wall time.
The plan's CPU budget is about 264 CPU minutes, and this CI overruns it: `dco_bands` took 38
to 70 minutes a corner against 5, `model` 28 to 38 against 10, and `ring` about 2.3 minutes
a sample against 20 seconds (the whole analog top costs about 50 ms a time step). The loop
bench now stops at 30 minutes a corner. On a machine with 2 cores this CI would not finish
within two hours.

## Tools

The project needs these tools on the path: ngspice 45 with XSPICE and the Icarus
co-simulation library, xschem, Icarus Verilog, Yosys, GNU make, Python 3 with venv, and the
SKY130 kit under `$PDK_ROOT`. Python packages (numpy, matplotlib, pytest, cocotb) come from
PyPI into `build/venv`.

Sign-off uses `signoff`, the project's sign-off command, which judges every row of the
specification at the typical, slow and fast corners. Only a last line of `SIGNOFF PASS` is
signed off. Every row that is not met yet, and every row, cell and fault that is not built
yet, is listed with its reason in `signoff/pending`, which CI prints.

## Getting started

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | builds the netlists and the logic, runs the closed loop at tt and writes `doc/lock_transient.png`; it stops at the bench's 45-minute limit, before its transistor run, until the bench is made cheaper |
| `make check` | builds everything, runs the tests of the measurement code and the logic, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending` |

Single benches at tt: `make dco-bands` (the oscillator's band sweep), `make ring` (phase
spacing, three mismatch samples and the nominal run), `make logic` (the logic around the
model) and `make phase-noise` (the `model` bench, then `doc/phase_noise.png`). `make
synth-check` reads the logic into Yosys, and `make schematics` rewrites the schematics from
their generators in `xschem/generators/` (only needed after editing a generator).

`make check` is the test command that CI runs.

## Layout of the project

| Path | Contents |
|---|---|
| `xschem/` | leaf blocks (`dco`, `phase_buffer`, `divider`, `sampler`, `bias`) |
| `spice/riedge_analog.spice` | the analog top with its estimated wire loads (`cw_*`) |
| `rtl/` | the logic |
| `benches/` | ngspice decks, the behavioural blocks and the co-simulation wrapper |
| `riedge/` | measurement code, the edge model (`model.py`), the noise estimate (`noise.py`), the cocotb harness and the bench drivers |
| `tests/` | tests of the measurement and model code, the logic's Icarus testbenches (`tests/rtl`), test inputs (`tests/cases`) and the planted faults (`tests/faults`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, the review table and plots |
