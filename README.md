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

The table gives every row of the specification with the figure of the last sign-off run
(`signoff run` in `.ci/run` on a clean clone of commit ff28a81, 2026-12-20). All figures come from schematics with estimated wire loads, except that the
settling run of `loop` has the oscillator, its phase buffers and the divider behavioural,
fitted at the same corner. Nothing is drawn or extracted yet, and the model is not built
yet. A row marked pending is listed with its
reason in `signoff/pending`.

| Row | Limit | tt | ss_hot | ff_cold | Source and bench | Status |
|---|---|---|---|---|---|---|
| range_low | ≤ 600 MHz | 349 | 239.4 | 508.3 | schematic, `dco_bands` |  |
| range_high | ≥ 800 MHz | 1240 | 977.7 | 1568 | schematic, `dco_bands` |  |
| band_overlap | ≥ 10 % | 68.03 | 62.66 | 71.95 | schematic, `dco_bands` |  |
| lock_tt | ≥ 1  | 1 |  |  | schematic, `loop` (both runs) |  |
| lock | ≥ 1  | 1 | stopped | 1 | schematic, `loop` | pending |
| lock_time | ≤ 25 us |  |  |  | model | pending |
| model_agreement | ≤ 20 % |  |  |  | model against `loop` | pending |
| ref_spur | ≤ -32 dBc | -38.83 | stopped | -47.91 | schematic, `loop` (transistor run) | pending |
| det_jitter | ≤ 25 ps | 8.275 | stopped | 3.618 | schematic, `loop` (transistor run) | pending |
| phase_spacing | ≤ 8 ps |  |  |  | schematic, `ring` | pending |
| random_jitter | ≤ 12 ps |  |  |  | model | pending |
| random_jitter_stretch | ≤ 9 ps |  |  |  | model | stretch |
| power | ≤ 14 mW | 4.935 |  |  | schematic, `loop` (transistor run) |  |
| dcm_offset | ≥ -1.5 ≤ 1.5 % |  |  |  | schematic, `monitor` | pending |
| dcm_signs | ≤ 0  |  |  |  | schematic, `monitor` | pending |
| logic_failures | ≤ 0  |  |  |  | RTL, `logic` | pending |
| logic_cases | ≥ 8  |  |  |  | RTL, `logic` | pending |
| logic_reset | ≤ 0  |  |  |  | RTL, `reset` | pending |
| flow_drc | ≤ 0  |  |  |  | routed logic, `flow` | pending |
| flow_antenna | ≤ 0  |  |  |  | routed logic, `flow` | pending |
| flow_setup_slow | ≥ 0 ns |  |  |  | routed logic, `flow` | pending |
| flow_hold_slow | ≥ 0 ns |  |  |  | routed logic, `flow` | pending |
| flow_setup_fast | ≥ 0 ns |  |  |  | routed logic, `flow` | pending |
| flow_hold_fast | ≥ 0 ns |  |  |  | routed logic, `flow` | pending |

"stopped" means that the `loop` bench stopped at ss_hot before the figure was made: its
20 ps phase step stays inside the limit-cycle band of three fine LSB there (24 ps, because
the LSB is larger near the top band), so the step response could not be measured. The
stretch row of random jitter is not measured until the model exists.

Other figures of the same run:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| worst band-step to fine-span ratio (`dco_bands`) | 0.368 | 0.425 | 0.329 |
| top of range over 800 MHz (`dco_bands`, `top_margin_pct`) | 55.1% | 22.2% | 96.1% |
| lane cycles per divider cycle at band 0 (`dco_bands`) | 7.965 | 7.953 | 7.974 |
| band and fine preset for 800 MHz (`loop`) | 6, 131.30 | | 14, 151.46 |
| fine LSB at 800 MHz (`loop`) | 0.058% | | 0.045% |
| static phase offset at the pins, settling run (`loop`) | 91.6 ps | | 75.7 ps |
| time to the first zero crossing after the 20 ps step, settling run (`loop`) | 187 ns | | 180 ns |

The plan asks for 1000 MHz at ss_hot on the schematic (25% of margin for the loss on
extraction), and the analog top reaches 977.7 MHz.

Plots of the same run: the bands at the three corners (`doc/tuning_curves.png`, made by
`python -m riedge.plots`) and the settling run's lock transient at tt
(`doc/lock_transient.png`, written by the `loop` bench).

### Loop bench

A closed run of the whole transistor IP costs about 20 CPU seconds a reference cycle, so the
planned run of about 190 reference cycles would take over 90 CPU minutes at one corner. The
`loop` bench therefore has the two-run form of the specification:

| Run | Blocks | What it gives |
|---|---|---|
| open runs | whole transistor IP, loop open, logic holding its codes | band, the fractional fine preset for no phase drift, the fine LSB |
| probe | whole transistor IP, loop closed | the divider's release phase and delay |
| settling run | oscillator with its phase buffers and the divider behavioural, fitted to the open runs and the probe; sampler, bias, kit buffers and logic real | lock held over the last 40 of 170 reference cycles, and the response to a 20 ps reference phase step |
| transistor run | whole transistor IP, 10 reference cycles in fine gear from 40 ps past the sampler's offset | the divider count, the sign of the correction, and `dj_pp_ps`, `spur_dbc` and `power_mw` at 200 steps a ring cycle |

`locked` is 1 when the settling run holds lock and keeps its phase error within three fine
LSB of phase over its last 40 cycles, and the transistor run counts ten divider edges in ten
reference cycles with at least 80% of its decisions calling the divider late and the fine
code falling. `dj_pp_ps` is the peak-to-peak time-interval error of lane 0 over the ten
transistor cycles, with a straight line removed because the loop is still correcting.

At tt the `loop` bench took 9 open and probe runs, a settling run of 113,712 time steps and
a transistor run of 19,499 time steps, in 2009 CPU seconds (33.5 minutes), measured by the
bench itself in the CI run above while five other benches ran beside it. The two-run form
therefore still passes the 30 minutes by about 10% at one corner. At ff_cold it took 2313 CPU
seconds. A run of the whole transistor IP costs about 14 ms a time step with KLU on this
machine.

### CI

`.ci/run` on a clean clone of commit ff28a81 took 39 minutes 20 seconds of wall time and 177
CPU minutes on 8 cores, against the aim of 30 minutes. The longest bench is `loop` at one
corner, which runs its own ngspice runs one after the other.

## Tools

The project needs these tools on the path: ngspice 45 with XSPICE and the Icarus
co-simulation library, xschem, Icarus Verilog, Yosys, GNU make, Python 3 with venv, and the
SKY130 kit under `$PDK_ROOT`. Python packages (numpy, matplotlib, pytest) come from PyPI into
`build/venv`.

Sign-off uses `signoff`, the project's sign-off command, which judges every row of the
specification at the typical, slow and fast corners. Only a last line of `SIGNOFF PASS` is
signed off. Every row that is not met yet, and every row, cell and fault that is not built
yet, is listed with its reason in `signoff/pending`, which CI prints.

## Getting started

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | builds the netlists and the logic, runs the closed loop at tt and writes `doc/lock_transient.png` |
| `make check` | builds everything, runs the tests of the measurement code and the logic, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending` |

`make dco-bands` runs the oscillator's band sweep at tt alone, and `make schematics` rewrites
the schematics from their generators in `xschem/generators/` (only needed after editing a
generator).

`make check` is the test command that CI runs.

## Layout of the project

| Path | Contents |
|---|---|
| `xschem/` | leaf blocks (`dco`, `phase_buffer`, `divider`, `sampler`, `bias`) |
| `spice/riedge_analog.spice` | the analog top with its estimated wire loads (`cw_*`) |
| `rtl/` | the logic |
| `benches/` | ngspice decks, the behavioural blocks and the co-simulation wrapper |
| `riedge/` | measurement code and the bench drivers |
| `tests/` | tests of the measurement code (`tests/test_measure.py`) and of the logic (`tests/rtl`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, the review table and plots |
