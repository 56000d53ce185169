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
ring node, so that the eight phases stay evenly loaded at every code. A band bit that is on
grounds the bottom plates of its MIM capacitors, and a bit that is off ties each plate to
its own ring node, so an off capacitor carries no charge and a released plate has nothing to
recover: the ring settles within two reference cycles of enable and of a band change.

## Results

The table gives every row of the specification with the figures of `.ci/run` on a clean clone
of commit 03fe22f with an empty HOME (2026-12-23). Every figure of this README and of the
datasheet comes from that run unless it names another run or the design notes, and the runs
of 89f9840 and fbba128 gave the same value in every row. Figures come from schematics with
estimated wire loads, or from the model fitted to schematic block runs at the same corner.
The oscillator is drawn, but its layout is judged only in its own configuration (below), and
the benches of this table still simulate its schematic. A row marked pending is listed with
its reason in `signoff/pending`.

| Row | Limit | tt | ss_hot | ff_cold | Source and bench | Status |
|---|---|---|---|---|---|---|
| range_low | ≤ 600 MHz | 367.4 | 260.7 | 517.0 | schematic, `dco_bands` |  |
| range_high | ≥ 800 MHz | 1263 | 1011 | 1567 | schematic, `dco_bands` | pending on the drawn ring (`drawn_range_high`) |
| band_overlap | ≥ 10 % | 66.2 | 64.5 | 67.2 | schematic, `dco_bands` |  |
| lock_tt | ≥ 1 | 1 |  |  | schematic, `loop` |  |
| lock | ≥ 1 | 1 | 1 | 1 | schematic, `loop` |  |
| lock_time | ≤ 25 µs | 20.02 | 20.02 | 20.02 | model, `model` |  |
| model_agreement | ≤ 20 % | 2.39 | 5.22 | 5.96 | model against `loop` |  |
| ref_spur | ≤ -32 dBc | -76.7 | -74.7 | -85.1 | schematic, `loop` |  |
| det_jitter | ≤ 25 ps | 10.5 | 11.2 | 5.0 | schematic, `loop` |  |
| phase_spacing | ≤ 8 ps, 3σ | 5.16 | 5.78 | 4.52 | schematic, `ring`, 20 samples |  |
| random_jitter | ≤ 12 ps | 2.04 | 2.68 | 1.80 | estimate, `model` |  |
| random_jitter_stretch | ≤ 9 ps | 2.04 | 2.68 | 1.80 | estimate, `model` | stretch |
| power | ≤ 14 mW | 8.22 |  |  | schematic, `loop` |  |
| dcm_offset | ±1.5 %, 3σ |  |  |  | schematic, `monitor` | pending (not built) |
| dcm_signs | ≤ 0 |  |  |  | schematic, `monitor` | pending (not built) |
| logic_failures | ≤ 0 | 0 |  |  | RTL around the model, `logic` |  |
| logic_cases | ≥ 8 | 54 |  |  | RTL around the model, `logic` |  |
| logic_reset | ≤ 0 | 0 |  |  | RTL, `reset` |  |
| flow_* (six rows) | | | | | routed logic, `flow` | pending (not built) |

Rows of our own configuration, in the same run:

| Row | Limit | tt | ss_hot | ff_cold | Bench | Status |
|---|---|---|---|---|---|---|
| band_step (worst band step over its band's fine span) | ≤ 0.5 | 0.377 | 0.394 | 0.374 | `dco_bands` |  |
| divider_ratios (ratios 6, 7, 8 miscounted at the top band) | ≤ 0 | 0 | 0 | 0 | `dco_bands` |  |
| plate_margin (worst band plate excursion beyond a rail) | ≤ 0.2 V | 0.394 | 0.383 | 0.415 | `dco_bands` | pending |
| band_settling (reference cycles to 0.02 LSB a cycle after enable and the carry into band bit 4) | ≤ 8 | 1 | 1 | 8 | `dco_bands` |  |
| phase_spacing_systematic (fine 127 and 128, no mismatch) | stretch | 0.57 ps | 0.68 ps | 0.43 ps | `ring`, nominal run |  |
| false_locks (cold starts whose first lock fell within 2000 cycles) | ≤ 0 | 0 | 0 | 0 | `model` |  |
| hop_deviation (lanes' deviation at a hop with a measured step) | ≤ 50 ps | 49.9 | 79.2 | 34.6 | `model` | pending |

The plates stay within 0.2 V of the rails in steady running at every band that `dco_bands`
records. The worst excursions come from the carry into band bit 4, where a plate dips about
0.4 V below ground for under a nanosecond while its switch and tie hand over. At ff_cold the
ring has settled within two cycles of the carry, and the settling count of 8 comes from the
estimator's own scatter of 0.02 to 0.04 LSB a cycle at that corner's small LSB, so it sits on
its limit by chance (doc/notes.md).

The crossings of process, supply, temperature and wiring run outside CI (`make crossings`,
doc/notes.md). `dco_bands` there met every range, divider and settling row, but `band_step`
read 0.513 at ss, 1.71 V and -40 °C and `plate_margin` 0.33 to 0.49 V (runs of 740226e). The
`model` bench of this landing met `lock_time` and `random_jitter` at the three crossings it
finished, but at ss, 1.71 V and -40 °C the ordinary band steps are near 104 LSB, far above
the first hop's design step of 72, and the supply ramps slip at first hops. Both stay listed
under `crossings` in `signoff/pending`.

Other figures of the same CI run (model fitted to schematic block runs, `model` bench):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band nearest 800 MHz, fine LSB | 7, 0.0588% | 2, 0.0789% | 15, 0.0456% |
| band step, least to most | 2.07 to 5.83% | 2.24 to 6.89% | 1.88 to 5.09% |
| walk back (x, y, x), worst drift | 0.0023 LSB a cycle | 0.0007 LSB a cycle | 0.0053 LSB a cycle |
| code lag after a fine step, carried by the model above 0.05 | 0.051 LSB cycles | 0.057 LSB cycles | 0.029 LSB cycles |
| ring's phase in the first cycle after 15 to 16, 16 to 15 | +36.5, -12.1 LSB cycles | +35.6, -15.1 | +35.9, -8.9 |
| supply sensitivity (% of frequency for 1% of supply) | 1.329 | 1.176 | 1.379 |
| temperature sensitivity (%/°C) | -0.0329 | -0.0193 | -0.0522 |
| divider delay, lane to `div_clk` | 300 ps | 395 ps | 241 ps |
| sampler offset and aperture at the pins (4 ps step) | 91.96 and 0.98 ps | 107.36 and 1.0 ps | 73.52 and 1.0 ps |
| bias start from discharged nodes | 44.4 ns | 87.8 ns | 19.1 ns |
| ring L(1 MHz), thermal, flicker, total (dBc/Hz) | -112.2, -106.4, -105.4 | -110.3, -105.1, -103.9 | -112.5, -106.4, -105.4 |
| random jitter, linear and time-domain (ps rms) | 1.19, 2.04 | 1.47, 2.68 | 1.10, 1.80 |
| the same with the ring's noise raised 3 dB | 1.51, 2.29 | 1.82, 2.96 | 1.49, 2.08 |
| linearised fine-gear bandwidth at Kp 1/8, sampler σ | 8.1 MHz, 2.32 ps | 8.6 MHz, 3.02 ps | 7.2 MHz, 1.90 ps |
| cold lock at ratio 6, 7, 8 (worst of eight seeds, held 2000 cycles) | 19.75, 19.75, 20.02 µs | 20.02, 19.48, 20.02 µs | 18.55, 19.48, 20.02 µs |
| false-lock case (ring 0.5% fast at first lock): first lock, held lock | 20.02, 40.97 µs | 20.02, 40.70 µs | 20.02, 36.54 µs |
| ramps after lock at ratios 6, 7, 8: worst phase, slips | 252.4 ps, 0 | 289.4 ps, 0 | 238.6 ps, 0 |
| worst first hop, worst hop at a measured step | 213.5, 49.9 ps | 295.6, 79.2 ps | 237.1, 34.6 ps |

Random jitter at tt by source in the linear estimate (ps rms): bang-bang quantisation 0.79,
ring flicker 0.68, ring thermal 0.51, reference 0.24, divider clock path 0.04, lane buffer
0.03, sampler 0.01. These are estimates from the ring's impulse sensitivity function (20
charge kicks in one transient) and the device noise at 32 frozen points of the cycle with
flicker, never the jitter of a noiseless run. The time-domain estimate runs the sign-driven
loop with the logic's filter bit for bit for 2^20 reference cycles, driven by the same noise
as seeded sequences, and carries the sigma-delta dither too, so it reads higher. The fine
gains Kp 1/8 and Ki 1/1024 give the least time-domain jitter with the ring's noise raised
3 dB at the worst corner (ss_hot, 2.96 ps). Their linearised bandwidth is 7 to 9 MHz, well
above the 1 MHz that the specification describes for the fine gear, because the sampler's
small timing scatter (2 to 3 ps) makes its linearised gain large, and every gain that keeps
the bandwidth within 2 MHz at all corners gives 12 ps or more at ff_cold at +3 dB (model,
doc/notes.md).

Band hops at a boundary with a measured step re-enter at Kp 2 LSB for 256 cycles, and first
hops take the coarse gear and are flagged in STATUS. The worst hops at a measured step cross
15|16, where the ring's own transient in the first reference cycle throws the lanes by up
to 210 ps before the loop can act, so `hop_deviation` is listed in `signoff/pending`. It
met its limit at tt in this run (49.9 ps) only by chance: a 5 ps sampler step gave 89.8 ps
there, for an offset 0.002 ps apart (doc/notes.md). With immediate band changes earlier
runs gave 46.5, 43.9 and 41.0 ps.

The `ring` bench read 3σ figures of 5.16 ps at tt, 5.78 ps at ss_hot and 4.52 ps at ff_cold,
each over 20 samples, with the worst pair's magnitude as the figure so that the mean carries
the systematic part. The logic bench ran all 54 cases with no failure, among them cold
starts at ratios 6, 7 and 8, target sweeps across a band at the smallest and largest LSB,
gear shifts from the search's largest residual at each corner, targets beyond the range
(`cal_fail` with no hang), a 0.5% slip, noisy holds, ramps with hops at ratios 6, 7 and 8,
hops at an ordinary boundary and at each carry, request, grant and deadline cases, and a
start with short waits written to WAIT. Its parameter sets in `tests/cases` are written by
`make logic-fits` from the `model` bench and carry the `dco` netlist's hash, which a test
checks. The planted faults `gear_quarters_ki` and `band_bits_swapped` were caught (CI,
below).

Plots: the bands at every corner (`doc/tuning_curves.png`, `python -m riedge.plots RUN`),
the phase noise by source at tt at the register gains with the time-domain lane spectrum
(`doc/phase_noise.png`, `python -m riedge.plots RUN --phase-noise`, or `make phase-noise`),
and the settling run's lock transient and the transistor run at tt (`doc/lock_transient.png`
and `doc/transistor.png`, written by the `loop` bench), all from CI runs of the schematic.
In the lock transient the dashed lines are the band of 3 LSB of phase.

### Drawn oscillator

The `dco` (ring, band bank with its ground switches, ties and gate drivers, and the fine
trim) is drawn in Magic by `layout/dco.py` from the kit's own devices, and signed off in its
own configuration, `signoff/riedge_dco.toml`, which CI runs beside `signoff/riedge.toml`.
Eight identical slices, one a ring node, sit in two rows around a shielded eight-track bus,
each lower slice turned by 180 degrees under its differential partner, so that every node
has the same route and the same neighbours. Each row of the band bank carries its
own ground switch fingers under its units, so that a plate's wiring grows with its units and
the band steps stay even. The layout has zero DRC errors in Magic's full rules and in the
kit's KLayout deck, matches its schematic in LVS, and is extracted for capacitance only. Its
area is 31,278 µm² (figure `dco.area_um2`); the plot is `doc/dco_layout.png` (`make
layout-plot`). The planted fault `band_unit_missing` (bit 1 of one node drawn with one MIM
unit of two) fails LVS.

| Row | Limit | tt | ss_hot | ff_cold | Source and bench | Status |
|---|---|---|---|---|---|---|
| drawn_range_high (band 0, fine 0, with its phase buffers) | ≥ 800 MHz | 661.4 | 523.3 | 832.4 | extracted layout, `dco_top` | pending |
| the same ring from its bare schematic (outside CI) | | 1431.5 | 1141.9 | 1780 | schematic, `signoff sim ... dco_top --schematic` | |

The drawn ring runs at about 0.46 of its bare schematic. Each node carries about 262 fF at
band 0, of which the ring core's own devices are 76 fF, the extracted wiring 137 fF and the
off band plates' wiring, which the ties hang on the node, 53 fF (doc/notes.md). The ring's
power grows with its core and not with its load, so a larger core alone reaches 800 MHz at
ss_hot only near the 14 mW of the power row. The layout key is therefore not yet in
`signoff/riedge.toml`, whose benches still simulate the schematic with the estimated wires in
`spice/riedge_analog.spice`, until the node's load falls and the core, bank and trim are
resized from the extracted gain. The band walk on the extracted ring (outside CI, notes)
gives even steps, 0.506 to 0.525 of the fine span against the 0.5 of `band_step`.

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
`tests/rtl/tb_cosim_host.sv`). The host writes WAIT first, with a bias wait of 10 cycles
(100 ns, over the bias's 87.8 ns start at ss_hot) and the default ring wait of 4, then CTRL,
so that the bias wait covers the other presets, and the ring is enabled about seven cycles
sooner than at the default waits.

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
| W + 11, W + 12 | KP, KI = 0x60 | Kp 1/4 from the ninth |
| W + 15, W + 16 | KP, KI = 0x70 | Kp 1/8 and Ki 1/1024 from the thirteenth, the first judged edge |

The pull-in halves Kp and Ki together every four decisions, as the logic's gear shift does
on a longer scale. The plan's four decisions at Kp 1 and two at 1/2 left the tt run of the
previous landing 7 to 12 ps below the lock phase at its first judged edge, from where Kp 1/8
needed most of the window to come back (doc/notes.md).

Just before edge W + 4 the reference is moved once, so that this edge lies 15 ps from the
lock phase, later than it at tt and ff_cold and earlier at ss_hot. The lock phase is the
sampler's threshold, halfway between the latest held edge called early and the earliest
called late, and the probe on the fitted ring when the held decisions are all one way.

`locked` is 1 only when every part below holds.

| Part | Rule |
|---|---|
| `settle_locked` | the settling run holds lock within three fine LSB of phase over its last 40 cycles, which open 204 cycles after the release, after three of the lock detector's windows |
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

The bench in the CI run above (schematic). The judged waveforms were read cycle by
cycle (phase error, `early`, fine code and lane 0 in `transistor.png`, `doc/transistor.png`
at tt), and the settling run's step response in `step_compare.txt` and
`doc/lock_transient.png`.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `locked` | 1 | 1 | 1 |
| settling run holds lock (`settle_locked`), final spread (ps) | yes, 11.4 | yes, 10.6 | yes, 5.3 |
| one divider edge every cycle | yes | yes | yes |
| lock phase (ps), from | 48.4, hold | 47.7, hold | 46.0, probe |
| start error (ps) | +14.2 | -15.3 | +11.0 |
| first change of `early` (cycle), reach | 4, 5.3 | 4, 5.0 | 3, 5.4 |
| judged slope, limit (ps a cycle) | -0.16, 0.38 | -0.26, 0.48 | -0.01, 0.28 |
| judged spread, limit (ps) | 6.1, 12.1 | 6.6, 15.3 | 2.8, 9.1 |
| judged decisions called early | 10 of 20 | 9 of 20 | 10 of 20 |
| LSB from the run, from the hold (%) | 0.0520, 0.0607 | 0.0740, 0.0766 | 0.0442, 0.0453 |
| preset, residue (LSB) | 113.062, 0 | 104.250, +0.013 | 122.812, 0 |
| `dj_pp_ps` | 10.45 | 11.18 | 4.96 |
| `spur_dbc` | -76.7 | -74.7 | -85.1 |
| `power_mw` | 8.22 | 6.53 | 10.63 |
| step (ps, 12 LSB) | 72.9 | 92.0 | 54.4 |
| cycles to 50% and 90% of the step, run against model (8-cycle centred means) | 51.1, 80.2 against 50.6, 78.3 | 54.7, 83.8 against 52.0, 82.0 | 47.9, 76.7 against 45.2, 73.0 |
| `step_error_pct` (larger difference in recovery rate) | 2.39 | 5.22 | 5.96 |
| `step_crossing_error_pct` (zero crossing and settling, as before) | 25.4 | 3.58 | 4.13 |
| `step_rms_fraction`, `transistor_model_rms_ps` | 0.103, 2.87 ps | 0.053, 3.41 ps | 0.043, 3.49 ps |
| wait after enable (cycles) | 5 | 7 | 5 |
| CPU of the bench (s) | 720 | 710 | 741 |

At every corner the loop turns within its reach, overshoots at Kp 1 by up to two steps,
comes back at Kp 1/2 and 1/4, and holds its judged phase with both decisions in every ten
cycles. The settling run's behavioural ring now draws its edges in 1 ps, because the
behavioural divider reads them through an `adc_bridge` that sees only the simulator's time
points, and its 60 ps ramp had moved single divider edges by up to 18 ps at ff_cold. The
model is compared with the settling run by its mean rate of recovery from a 12 LSB step in
forced fine gear, which single dither carries move by under 5 points. Over all 48 presets,
four models with Kp 30% high or low read 17.8 to 19.8%, under the 20% limit, because the step
lands at a random point of the fine gear's limit cycle; the notes list this weakness.

A session at tt runs 79 reference cycles of the whole IP (787 ns), 14 of them before the
ring's enable, against the plan's 45, but the bench costs 12 CPU minutes a corner against its
line of 30. A convergence run of the whole bench at tt at T/201, outside CI (a run at T/200
stopped on a time step too small), also locked, with `dj_pp_ps` 6.1 ps against 10.5 ps,
because the ring ran 0.045% faster and the dither ran another pattern (doc/notes.md).

### CI

`.ci/run` on a clean clone of commit 03fe22f (empty HOME, 8 cores, no other simulation of this
project running) ran the build with the layout, 702 pytest tests, eleven Icarus testbenches,
then `signoff run` on `signoff/riedge.toml` and on `signoff/riedge_dco.toml`, in 21 minutes
47 seconds of wall time and 124 CPU minutes, and exited 0. Both ended `SIGNOFF OPEN`: every
failing item is listed in `signoff/pending`, and the planted faults `gear_quarters_ki`,
`band_bits_swapped` and `band_unit_missing` were caught. The benches' own CPU figures, fault
runs included, add up to 119 CPU minutes against the 210 allowed for what exists now. The run
of fbba128 summed 194 CPU minutes for the same benches and figures, so a bench's CPU can
vary with the host by a factor of two.

| Bench | CPU a corner, run of 03fe22f | run of fbba128 | Plan's line | Time limit |
|---|---|---|---|---|
| `dco_bands` | 263, 276, 275 s | 518, 555, 533 s | 5 min | 90 min |
| `ring` | 17.5 s a sample on average, 23.0 s at most (63 runs) | 25.2 s, 35.9 s | 30 s | 10 min a run |
| `model` | 655, 630, 807 s | 1186, 1160, 1149 s | 10 min | 60 min |
| `loop` | 720, 710, 741 s | 1219, 1187, 1225 s | 30 min | 100 min |
| `logic` | 111 s (no corners) | 135 s | 5 min | 15 min |
| `reset` | not printed by the bench; 0.04 s when run again in the clone after CI | under a second | 1 min | 1 min |
| `dco_top` (drawn ring) | 35 s of wall for the three corners at once | 42 s | 15 min for its configuration | 10 min |

Every bench's CPU is under half of its time limit (the `model` bench at most 13.5 of 30
minutes), so a loaded machine cannot change the verdict. Only `model` is over its plan's
line in this run. In the run of 89f9840 the `model` bench's settled code walk with the fine
step and dither records and the band-change run cost about 300 CPU s a corner, the six drift
ramps about 150 s, the sampler sweeps at a 4 ps step about 140 s and the time-domain jitter
about 45 s (doc/notes.md).

## Tools

The project needs these tools on the path: ngspice 45 with XSPICE and the Icarus
co-simulation library, xschem, Magic, Icarus Verilog, Yosys, GNU make, Python 3 with venv,
a Python with the klayout module (`$PYTHON_EXE`, for the layout script and its plot), and the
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
| `make loop` | builds the netlists and the logic, runs the closed loop at tt (about 20 CPU minutes) and writes `doc/lock_transient.png` and `doc/transistor.png` |
| `make check` | builds everything, runs the tests of the measurement code and the logic, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending` |

Single benches at tt: `make dco-bands` (the oscillator's band sweep), `make ring` (phase
spacing, three mismatch samples and the nominal run), `make logic` (the logic around the
model) and `make phase-noise` (the `model` bench, then `doc/phase_noise.png`). `make
synth-check` reads the logic into Yosys, and `make schematics` rewrites the schematics from
their generators in `xschem/generators/` (only needed after editing a generator). `make
logic-fits` runs the `model` bench at the three corners and rewrites the logic bench's
parameter sets, which a change to the `dco` netlist requires. `make fine-gains` prints the
time-domain jitter of every fine gain from `model` runs at the three corners and the gain
it chooses. `make crossings` runs the ring's nominal run and the `model` bench at the four
crossings of the corners, outside CI.

`make layout` draws the `dco` into `build/layout/dco.gds` and `make layout-plot` writes
`doc/dco_layout.png`.

`make check` is the test command that CI runs.

## Layout of the project

| Path | Contents |
|---|---|
| `xschem/` | leaf blocks (`dco`, `phase_buffer`, `divider`, `sampler`, `bias`) |
| `layout/` | the drawn `dco` (`dco.py`, Magic in batch) and its plot (`plot.py`) |
| `spice/riedge_analog.spice` | the analog top with its estimated wire loads (`cw_*`) |
| `rtl/` | the logic |
| `benches/` | ngspice decks, the behavioural blocks and the co-simulation wrapper |
| `riedge/` | measurement code, the edge model (`model.py`), the noise estimate (`noise.py`), the cocotb harness and the bench drivers |
| `tests/` | tests of the measurement and model code, the logic's Icarus testbenches (`tests/rtl`), test inputs (`tests/cases`) and the planted faults (`tests/faults`) |
| `signoff/` | the sign-off configurations (`riedge.toml`, and `riedge_dco.toml` for the drawn ring), the locked limits and the pending list |
| `doc/` | design notes, the review table and plots |
