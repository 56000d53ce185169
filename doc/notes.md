# Design notes

Short notes on what failed on the way, with its cause and fix. Figures name their run.

## Loop bench

- The first open runs stopped before the divider was released. The sequencer enables the
  bias at cycle 9, the ring at cycle 25 and releases the divider at cycle 41, so a run of 18
  reference cycles never saw the loop. The band is now found from runs of the analog top
  with fixed codes and no logic, and the open runs measure the ring from the moment the
  sequencer enables it.
- The reference source was written for the requested cycle count only, so runs given a stop
  time had a single reference edge and the logic never clocked. The source now covers the
  whole run.
- ngspice reads a text value after `=` in the `sim_args` of `d_cosim` as a parameter
  expression and stops. The logic trace therefore takes a fixed file name (`+trace`).
- With the maximum step at 25 ps for the whole run, a quarter of the steps fell before the
  ring was enabled. The bench now limits the step to 100 ps by default and forces 50 and 200
  steps a ring cycle with breakpoint grids from the ring's enable and over the final window.
- The first closed run on behavioural blocks never declared lock. Its starting error was
  counted from the reference pin, but the behavioural sampler decides 100 ps later, so the
  loop spent 120 reference cycles slewing at 1/8 LSB a cycle. That run of equal decisions
  spanned two lock windows, longer than the fine gear's limit of 48. The starting error is
  now counted from the sampler's own offset (90 ps at the pins on transistors, from the
  sampler's block runs), plus 20 ps.
- The first probe of the starting phase took the divider's release as one reference cycle
  before its first edge. The TSPC divider gives its first rising edge three or four clock
  cycles after the release, about half a reference period, so the bench shifted the release
  edge itself. The bench now reads the release from `div_rstb`.

## Blocks

- Oscillator: the first cut reached only 968 MHz at band 0 (tt) and 770 MHz at ss_hot. The
  stage drive was too weak for the fixed loads and was doubled.
- Oscillator: more drive then stopped raising the top of the range, because wide, short
  fine-trim pieces carried a large unswitched capacitance. Narrow, long pieces raised the
  top by about 22%.
- Oscillator: the band-step to fine-span ratio reached 0.518 at ff_cold and fell to 0.17 at
  ss_hot. The kit's MIM model adds an edge allowance that varies over the capacitor corners,
  so scaled single capacitors are not binary. Bit i is now 2^i unit MIMs.
- Oscillator: with the latch at half the main drive, the latched state n0 = n4 held for
  30 ns at every corner. The latch is now at 2/3 of the main drive, and a ring forced into
  that state escapes within 2.3 ns at every corner (oscillator block runs).
- Oscillator: fine code 127 to 128 raised the frequency because the binary pieces were too
  large. Their length went from 0.335 to 0.31 um.
- Oscillator: with `en` low the ring drew about 1 mA with its nodes at mid-rail. The held
  node reached the other pull-downs through a shared footer. Each node now has its own
  20 um footer.
- Oscillator: the ring uses L = 0.15 um, not twice the minimum. At 0.3 um the gate load per
  unit of drive is about four times larger and the top of the range could not be met. The
  flicker noise this costs has to be counted when the model estimates random jitter.
- Oscillator: the node capacitance at 800 MHz is about 94 fF, not the 65 fF of the plan.
  800 MHz falls at band 7 at tt, not mid-band, because frequency goes as 1/C for equal
  capacitance steps.

- Divider: the first testbench released `rstb` 2.4 clock cycles after start, before the
  reset had shifted through the four flops, and `div` gave one spurious pulse. `rstb` must
  stay low for four clock cycles with the clock running. The logic holds it low for far
  longer.
- Divider: every TSPC flop inverts, so the fourth flop's output reaches the feedback through
  a small inverter, sized to ignore the 0.3 V dip on the flop output at each rising edge.
- Bias: the first start-up device ran from the PMOS gate to `vbn`, clamped the two together
  and left the bias stuck at 0.7 uA at slow-cold. It now pulls the PMOS gate to ground, and
  its release transistor is a copy of the NMOS diode.
- Sampler: comparing `div` against a mid-rail level made late decisions take 300 ps and
  moved the sampling instant by over 200 ps. `div` is now compared against its own
  complement.
- Sampler: the reference buffer's delay gave an offset above 200 ps. A replica chain on `div`
  cancels most of it. The remaining offset at the pins is 70 to 108 ps over the corners
  (sampler block runs), set by the slow `ref_in` edge and the latch's integration time. It
  is a static phase offset of the loop.
- Sampler: a plain StrongARM stalled half-latched when `div` changed after the decision, and
  the falling `div` edge flipped it before the retiming flop caught it. The latch is now a
  double-tail latch followed by a NOR SR latch, with keepers that return through the clocked
  switch.
- Sampler: the tail current put 56 mV of ripple on `vbn`. A larger decoupling capacitor and
  a smaller clocked switch bring it to 15 to 19 mV.
- Logic: the lock detector counted runs of equal decisions from reset. The sampler gives a
  steady decision while the divider is held, so in the first closed runs the run at the
  start of tracking was already 40 cycles long and lock could not be declared in the first
  judged window. Runs now count only while the loop tracks (`tb_lock_detect` checks it).
- Loop bench: a 30 ps phase step gave a run of 47 equal decisions in fine gear, one short of
  the fine gear's limit. The step is now 20 ps, whose response still lasts over 20
  reference cycles.

## Drift after lock

Oscillator block runs at band 7, fine 103, tt (799.9 MHz) give 740.9 MHz at 1.71 V and
854.3 MHz at 1.89 V, which is 1.42% of frequency for 1% of supply, or about 25 fine LSB. From
-40 to 125 C the frequency falls from 811.2 to 777.6 MHz, -0.025%/C or 0.44 LSB/C. A lock code
in the middle 60% of the fine range leaves about 50 LSB on either side, so a supply change of
2% after lock, or about 110 C of warming, runs the integral path to a range end. The case is
still open and listed in `signoff/pending`. A fine range that covers the whole supply
tolerance would need about 250 LSB on either side of the lock code, so the cure is more
likely a supply for the ring that follows the loop than a wider trim.
- Loop bench: the full transistor run at tt cost about 14 ms a time step with KLU, and the
  first version of the bench needed over 180,000 steps for its open runs, the probe and the
  closed run, more than 30 minutes at one corner. Most of the excess was the ring running for
  16 reference cycles before the divider's release in each of four runs. The sequencer now
  waits 4 cycles for the ring, which starts within 6 ns at every corner (oscillator block
  runs), and 16 for the bias, which starts within 82 ns (bias block runs). The bench's step
  is 250 ps before the ring runs, the open runs measure two reference cycles, and the closed
  run is 10 cycles shorter.

## Start from discharged nodes

Block runs on the schematics, with `en` driven through a kit buffer after the supply is up,
and with the supply and `en` ramped together from all-zero nodes:

| Corner | Bias, `en` rising (ns) | Bias, supply ramp (ns) | Ring band 31, `en` rising (ns) | Ring band 31, supply ramp (ns) |
|---|---|---|---|---|
| tt | 28 | 47 | 3.5 | 4.2 |
| ss_hot | 63 | 82 | 4.9 | 5.6 |
| ff_cold | 18 | 37 | 2.5 | 3.2 |
| ss, 1.71 V, -40 C | 34 | 52 | 5.3 (5.7 after the footer change) | 6.1 |

The ring figures before the footer change come from the previous revision of the stage. A
ring forced into the latched state n0 = n4 escapes within 2.3 ns at tt, ss_hot and slow-cold.
The sequencer waits 16 reference cycles for the bias and 4 for the ring.

## Closing the loop block by block

The loop was first closed at tt with the oscillator, divider and sampler behavioural (bench
only, in `benches/loop/behavioural.spice`) and the bias, phase buffers, kit buffers and logic
real, then each block was swapped for its transistors. These runs used earlier settings of
the bench (a 30 ps phase step for the first, and the starting error counted from 90 ps or
from the pins), so their step responses are not comparable with each other. The figures are
from the final 40 reference cycles of each run.

| Blocks on transistors | Static offset at the pins (ps) | Phase error pk-pk (ps) | DJ pk-pk (ps) | Reference spur (dBc) |
|---|---|---|---|---|
| none of the three | 99 | 2.5 | 5.2 | -88 |
| sampler | 89 | 8.0 | 5.6 | -78 |
| sampler and divider | 47 | 5.0 | 5.4 | -82 |

- Behavioural blocks: the loop settled, and showed that lock could not be declared (runs
  were counted from reset, see above). The behavioural ring is an XSPICE `d_osc`, which
  updates its phase in steps, so its phase error moves in stairs.
- Sampler on transistors: the offset at the pins fell from the behavioural model's 100 ps to
  89 ps, and the limit cycle grew from 2.5 to 8 ps pk-pk, because the latch's decision near
  balance is slower than the ideal flop's.
- Divider on transistors: the offset fell to 47 ps, because the divider's own output edge
  is faster than the behavioural bridge's 60 ps ramp. The bench's starting error is now
  counted from 50 ps.
- Ring on transistors: a closed run of the whole transistor IP took about 20 CPU seconds a
  reference cycle, with about 1,000 time steps a cycle, because the edges of the ring and
  its buffers hold the step near 10 ps. The planned run would have taken over 90 CPU minutes
  at one corner, so the loop bench now has the two-run form.
- Loop bench: the fractional preset taken from the open runs did not hold the phase on
  transistors. With the loop closed at the same average code the ring ran about 0.11%
  (about two fine LSB) faster than in the open runs, so the phase error of the ten-cycle
  transistor run fell by 12 ps a cycle (tt). The open runs hold an integer code, while the
  closed run dithers the fine bits every cycle and switches their bit lines, which couple
  into the ring nodes through the MOS capacitors. This is open: the preset now comes from the
  two codes either side of the estimate, and the transistor run judges the sign of each
  decision against the measured phase error rather than expecting one-sided decisions.

## Range with the wire estimates

The `dco_bands` bench on the schematics with every `cw_*` estimate (CI run of the first loop)
reaches 977.7 MHz at band 0, fine 0 at ss_hot, 22% above 800 MHz against the plan's 25%
(1000 MHz), so the top-of-range margin for the loss on extraction is 3 points short. The
oscillator block runs reached 1015.6 MHz there with 5 fF a node in place of the 6 fF
estimate and without the auxiliary dummies. The lowest frequency, 508.3 MHz at ff_cold, and
the worst band-step to fine-span ratio, 0.425 at ss_hot, meet the plan.
- Loop bench: at ss_hot the 800 MHz code lies in band 1, where the fine LSB is larger, and
  the limit-cycle band of three LSB of phase is 24 ps, wider than the 20 ps phase step. The
  step response could not be measured and the bench stopped before its transistor run, so
  `lock`, `ref_spur` and `det_jitter` have no figure at ss_hot (CI run of the first loop).
  The step must be sized in fine LSB of phase at each corner, as long as its run of equal
  decisions stays below the fine gear's limit. This is listed in `signoff/pending`.
