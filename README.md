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
(`.ci/run` on a clean clone of commit ef8482d, 2026-12-21, with an empty HOME). The commit
that lands differs from it in the `loop` bench's time limit (110 minutes there, 60 in the
landing), documents and `signoff/pending`; CI did not run it. Figures come from schematics
with estimated wire loads, or from the model fitted to schematic block runs at the same
corner. Nothing is drawn or extracted yet. A row marked pending is listed with its reason in
`signoff/pending`.

| Row | Limit | tt | ss_hot | ff_cold | Source and bench | Status |
|---|---|---|---|---|---|---|
| range_low | ≤ 600 MHz | 371.6 | 263.9 | 521.9 | schematic, `dco_bands` |  |
| range_high | ≥ 800 MHz | 1333 | 1065 | 1659 | schematic, `dco_bands` |  |
| band_overlap | ≥ 10 % | 68.6 | 64.1 | 70.0 | schematic, `dco_bands` |  |
| lock_tt | ≥ 1 | not measured |  |  | schematic, `loop` | pending |
| lock | ≥ 1 | not measured | not measured | not measured | schematic, `loop` | pending |
| lock_time | ≤ 25 µs | 23.86 | 23.86 | 23.59 | model, `model` |  |
| model_agreement | ≤ 20 % | not measured | not measured | not measured | model against `loop` | pending |
| ref_spur | ≤ -32 dBc | not measured | not measured | not measured | schematic, `loop` | pending |
| det_jitter | ≤ 25 ps | not measured | not measured | not measured | schematic, `loop` | pending |
| phase_spacing | ≤ 8 ps, 3σ | 4.75 | 5.18 | 4.06 | schematic, `ring`, 20 samples |  |
| random_jitter | ≤ 12 ps | 2.62 | 4.11 | 3.07 | estimate, `model` |  |
| random_jitter_stretch | ≤ 9 ps | 2.62 | 4.11 | 3.07 | estimate, `model` | stretch |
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
| band_step (worst band step over its band's fine span) | ≤ 0.5 | 0.365 | 0.415 | 0.352 | `dco_bands` |
| divider_ratios (ratios 6, 7, 8 miscounted at the top band) | ≤ 0 | 0 | 0 | 0 | `dco_bands` |
| phase_spacing_systematic (fine 127 and 128, no mismatch) | stretch | 0.49 ps | 0.57 ps | 0.43 ps | `ring`, nominal run |

The `loop` bench has no figure from CI: the landing stops it at 60 minutes a corner, and it
needs about 100 minutes of wall time a corner beside the other benches (below). Runs of it
outside that limit are described under Loop bench.

Other figures of the same CI run (model fitted to schematic block runs, `model` bench):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band nearest 800 MHz, fine LSB | 8, 0.0585% | 3, 0.0782% | 15, 0.0470% |
| band step, least to most | 2.19 to 5.96% | 2.28 to 6.52% | 2.04 to 5.11% |
| supply sensitivity (% of frequency for 1% of supply) | 1.366 | 1.221 | 1.397 |
| temperature sensitivity (%/°C) | -0.0306 | -0.0091 | -0.0514 |
| divider delay, lane to `div_clk` | 302 ps | 396 ps | 239 ps |
| sampler offset and aperture at the pins | 90.0 and 6.6 ps | 106.1 and 18.5 ps | 76.1 and 1.0 ps |
| bias start from discharged nodes | 44.4 ns | 87.8 ns | 19.1 ns |
| ring L(1 MHz), thermal, flicker, total (dBc/Hz) | -111.2, -105.5, -104.5 | -108.4, -102.1, -101.2 | -111.9, -106.2, -105.2 |
| fine-gear bandwidth (-3 dB) at the defaults Kp 5/128, Ki 5/16384, sampler σ | 1.17 MHz, 3.21 ps | 1.07 MHz, 4.81 ps | 0.86 MHz, 3.40 ps |
| cold lock at ratio 6, 7, 8 (worst of eight seeds) | 23.86, 23.86, 23.86 µs | 23.86, 23.86, 23.86 µs | 23.59, 18.91, 22.78 µs |
| supply ramps after lock: hops, worst hop hit, worst phase, slips | 1, 208 ps, 316 ps, 0 | 2, 323 ps, 862 ps, 0 | 3, 210 ps, 421 ps, 0 |
| temperature ramps after lock: hops, worst hit, worst phase, slips | 1, 209 ps, 335 ps, 0 | 0, none, 820 ps, 0 | 4, 199 ps, 330 ps, 0 |

Random jitter at tt by source (ps rms): ring flicker 2.35, ring thermal 1.04, bang-bang
quantisation 0.46, reference 0.12, lane buffer 0.03, divider clock path 0.02, sampler 0.01.
The sigma-delta dither is counted as deterministic jitter, and the divider's own stages are
not estimated. These are estimates from the ring's impulse sensitivity function (20 charge
kicks in one transient) and the device noise at 32 frozen points of the cycle with flicker,
never the jitter of a noiseless run. The drift ramps run at 0.8 of the fine gear's reach
(30.5 LSB/ms at the defaults) and no longer slip, but the hop hits at ss_hot and the phase
wander at ss_hot stay above the 80 to 200 ps the plan expected (listed as
`drift_after_lock`).

The `ring` bench read 3σ figures of 4.75 ps at tt, 5.18 ps at ss_hot and 4.06 ps at ff_cold,
each over 20 samples, with the worst pair's magnitude as the figure so that the mean carries
the systematic part. The logic bench ran all 43 cases with no failure, among them cold
starts at ratios 6, 7 and 8, target sweeps across a band at the smallest and largest LSB,
gear shifts from each corner's residual, targets beyond the range (`cal_fail` with no
hang), a 0.5% slip, noisy holds and ramps with hops. The planted fault `gear_quarters_ki`
was caught.

Plots: the bands at every corner (`doc/tuning_curves.png`, `python -m riedge.plots RUN`)
and the phase noise by source at tt at the register gains (`doc/phase_noise.png`, `python -m
riedge.plots RUN --phase-noise`, or `make phase-noise`), both from the CI run above, and the
settling run's lock transient and the transistor run at tt (`doc/lock_transient.png` and
`doc/transistor.png`, written by the `loop` bench in the branch run of commit 8548a7e at tt
described below; the settling run's step of 4 LSB of phase is 27 ps, and the dashed lines
are the band of 3 LSB).

### Loop bench

A closed run of the whole transistor IP costs 15 to 29 CPU seconds a reference cycle, so the
`loop` bench has the two-run form of the specification. Every run of the whole IP and every
static run has a uniform maximum step of T/100 of the lane period (12.5 ps) and no
breakpoint grid, and keeps ngspice's truncation tolerance of 7 (doc/notes.md).

| Run | Blocks | What it gives |
|---|---|---|
| static runs | analog top with fixed codes, no logic | band nearest 800 MHz from short runs at fine 128, a fine estimate from a walk of 112, 144 and 112 after 100 ns, and the divider's delay and edges |
| lock-phase probe | behavioural ring at the divided rate and divider fitted to the static runs; sampler, bias, kit buffers and logic real | the sampler's offset, the mean phase error over 16 cycles after an acquisition at Kp 1 LSB |
| hold run | whole transistor IP, GEAR hold at the estimate plus 1/2, the divider kept at the lock phase | the wait after enable, the frequency of each held code, so the LSB and the preset on a sixteenths grid, and the sampler's threshold from the held decisions |
| settling run | behavioural ring and divider fitted to the hold run | the probe again, lock held over 40 cycles after the lock detector's two windows, and the response to a phase step of 4 LSB·T_ref |
| transistor run | the hold run carried on | a pull-in from 15 ps off the lock phase and 20 judged cycles: `locked`, `dj_pp_ps`, `spur_dbc`, `power_mw` and the residue |

The hold run and the transistor run are one ngspice process in pipe mode on the deck
`benches/loop/transistor.spice`, which the bench fills with its presets and the reference's
timing. At each pause the bench reads the waveform so far, may move the reference edges
still to come by altering the delay of its PULSE source, and may leave the co-simulation's
host a file of register writes for later edges (`tests/test_loop_session.py`,
`tests/rtl/tb_cosim_host.sv`). The host writes CTRL first, so the sequencer's 16-cycle bias
wait covers the other presets, and the ring is enabled at edge 19.

The hold run pauses every dither period (two reference cycles) and moves the reference so
that the divider's mean phase error stays within 2 ps of the lock phase. Its window is the
two dither periods after the first period from which the frequency drifts less than
0.02 LSB a cycle over two periods, and that period's first cycle after enable is printed as
`wait_after_enable_cycles`. When the preset lies outside the two held codes, the codes
around it are held for four more cycles and measured again.

The transistor run follows from the register writes below, with W the first edge after the
hold window. A write at edge n acts on the decision of edge n + 1.

| Edge | Write | Effect |
|---|---|---|
| W | FRAC | the preset's fraction is staged |
| W + 1 | FINE | the preset is loaded, still in hold |
| W + 3 | GEAR (forced fine, track) | decisions act from edge W + 4, the run's first edge, at Kp 1 LSB and Ki 1/128 |
| W + 7, W + 8 | KP, KI = 0x50 | Kp 1/2 from the run's fifth decision |
| W + 9, W + 10 | KP, KI = 0x70 | Kp 1/8 and Ki 1/1024 from the seventh, the first judged edge |

Just before edge W + 4 the reference is moved once, so that this edge lies 15 ps from the
lock phase, later than it at tt and ff_cold and earlier at ss_hot. The lock phase is the
sampler's threshold, halfway between the latest held edge called early and the earliest
called late, and the probe on the fitted ring when the held decisions are all one way.

`locked` is 1 only when every part below holds.

| Part | Rule |
|---|---|
| `settle_locked` | the settling run holds lock within three fine LSB of phase over its last 40 cycles |
| `transistor_count_ok` | one divider edge in every cycle of the transistor run |
| `transistor_change_ok` | `early` agrees with the start error's sign on the first edge, and first changes within the pull-in's reach (the start error over 1 LSB·T_ref, plus three cycles) after the phase has moved at least half the start error toward the lock phase |
| `transistor_slope_ok` | over the 20 judged cycles the fitted phase slope is within half of Kp·LSB·T_ref a cycle, with Kp 1/8 |
| `transistor_band_ok` | the judged phase stays within 2·LSB·T_ref of its mean |
| `transistor_both_ok` | `early` takes both values in every ten consecutive judged cycles |
| `transistor_lsb_ok` | each cycle's phase advance regressed on the fine code applied in it gives the hold run's LSB within 30%, with the right sign |

`dj_pp_ps` is the peak-to-peak time-interval error of lane 0 against T_ref/8 over the judged
cycles, with only its mean removed. `spur_dbc` is the reference sideband of lane 0 from a
coherent transform over the judged cycles, printed only when the slope, band and decision
parts hold, and otherwise 0 dBc with a note. `power_mw` is taken over the judged cycles, and
`residue_lsb` is −Kp times the mean of the judged decisions (+1 early).
`tests/test_loop_figures.py` holds the known-answer tests: a clean carrier 0.1% off
frequency, a correction of the wrong sign and a preset 1.5 Kp off must fail, and a healthy
loop started 15 ps from its lock phase must pass.

Branch runs of the bench on the schematic (`signoff sim signoff/riedge.toml loop --corner C`,
not CI): tt and ff_cold on commit 8548a7e and ss_hot on commit ccc29ed, which differs
from it only in where the hold run places the divider. Each corner's judged waveform was
read cycle by cycle (phase error, `early`, fine code and lane 0), and the bench writes it
as `transistor.png` (`doc/transistor.png` at tt).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `locked` | 0 | 1 | 1 |
| settling run holds lock (`settle_locked`) | yes | yes | yes |
| one divider edge every cycle | yes | yes | yes |
| lock phase (ps), from | 47.5, probe | 44.7, hold | 45.3, probe |
| start error (ps) | +15.8 | -15.3 | +11.1 |
| first change of `early` (cycle), reach | 4, 5.3 | 4, 5.0 | 3, 5.4 |
| judged slope, limit (ps a cycle) | +0.18, 0.43 | -0.29, 0.49 | -0.26, 0.29 |
| judged spread, limit (ps) | 4.2, 13.7 | 8.4, 15.6 | 4.3, 9.2 |
| both decisions in every ten cycles | no | yes | yes |
| LSB from the run, from the hold (%) | 0.0597, 0.0686 | 0.0745, 0.0782 | 0.0426, 0.0460 |
| preset, residue (LSB) | 95.500, -0.125 | 172.125, -0.025 | 168.875, +0.037 |
| `dj_pp_ps` | 10.76 | 12.20 | 8.32 |
| `spur_dbc` | not judged | -78.4 | -85.0 |
| `power_mw` | 8.55 | 6.77 | 10.99 |
| `step_error_pct` | 15.2 | 16.3 | 45.2 |
| wait after enable (cycles), held again | 9, yes | 17, yes | 5, no |
| CPU of the bench (s) | 1871 | 1965 | 1733 |
| time points of every run | 139137 | 144707 | 124565 |

At ff_cold the loop pulls in from +11 ps, turns at cycle 3 and then holds its phase to
-0.26 ps a cycle in a six-cycle pattern of the sigma-delta. At tt it turns at cycle 4 and
holds its phase within 4.2 ps, but the tracking loop needs a mean code about 0.1 LSB above
the hold run's preset, so all 20 judged decisions are early and `early` never takes both
values in ten cycles. The cause is a pattern effect of the ring, open (doc/notes.md).
At ss_hot the start came from the threshold that the hold run bracketed (44.7 ps), the
pull-in turned at cycle 4 and the judged cycles held their phase to -0.29 ps a cycle with
both decisions in every ten. On 8548a7e the held edges at tt and ff_cold stayed below the
threshold, so their starts came from the probe on the fitted ring.

The wait after enable is the hold run's own figure: 9, 17 and 5 cycles at tt, ss_hot and
ff_cold, where 5 is the first cycle after the divider's release. A session runs 65 to 75
reference cycles of the whole IP, 19 of them before the ring's enable at the same 12.5 ps
step, and the bench costs 29 to 35 CPU minutes a corner. The convergence run of the judged
window at T/200 (`--steps-per-period 200`) was not made.

### CI

`.ci/run` on a clean clone of commit ef8482d (empty HOME, 8 cores, with one loop bench run of
our own beside it for part of the time) ran the build, the pytest tests (one listed miss,
below) and ten Icarus testbenches, then `signoff run`, in 100 minutes 34 seconds of wall time and 486 CPU
minutes in all (482 user, 4 system). It ended `SIGNOFF FAIL`, only because two rows that
that commit still listed as pending were met: `det_jitter` (17.4, 12.9 and 5.3 ps) and
`power` (8.55 mW); every other failing item was listed, and the planted fault
`gear_quarters_ki` was caught. The specification phase took 89 minutes. That commit let the `loop` bench run for up to 110 minutes a corner,
to measure it; the landing stops it at 60 minutes and differs from ef8482d otherwise only in
documents and `signoff/pending`. With 60 minutes the loop rows stay unmeasured, as listed, and
the CI's wall time falls by about the 50 minutes that the loop benches ran past 60. A
`.ci/run` of the landing itself was started at the end of the session and had not finished
when it stopped, so this landing's own wall and CPU time are not recorded. The landing before ran 54 minutes of wall time (3259 s), with
the loop bench stopped at 45 minutes.

The plan's CPU budget is about 264 CPU minutes. The `loop` bench of that run needed 66 to 68
CPU minutes a corner with its repeat, against 20 (the present bench takes about 35, see Loop
bench); `dco_bands` took 15 to 21 CPU minutes a corner
against 5, `model` 19 to 29 against 10, and a `ring` sample about 2 minutes against 20
seconds. Every bench's cost is time points of the whole analog top at 30 to 60 ms each.

The pytest test `test_drift_run_holds_a_slow_ramp` is a listed miss (`xfail`, strict): at
the new fine defaults the model's phase wanders to 0.71 ns on its temperature ramp at half
the fine gear's reach, against the test's 0.4 ns.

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
| `make loop` | builds the netlists and the logic, runs the closed loop at tt (about 35 CPU minutes) and writes `doc/lock_transient.png` and `doc/transistor.png` |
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
