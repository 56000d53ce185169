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
(SIGNOFF_RUN). All figures come from schematics with estimated wire loads; nothing is drawn
or extracted yet, and the model is not built yet. A row marked pending is listed with its
reason in `signoff/pending`.

RESULTS_TABLE

### Loop bench

A closed run of the whole transistor IP costs about 20 CPU seconds a reference cycle, so the
planned run of about 190 reference cycles would take over 90 CPU minutes at one corner. The
`loop` bench therefore has the two-run form of the specification:

| Run | Blocks | What it gives |
|---|---|---|
| open runs | whole transistor IP, loop open, logic holding its codes | band, the fractional fine preset for no phase drift, the fine LSB |
| probe | whole transistor IP, loop closed | the divider's release phase and delay |
| settling run | oscillator and divider behavioural, fitted to the open runs and the probe; sampler, bias, phase buffers, kit buffers and logic real | lock held over the last 40 of 190 reference cycles, and the response to a 20 ps reference phase step |
| transistor run | whole transistor IP, 10 reference cycles in fine gear from 40 ps past the sampler's offset | the divider count, the sign of the correction, and `dj_pp_ps`, `spur_dbc` and `power_mw` at 200 steps a ring cycle |

`locked` is 1 when the settling run holds lock and keeps its phase error within three fine
LSB of phase over its last 40 cycles, and the transistor run counts ten divider edges in ten
reference cycles with at least 80% of its decisions calling the divider late and the fine
code falling. `dj_pp_ps` is the peak-to-peak time-interval error of lane 0 over the ten
transistor cycles, with a straight line removed because the loop is still correcting.

LOOP_COST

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
