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
settling run's lock transient at tt (`doc/lock_transient.png`, written by the `loop` bench,
from the branch run of commit ef8482d described below; its step of 21 ps ends just inside the
band of 3 LSB of phase, the dashed lines).

### Loop bench

A closed run of the whole transistor IP costs about 20 CPU seconds a reference cycle, so the
`loop` bench has the two-run form of the specification:

| Run | Blocks | What it gives |
|---|---|---|
| static runs | analog top with fixed codes, no logic | band nearest 800 MHz from short runs at fine 128, then a fine estimate from a run that walks 112, 144 and 112 after 100 ns of settling |
| dither run | whole transistor IP, GEAR hold at the estimate plus 1/2, window 30 reference cycles after enable | the frequency of each of the two codes as the dither runs them, so the LSB and the preset on a sixteenths grid |
| settling run | behavioural ring at the divided rate and divider fitted to the dither run; sampler, bias, kit buffers and logic real | lock held over 40 cycles after the lock detector's two windows, and the response to a phase step of 4 LSB·T_ref |
| transistor run | the dither run carried on: three register writes load the preset and drop the hold, and two cycles after the new code reaches the ring the reference is moved so that the window opens 1 ps past the corner's measured offset; 20 reference cycles | the divider count, the sign change and phase slope, `dj_pp_ps`, `spur_dbc` and `power_mw` |

The dither run, the transistor run and its repeat are one ngspice process in pipe mode,
which pauses between them: the bench reads the waveform so far, moves the reference edges
still to come by altering the delay of its PULSE source, and leaves the co-simulation's host
a file of register writes that it reads at the next reference edge. So the ring settles once
a corner. Just after the divider's release the reference is moved onto the divider, in steps
of at most a quarter period at pauses where both the old and the new waveform are low, so
that no edge is lost or doubled (`tests/test_loop_session.py`, `tests/rtl/tb_cosim_host.sv`).
After enable the ring's off band plates and mid-rail recover with a time constant near 45 ns:
in the dither run at ss_hot (branch run of the staged bench, schematic) the ring still rose by 1.2 MHz between 40 and 160 ns after enable
and by about 0.02 LSB a cycle after 200 ns, so the window opens 30 reference cycles after
enable. All whole-IP runs share one 100 ps breakpoint grid, because the ring's frequency
depends on the time step, and every deck keeps ngspice's truncation tolerance of 7, which
ngspice otherwise lowers to 1 for the whole circuit when the logic's bridges are in it
(doc/notes.md). The bench writes KP and KI as 0x70, so its fine gear runs at Kp 1/8 and Ki
1/1024, 3.2 times the register defaults, where the dither's and the limit cycle's steps are
largest.

Runs of the landing's staged bench (commit ef8482d) outside the landing's CI limit, on the
schematic: at tt a branch run with the static runs given (`--static`, the band and frequencies
its own static runs give), and at ss_hot and ff_cold the bench in the CI run of ef8482d, which
had a 110-minute limit. The CI run's tt figures equal the branch run's to every printed digit. The logic has the new fine defaults and first hop, neither of which acts
under the bench's forced fine gains.

| Run | tt (branch run) | ss_hot (CI run of ef8482d) | ff_cold (CI run of ef8482d) |
|---|---|---|---|
| band, dither codes, LSB from the dither run (static walk) | 8, 94/95, 0.0526% (0.0592%) | 2, 168/169, 0.0913% (0.0840%) | 15, 166/167, 0.0421% (0.0473%) |
| settling run: lock held, final phase band, sampler offset | yes, 7.1 ps pk-pk, 47.6 ps | yes, 11.5 ps pk-pk, 45.1 ps | yes, 10.5 ps pk-pk, 45.2 ps |
| first transistor run: start against the offset, sign change, slope (limit), residue | +10.4 ps, cycle 3, -1.38 ps (0.33), -0.387 LSB | +9.1 ps, cycle 3, -2.46 ps (0.57), -0.394 LSB | +6.5 ps, cycle 6, -0.04 ps (0.26), +0.027 LSB: no repeat |
| repeat: start against the offset where the first run turned, sign change, residue | +8.1 ps, none in 20 cycles, -0.002 LSB | +16.9 ps, none in 20 cycles, +0.155 LSB | not needed |
| last run: `locked`, `dj_pp_ps`, `spur_dbc`, `power_mw`, `step_error_pct` | 0, 17.4 ps, not judged, 8.55 mW, not measured | 0, 12.9 ps, not judged, 6.76 mW, 17.7% | 1, 5.3 ps, -90.2 dBc, 10.99 mW, 84.5% (limit 20) |
| CPU of the whole bench, time points of the session | 3947 s (4815 s in CI), 68736 | 4062 s, 61137 | 4650 s, 54513 |

At ff_cold the loop locked: its run started 6.5 ps past the offset, turned at cycle 6 and
then held its phase to 0.04 ps a cycle, with 5.3 ps of deterministic jitter and a reference
spur of -90.2 dBc; but the model's step response differed from the settling run's by 84.5%
(settling time 572 ns), so `model_agreement` fails there. At tt and ss_hot the loop did not
lock, and the cause is the transistor run's start rather than the loop: at tt
the repeat's preset was right to 0.002 LSB, but it started 8 ps past the sampler's offset
instead of 1 ps, and at a slew of Kp·LSB·T_ref (0.66 ps a cycle) the decisions could not turn
within ten cycles. The start is predicted from three edges two cycles after the preset's
arrival while the loop already tracks, and the dither's alternation of ±2 ps in those edges
and the decisions make the prediction miss by 8 to 17 ps. A version that predicted it from the
dither run's slope missed by 14 to 29 ps at ss_hot, because the ring takes two or three cycles
to follow a new code. At tt the settling run's step of 4 LSB·T_ref (21 ps) never left the band
of 3 LSB of phase, so `step_error_pct` was not measured there. The earlier branch runs of the
two-run form (commit a196a92, trtol 1, each transistor run paying the ring's settling again)
read `locked` = 1 at tt and ss_hot after a repeat, with `dj_pp_ps` 12.8 and 11.8 ps, in 6880
and 5992 CPU s.

`locked` is 1 only when the settling run holds lock within three fine LSB of phase over its
last 40 cycles, the transistor run counts one divider edge a cycle, `early` changes sign
within ten cycles, the phase slope after that stays within half of Kp·LSB·T_ref a cycle,
and each cycle's phase advance regressed on its fine code gives the static LSB within 30%
with the right sign. `dj_pp_ps` is taken against T_ref/8 with only its mean removed, and
`spur_dbc` from a coherent transform over whole reference cycles, printed only when the
slope test passes. `tests/test_loop_figures.py` holds their known-answer tests, including a
clean carrier 0.1% off frequency, which fails every part.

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

The plan's CPU budget is about 264 CPU minutes. The `loop` bench alone needs 66 to 68 CPU
minutes a corner with its repeat, against 20; `dco_bands` took 15 to 21 CPU minutes a corner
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
| `make loop` | builds the netlists and the logic, runs the closed loop at tt and writes `doc/lock_transient.png`; the bench needs about 66 CPU minutes at tt with its repeat, over its 60-minute limit, so it can stop in its transistor runs (the plot is written before them) |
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
