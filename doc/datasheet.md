# riedge datasheet

riedge is a bang-bang digital PLL on SKY130 that multiplies a 100 MHz reference by 6, 7 or 8
and hands eight phases, 45 degrees apart, to the byte lanes of a DDR PHY read path. It runs
from 1.8 V ±5% between -40 and 125 °C. A StrongARM sampler compares the divided clock with
the reference, and a synthesised proportional-integral filter steers a four-stage
pseudo-differential ring through a 5-bit band bank and an 8-bit fine trim. The filter's
fraction dithers the fine trim's LSB through a first-order sigma-delta accumulator. An off
band capacitor has its bottom plate tied to its own ring node, so the ring settles within two
reference cycles of enable and of a band change.

Every figure below comes from the CI run on a clean clone of commit 03fe22f (2026-12-23), the
run of the README's figures, unless it names another run or the design notes, and says
whether it comes from the schematic, the model or an extracted layout. The ring is drawn in
Magic, passes DRC and LVS, and extracted with its phase buffers it reaches 661.4 MHz at tt,
523.3 MHz at ss_hot and 832.4 MHz at ff_cold at band 0 and fine 0 (`dco_top`). It therefore
misses 800 MHz at tt and ss_hot, and at ss_hot it misses 600 MHz as well, so no ratio can
lock there. Both misses are listed under `drawn_range_high` in `signoff/pending`. Every other
figure comes from the schematic with estimated wire loads, directly or through the model
fitted to its block runs. The duty-cycle monitor and the logic's flow are not built.

## Analog top (`riedge_analog`)

| Port | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.8 V ±5% |
| `ref_in` | in | 100 MHz reference from the board |
| `bias_en` | in | bias enable from the logic |
| `dco_en` | in | ring enable; low holds the ring still |
| `band0`..`band4` | in | band code, binary; a higher code is slower |
| `ft0`..`ft14` | in | fine code, 15 thermometer units of 16 LSB |
| `fb0`..`fb3` | in | fine code, 4 binary LSBs; a higher fine code is slower |
| `ratio0`, `ratio1` | in | divide ratio: 00 for 6, 01 for 7, 10 for 8 |
| `div_rstb` | in | divider reset, low holds `div_clk` low |
| `refclk` | out | buffered reference, the logic's clock |
| `early` | out | 1 when the divider edge came before the reference edge |
| `div_clk` | out | divided clock to the logic's counters |
| `p0`..`p7` | out | lane phases, 50 fF each |

## Logic (`riedge_ctrl`)

| Port | Direction | Function |
|---|---|---|
| `clk`, `rst_n` | in | `refclk`, asynchronous reset (active low) |
| `early`, `div_clk` | in | from the sampler and the divider |
| `reg_sel`, `reg_write`, `reg_addr[3:0]`, `reg_wdata[7:0]` | in | register bus, synchronous to `clk` |
| `reg_rdata[7:0]` | out | read data, valid the cycle after the select |
| `bias_en`, `dco_en`, `band[4:0]`, `fine_therm[14:0]`, `fine_bin[3:0]`, `ratio[1:0]`, `div_rstb` | out | to the analog top through kit buffers |
| `lock` | out | lock in fine gear |
| `cal_fail` | out | search failed or target beyond the range, held until restart |
| `seq_state[3:0]`, `fine_gear`, `hop_count[7:0]`, `lock_lost` | out | as STATE, STATUS and HOPS |
| `hop_req` | out | a band hop is due and waits for a grant (request mode only) |
| `hop_busy` | out | from a band hop until fine gear returns, in both modes |
| `hop_grant` | in | grants a requested hop; synchronous to `clk`, one cycle is enough |

| Addr | Name | Bits (reset) |
|---|---|---|
| 0 | CTRL | [0] enable, [2:1] ratio code (3 acts as 8), [3] restart (write 1), [4] monitor enable; a change of ratio restarts (0x04) |
| 1 | STATUS | [0] lock, [1] loss of lock (sticky), [2] cal_fail, [3] band hop taken (sticky), [4] `hop_req`, [5] `hop_busy`, [6] first hop at a boundary taken (sticky), [7] deadline hop taken (sticky); a sticky bit clears on a write of 1 (0x00) |
| 2 | BAND | [4:0] band in use; a write sets it at once and is the preset (0x10) |
| 3 | FINE | integer part of the integral; a write loads it with the fraction staged in FRAC, a read latches the fraction for FRAC (0x80) |
| 4 | GEAR | [1:0] forced gear (0 none, 1 coarse, 2 fine; a forced gear also stops band hops), [2] gear-shift enable, [3] track from presets without a search, [4] hold, [5] request mode, [6] grant (write 1, reads 0) (0x04) |
| 5 | KP | [1:0] coarse shift, [3:2] fine mantissa m, [7:4] fine shift; Kp = 16 >> shift LSB, times (4 + m)/4 in fine gear (0x70, fine Kp 1/8) |
| 6 | KI | [2:0] coarse shift, [7:4] fine shift; Ki = 1/8 >> shift LSB a cycle, times KP's mantissa in fine gear (0x70, fine Ki 1/1024) |
| 7 | FREQ low | rising `div` edges in 1024 reference cycles, bits 7:0; a read latches the high byte |
| 8 | FREQ high | bits 15:8 as latched |
| 9 | DCM | reads 0 until the duty-cycle monitor is built |
| 10 | FRAC | write: fraction staged for FINE; read: the fraction latched by a FINE read |
| 11 | HOPS | band hops since the last write, saturating |
| 12 | HOPSTEP | read: the step last measured, in fine LSB, or the ordinary design step before any; write N (1 to 255): design step of N LSB at ordinary boundaries from the next hop on, kept through later searches, and every measured step forgotten; write 0: back to 72 LSB (0x48) |
| 13 | WAIT | [3:0] bias wait in units of 2 reference cycles, [7:4] ring wait in reference cycles; a wait of 0 lasts one cycle (0x48, 16 and 4 cycles) |
| 14 | STATE | [3:0] sequencer state, read only (0x00) |

| STATE | Sequencer state |
|---|---|
| 0 | off |
| 1 | bias start, twice WAIT[3:0] reference cycles |
| 2 | ring start, WAIT[7:4] cycles, divider held |
| 3, 4, 5 | band search, neighbour comparison, fine search |
| 6 | divider realignment on a falling reference edge |
| 7 | coarse gear held for 384 cycles after a search or from presets, 640 after a first hop |
| 8 | gear schedule, then fine-gear tracking |
| 9 | calibration failed, stopped until restart |
| 10 | re-entry gear (Kp 2, Ki 1/64) held for 256 cycles after a hop at a measured step |

## Operation

- Cold start. With CTRL enable set, the sequencer starts the bias and the ring, searches
  the band by counting both edges of `div` against the reference, compares the chosen band
  with both neighbours and keeps the one whose lock code lies nearest the middle of the fine
  range, then searches the upper fine bits. The divider is released again on a falling
  reference edge, the loop pulls in for 384 cycles in coarse gear (Kp 16, Ki 1/8), and the
  gear schedule halves Kp and Ki together every 64 cycles until they reach the fine shifts,
  seven times at the defaults (Kp 1/8 and Ki 1/1024, Kp/Ki of 128 throughout), after which a
  fine mantissa joins if one is set. Lock is declared on two consecutive 64-cycle windows in
  fine gear whose count is right within ±1. The defaults give the least random jitter of a
  time-domain run of the loop with the ring's noise raised 3 dB at the worst corner (`model`
  bench, doc/notes.md).
- Start-up waits. The sequencer waits for the bias and then for the ring before it
  releases the divider, for the times set in WAIT. The bias wait at reset covers the bias's
  start from discharged nodes at the worst corner, 87.8 ns (9 cycles) at ss_hot, and the ring
  wait covers the ring's settling after enable, one cycle at each corner (model fitted to
  schematic block runs, `model`). A bench or a system whose bias is already running may
  shorten both waits through WAIT before it sets enable. The waits are taken when the
  sequencer leaves the off state and when a restart or loss of lock returns it to the ring
  wait, so a write during a wait changes nothing until the next start.
- Loss of lock. The lock detector keeps the count of `div` edges since lock against twice
  the reference cycles and declares loss of lock when the difference moves by 2 (one
  slipped divider cycle), on two consecutive windows in error by 2 or more, or when the
  integral rests at a range end after a failed hop. Loss of lock, `restart` and a change of
  ratio restart the search.
- Band hops. When the integral stays outside the middle 60% of the fine range for a whole
  window in fine gear, the band steps by one toward the centre and the integral moves by
  that boundary's step. The logic keeps a measured step for each of the four boundaries
  around the band where tracking began, and forgets them when tracking begins again. A hop
  across a boundary with a measured step uses it and re-enters at Kp 2 LSB for 256 cycles,
  then follows the gear schedule from there (512 cycles to fine gear at the default fine
  gains). Any other hop is a first hop: it uses the design step (72 LSB, or the written
  HOPSTEP, plus 16 LSB at 7|8 and 23|24 and 18 LSB at 15|16, where the binary bank carries),
  holds coarse gear for 640 cycles and runs the whole schedule (1088 cycles to fine gear),
  and sets STATUS[6]. Where a boundary's ordinary step lies far from the design step, as
  near 104 LSB at ss, 1.71 V and −40 °C (model fitted to schematic runs at that crossing,
  runs of 9f641f0 outside CI), a first hop can slip and lose lock, and the search then runs
  again. When a whole window in fine gear after a first hop finds the integral back inside
  the middle, its change since the hop is stored for that boundary, unless it differs from
  the design step by half or more. A step is never taken from another boundary.
- Request mode. With GEAR[5] set, a due hop raises `hop_req` and waits for `hop_grant` or
  a write of GEAR[6]. A grant that finds the integral back inside the middle drops the
  request without a hop. If no grant has come when the integral's integer part reaches 230
  or 25, the logic hops anyway and sets STATUS[7]. A restart, a change of ratio or loss of
  lock drops a pending request, and a grant with no request pending does nothing.
  `hop_busy` is set from every hop until fine gear returns, in both modes, so a PHY knows
  when its lanes are clean again.
- Forced gear and presets. GEAR can force a gear and track from the BAND, FINE and FRAC
  presets without a search. GEAR hold freezes the whole filter output and ignores the
  decisions while the dither keeps running, which the loop bench uses to measure the
  dither's frequency shift.
- Failure. A search whose last window still shows a frequency error, or a loop pinned at a
  rail of an end band, sets `cal_fail` and stops the sequencer until restart.

## Supply

The ring sits on the raw supply. It moves 1.33% of frequency for 1% of supply and -0.033 %/°C
at tt (model fitted to schematic block runs, `model`), so 1 mV of supply is about 1.3 fine
LSB. Supply ripple below the fine gear's bandwidth is tracked; a ripple tone of amplitude ΔV
at a frequency f_m above it moves the lanes by about 0.74 ΔV/(2π f_m) seconds per volt, 12 ps
peak for 1 mV at 10 MHz. The jitter rows assume a clean ring supply, with well under 0.1 mV
rms of ripple above the loop bandwidth. The benches use clean supplies.

## Performance

Figures at 800 MHz, from the run named above. The README's results table gives every row at
every corner.

| Quantity | tt | ss_hot | ff_cold | Source, bench |
|---|---|---|---|---|
| range, band 31 fine 255 to band 0 fine 0, on the schematic; band 0 fine 0 on the drawn ring with its phase buffers | 367.4 to 1263 MHz; 661.4 MHz | 260.7 to 1011 MHz; 523.3 MHz | 517.0 to 1567 MHz; 832.4 MHz | schematic, `dco_bands`; extracted layout, `dco_top` |
| worst band step over fine span | 0.377 | 0.394 | 0.374 | schematic, `dco_bands` |
| settling after enable and the carry into band bit 4, to 0.02 LSB a cycle | 1 cycle | 1 cycle | 8 cycles (the estimator's scatter; settled within 2 in the waveform) | schematic, `dco_bands` |
| band and fine LSB near 800 MHz | 7, 0.0588% | 2, 0.0789% | 15, 0.0456% | model fitted to schematic runs, `model` |
| cold lock held 2000 cycles, worst of ratios 6, 7, 8 and eight seeds | 20.02 µs | 20.02 µs | 20.02 µs | model, `model` |
| false locks over the 24 starts | 0 | 0 | 0 | model, `model` |
| random jitter, 10 kHz to 50 MHz, larger of the linear and time-domain estimates | 2.04 ps | 2.68 ps | 1.80 ps | model, `model` |
| the same with the ring's noise raised 3 dB | 2.29 ps | 2.96 ps | 2.08 ps | model, `model` |
| ring phase noise at 1 MHz (estimate) | -105.4 dBc/Hz | -103.9 dBc/Hz | -105.4 dBc/Hz | model, `model` |
| fine-gear bandwidth at the defaults, linearised | 8.1 MHz | 8.6 MHz | 7.2 MHz | model, `model` |
| band hop at a measured step, worst lane deviation | 49.9 ps | 79.2 ps | 34.6 ps | model, `model` |
| first hop, worst lane deviation | 213.5 ps | 295.6 ps | 237.1 ps | model, `model` |
| slips in supply and temperature ramps at ratios 6, 7, 8 | 0 | 0 | 0 | model, `model` |
| adjacent phase spacing, 3σ of the worst pair, 20 samples | 5.16 ps | 5.78 ps | 4.52 ps | schematic, `ring` |
| systematic spacing at fine 127 and 128 | 0.57 ps | 0.68 ps | 0.43 ps | schematic, `ring` nominal run |
| sampler offset at the pins | 92.0 ps | 107.4 ps | 73.5 ps | schematic, `model` |
| transistor loop: locked, `dj_pp_ps`, `spur_dbc` | 1, 10.5 ps, -76.7 dBc | 1, 11.2 ps, -74.7 dBc | 1, 5.0 ps, -85.1 dBc | schematic, `loop` |
| model against the settling run, larger difference in the cycles to 50% and 90% of a 12 LSB step (`model_agreement`) | 2.39% | 5.22% | 5.96% | model against `loop` |
| power, eight lanes at 50 fF, logic excluded | 8.22 mW | 6.53 mW | 10.63 mW | schematic, `loop` transistor run |

A band hop at a measured step moves the lanes by up to 79.2 ps (ss_hot), over the 50 ps of
`hop_deviation`, mostly from the ring's own transient in the first reference cycle after
15|16 or 16|15, so a PHY that cannot accept it during traffic should use request mode and
grant hops in idle periods, with `hop_busy` for their end. A first hop moves the lanes by
up to 295.6 ps and sets STATUS[6].

The transistor loop locks at every corner on the schematic ring. The model agrees with the
loop bench's settling run within 2.39 to 5.96% by the measure of the table, against the 20%
of `model_agreement` (README, Loop bench).

## Plots

- `doc/tuning_curves.png`: the bands at fine 0 and 255 at every corner (`dco_bands`).
- `doc/lock_transient.png` and `doc/transistor.png`: the settling run of the `loop` bench at
  tt (behavioural ring and divider fitted to the transistor hold run) and its transistor
  run.
- `doc/phase_noise.png`: the ring's phase noise by source at tt at the default fine gains,
  an estimate from the impulse sensitivity function and device noise, with the time-domain
  loop's lane spectrum (`model` bench at tt).

All four are written from the run named above, by `python -m riedge.plots` and the `loop`
bench.
