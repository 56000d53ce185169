Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working
concrete cases by hand and with small behavioural loop models. No circuit was simulated
in the review. A second reading of the plan against the specification added cases S1 to
S6. The first loop was then reviewed from its netlists, benches and CI waveforms (L1 to
L9), and the revised plan once more (V1 to V5). The second loop's review and the review
of the plan revised after it have their own table below, whose ids S1 to S11 are that
review's own. Each row names the test or run that covers
the finding, or the part still to come that will. A row whose part is not built yet, or
whose figure is not met, is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The gear shift halved Kp and quartered Ki, so Kp/Ki doubled at every step, the
       integral path froze and Ki underflowed to zero before fine gear. Fine gear then
       drifted by nanoseconds.
     - blocking
     - Kp and Ki are halved together every 64 cycles, nine times, from 16 and 1/8, and
       the fine mantissa then joins (Kp 5/128, Ki 5/16384 at the defaults), with 20
       fractional bits so that every gain is exact. 32-cycle steps let the integral's
       error outgrow fine Kp.
     - ``tests/rtl/tb_gear_ctrl.sv``: the schedule reaches the fine gains exactly at every
       step boundary, and ``tb_loop_filter`` moves the integral by exactly Ki. Logic bench cases
       ``gear_shift_*`` from each corner's search residual, and the ``model`` bench's cold
       start at every corner. The planted fault ``gear_quarters_ki`` must fail the logic
       bench.
   * - R2
     - Fine Kp of 1/16 gave a 0.3 MHz bandwidth and 13 to 16 ps of random jitter.
     - blocking
     - Fine gains on a grid of (4 + m)/4 times a power of two, chosen with the model
       inside 0.7 to 1.5 MHz, and a ring of at most -94 dBc/Hz at 1 MHz.
     - The ``model`` bench prints the fine bandwidth beside ``rj_rms_ps`` and the gains
       inside the window. At the defaults it read 1.17, 1.07 and 0.86 MHz and 2.62, 4.11
       and 3.07 ps (CI run of 9174cec).
   * - R3
     - A search window resolving only its own step made wrong, unrecoverable decisions
       and cold lock took 35 to 41 us.
     - blocking
     - Band decisions resolve one band step, a neighbour comparison at 16 LSB, both
       divider edges counted, the divider realigned before tracking.
     - ``tests/rtl/tb_search.sv``; logic bench cases ``sweep_small_lsb_*`` and
       ``sweep_large_lsb_*``; the ``model`` bench's ``cold_lock_us``, worst over ratios 6, 7
       and 8 and eight seeds.
   * - R4
     - A band step of 0.7 of the fine span left a third of targets out of fine reach.
     - blocking
     - Neighbour comparison and a band step of at most 0.5 of the fine span.
     - ``dco_bands`` prints ``step_to_span_max`` at every corner beside ``band_overlap``.
   * - R5
     - The planned loop bench could not hold the gear shift, a step response and a fine
       window within 30 minutes.
     - serious
     - Open runs at two fine codes give an exact fractional preset, then fine gear forced
       through GEAR with a phase step and a 40-cycle final window.
     - The ``loop`` bench, with its step count and CPU time in the README. A closed run of
       the whole transistor IP costs about 20 CPU seconds a reference cycle, so the bench
       has the two-run form: a fitted behavioural settling run and ten transistor cycles.
   * - R6
     - Loss of lock was blind below 1.6% of frequency error.
     - serious
     - Loss of lock also on two windows of long runs and on the integral resting at a
       range end for a whole window.
     - ``tests/rtl/tb_lock_detect.sv`` and ``tb_lock_rules.sv``; logic bench cases
       ``drift_out_of_range``, ``beyond_top`` and ``beyond_bottom``. The run rule was later
       confined to coarse gear (V1).
   * - R7
     - Unsplit thermometer units unbalanced the ring nodes by up to 5 ps at fine 100.
     - serious
     - Every thermometer unit is split into eight pieces, one on each node, and the binary
       bits are spread alike.
     - The ``ring`` bench at the code nearest 800 MHz, and its nominal run at fine 127 and
       128 (row ``phase_spacing_systematic``).
   * - R8
     - The top-of-range margin was smaller than the loss on extraction.
     - serious
     - A written estimate in every ``cw_*`` capacitor, 25% of margin at the top on the
       schematic, and the bank resized from the extracted ring.
     - ``spice/riedge_analog.spice`` and ``dco_bands`` (``top_margin_pct``), recorded in the
       README. The extracted rerun comes with the layout (pending).
   * - R9
     - CI ran 44 to 73 minutes against an aim of 30.
     - serious
     - Fewer mismatch samples in CI, shorter benches, faults on short benches.
     - CI's wall time is recorded in the README at every landing.
   * - S1
     - Supply or temperature drift after lock can run the integral path out of the fine
       range, so loss of lock restarts the search and every lane loses its clock.
     - serious
     - Measure the ring's drift at fixed codes, widen the fine range to cover it from any
       lock code, and ramp supply and temperature after lock in the model bench.
     - Band hops (L7, V2) in place of a wider range. The ``model`` bench ramps supply and
       temperature after lock at every corner (pending ``drift_after_lock``).
   * - S2
     - The model's block runs were taken while the ring still recovered from enable.
     - serious
     - The band walk starts after six settled cycles, the code walk and the band-change runs
       start from a running snapshot, and each walks back (x, y, x). The bench stops when a
       walk back drifts by 0.02 LSB a cycle or more.
     - ``model`` bench: walk drift 0.0023, 0.0007 and 0.0053 LSB a cycle at tt, ss_hot and
       ff_cold; the fitted LSB lies within 1.2% of the loop bench's static walk
       (``tests/test_model_blocks.py``, doc/notes.md).
   * - S3
     - The ring's response to a new code was not measured, and the model steps at once.
     - serious
     - A fine step period by period over ten cycles and the dither at 1/2, 1/4 and 1/16
       against static codes in the ``model`` bench. The plant carries any effect above
       0.05 LSB: the code lag (0.051 and 0.057 LSB cycles at tt and ss_hot) and, at tt, a
       kick at each code change that a run at half the step shows to come from the step.
     - ``model`` bench figures ``code_step_lag_lsb`` and ``dither_error_*``;
       ``tests/test_model_blocks.py``. The half-step check ran at tt only.
   * - S4
     - The monitor's offset, taken from analog nodes ahead of its latch, leaves out the
       latch's own offset.
     - serious
     - In each mismatch sample the duty error at which ``dout`` changes is found through
       the whole monitor, latch included, and reported as the offset.
     - The ``monitor`` bench (pending, with the monitor).
   * - S5
     - Every band hop dropped the loop into the 16 LSB coarse gear.
     - blocking
     - A hop at a boundary with a measured step re-enters at Kp 2 LSB for 256 cycles and then
       follows the schedule; request and grant (``hop_req``, ``hop_grant``, ``hop_busy``);
       each hop's deviation printed at every corner and ratio.
     - Row ``hop_deviation`` of our own, still missed: 95.2 and 82.2 ps at tt and ss_hot
       (29.9 ps at ff_cold) against 50 ps, mostly from the ring's own transient at 15|16
       (pending). Logic-bench cases ``hop_ordinary``, ``hop_carry3``, ``hop_carry4``;
       ``tests/rtl/tb_band_hop.sv``.
   * - S6
     - The first hop's step was wrong at ss_hot, and a measured step was reused across
       carry boundaries.
     - serious
     - A measured step for each of four boundaries around the band where tracking began,
       never borrowed; a design table of 72, 88 and 90 LSB for ordinary, bit-3 and bit-4
       boundaries otherwise.
     - ``tests/rtl/tb_band_hop.sv`` (a hop at 11|12 after 10|11 was measured takes the
       design step); drift runs at ratios 6, 7 and 8 at every corner hold lock with no slip.
       The crossing at ss, 1.71 V, -40 °C has ordinary steps near 104 LSB, beyond the table's
       reach (doc/notes.md).
   * - L1
     - ``locked`` passed a transistor loop whose phase slid 80 to -59 ps over ten cycles
       with lane 0 at 801.09 MHz, because its correction test compared the logic's own
       trace with itself.
     - blocking
     - Static runs and one dither run set the preset on a sixteenths grid. ``locked`` also
       needs ``early`` to change sign within ten cycles, the phase slope after that within
       half of Kp·LSB·T_ref a cycle, and the regression of each cycle's phase advance on
       its fine code to give the static LSB within 30% with the right sign. Off band
       plates are held at mid-rail.
     - ``tests/test_loop_figures.py``: a clean carrier 0.1% off fails every part of
       ``locked``; a doubled or flipped LSB is rejected; swapped labels fail. CI stops the
       ``loop`` bench at 60 minutes, so ``locked`` has no verdict there (pending). Outside
       CI's limit the staged bench read ``locked`` = 1 at ff_cold and 0 at tt and ss_hot,
       because the transistor run started 8 to 17 ps from the sampler's offset there (README,
       Loop bench); the earlier
       two-run form read 1 at both after a repeat. Still open.
   * - L2
     - ``dj_pp_ps`` and ``spur_dbc`` read a clean carrier off frequency as clean.
     - blocking
     - Time-interval error against T_ref/8 with only the mean removed; spur from a coherent
       transform over whole reference cycles, printed only for a run that passes the slope
       test.
     - ``tests/test_loop_figures.py``: the off-frequency carrier and a spur of known size
       at both phases.
   * - L3
     - At ss_hot the 20 ps step lay inside the limit-cycle band and stopped every loop
       figure; offsets came from tt.
     - serious
     - A step of 4·LSB·T_ref at each corner, offsets measured at the corner, and a failed
       step measurement voids only ``step_error_pct``.
     - The ``loop`` bench's settling runs held lock at tt and ss_hot and measured offsets of
       47.6 and 45.1 ps (runs outside CI's limit, README); ``step_error_pct`` read 17.7% at
       ss_hot and 84.5% at ff_cold (over 20), and at
       tt the 21 ps step never left the band of 3 LSB of phase, so it was not measured there
       (pending).
   * - L4
     - The top of the range at ss_hot would fall to about 800 MHz once drawn.
     - serious
     - Ring core at 2.2 times its drive, ``cw_n*`` at 15 fF, plates at mid-rail.
     - ``dco_bands``: 1064.0 MHz at ss_hot on the schematic (6.4% over 1000 MHz). The
       drawn ring's ``drawn_range_high`` comes with the layout (pending).
   * - L5
     - Phase spacing sat at 8.4 ps (3σ) before layout.
     - serious
     - Ring core at 2.2 times its drive, buffer first stage at 2 µm² of gate a device.
     - The ``ring`` bench, 20 samples at three corners (README). The 200-sample
       ``make mismatch`` target is not built yet.
   * - L6
     - Flicker noise put random jitter near the limit.
     - serious
     - Stronger core, random jitter from the ISF and device noise at 32 frozen points of
       the cycle with flicker, fine gains chosen with the model.
     - The ``model`` bench prints ``rj_rms_ps`` with the noise by source at every corner,
       and ``doc/phase_noise.png``. The default fine gains (Kp 5/128) sit inside 0.7 to
       1.5 MHz at every corner, with 2.62, 4.11 and 3.07 ps (CI run of 9174cec).
   * - L7
     - Drift after lock left the fine range, and supply steps outrun the fine gear.
     - serious
     - Band hops while locked, the ramps in the model and the logic bench, and the supply
       sensitivity stated in the datasheet.
     - ``tests/rtl/tb_band_hop.sv``; logic bench cases ``ramp_supply`` and
       ``ramp_temperature``; the ``model`` bench's drift runs, with no slip at any corner in
       CI. The worst hop hit is 323 ps at ss_hot against the plan's 200 (pending).
   * - L8
     - CI's CPU would reach about 500 minutes.
     - serious
     - Per-bench budgets, a settling run on the divided behavioural ring, static runs in
       place of open runs.
     - ngspice lowered trtol to 1 for every deck with the logic's bridges, which doubled the
       whole IP's time points; the decks now keep 7 (doc/notes.md). The dither, transistor and
       repeat runs are one staged ngspice session, so the ring settles once a corner: 66 to 68
       CPU minutes a corner at tt and ss_hot against 115 and 100 before, still over the plan's 20, and CI stops
       the bench at 60 minutes. CI's wall and CPU time are in the README; the other benches
       overrun their lines. Still open.
   * - L9
     - The loop bench's figure code had no tests.
     - serious
     - Known-answer tests of the figure code, and a lock-detect case in which lock must not
       rise while the count is wrong.
     - ``tests/test_loop_figures.py``, ``tests/rtl/tb_lock_detect.sv``.
   * - V1
     - A fine-gear run limit could not tell a healthy loop from a slip.
     - blocking
     - Run lengths judged in coarse gear only; loss of lock when the running difference
       between counted ``div`` edges and twice the reference cycles moves by 2.
     - ``tests/rtl/tb_lock_detect.sv`` (slow slip); logic bench cases ``noisy_hold_*`` and
       ``slip_half_percent``.
   * - V2
     - A band hop landed with more error than the gear schedule could remove.
     - blocking
     - First hop from the design ratio, later hops from the measured change of the
       integral, coarse gear held 640 cycles, hops counted in STATUS.
     - ``tests/rtl/tb_band_hop.sv``; logic bench ramp cases; the ``model`` bench's worst
       hop hit and slips. The first hop now takes 72 LSB plus 8 or 16 LSB where the binary
       bank carries; no slips in CI, hits 199 to 323 ps (pending above 200 ps).
   * - V3
     - The dither runs overran, and a hold of the integral alone hid the error they
       measured.
     - serious
     - GEAR hold freezes the whole filter output while the dither runs; one dither run at
       a fraction of 1/2; preset on a sixteenths grid, checked by its residue.
     - ``tests/rtl/tb_loop_filter.sv`` (hold dithers 77.5 with the integral frozen);
       ``tests/test_loop_figures.py`` (grid and residue, and each dither code's frequency);
       the ``loop`` bench's CPU in the README. The dither run also measures the LSB, and
       the transistor run goes on from it in the same ngspice session.
   * - V4
     - Off plates held at VDD would forward-bias their junctions every cycle.
     - serious
     - Off plates held at mid-rail through 1 MΩ/2^i of ``xhigh_po``.
     - ``dco_bands`` prints the plates' extremes and forward current: no forward current at
       the three corners and the four crossings in steady running.
   * - V5
     - ``locked`` could fail a good loop, and the spur test passed a bad carrier.
     - serious
     - ``early`` must change sign within ten cycles and the slope after it stay within half
       of Kp·LSB·T_ref; ``spur_dbc`` printed only for a run that passes.
     - ``tests/test_loop_figures.py``. A good loop started 11 ps from lock passes at the
       ss_hot LSB, but at the tt LSB the fine gear slews only 0.73 ps a cycle and cannot
       change sign within ten cycles, so the bench starts its transistor run 1 ps past the
       measured offset and the test records the tt case as a rejection.

Review of the second loop
-------------------------

The landing of the logic, model and corners work was reviewed from a clean-clone CI run, a
repeat of the loop bench at tt, the transistor waveforms of all three corners and operating
points of the ``dco`` (S1 to S11). The plan revised after it was read once more (W1 to W5).
The hop, fine-gain and cold-lock work that followed the transistor loop closed the rows
below except where a row of our own stays listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - All 40 hold bars met one mid-rail divider, and an on bit's bars ran to ground, so
       mid-rail fell to 0.43 V at band 30 and off plates reached -0.34 V in steady running
       at ss_hot.
     - serious
     - Off plates are tied to their own ring node through an NMOS and PMOS pair, and on
       plates are grounded by per-bit switches of two fingers. No hold bar or hold level is
       left, so nothing depends on the band code.
     - ``dco_bands`` prints each plate's extremes and the largest junction current at band
       0, the band nearest 800 MHz and band 31, steady and after enable, and across the
       carry into band bit 4 both ways; row ``plate_margin`` of our own. Steady plates stay
       within 0.2 V of the rails, but the carry still dips 0.38 to 0.42 V below ground for under a nanosecond, and 0.33 to 0.49 V at the four crossings (pending).
   * - S2
     - The model's block runs were taken while the ring still recovered from enable.
     - serious
     - Settled block runs with a walk back (x, y, x).
     - Open. The tied plates settle within two reference cycles of enable (``band_settling``), which
       removes most of the recovery the block runs saw.
   * - S3
     - The ring's response to a new code was not measured, and the model steps at once.
     - serious
     - A fine step period by period and the dither at 1/2, 1/4 and 1/16 against static
       codes.
     - Open. The tt miss of the previous landing, first read as a pattern effect, came from
       the bench's pull-in (S4); the fine step's period-by-period response is not yet
       measured.
   * - S4
     - The transistor run could not show lock at tt and ss_hot, for reasons in the bench.
     - blocking
     - Uniform T/100 step with no breakpoint grid, the hold run at the lock phase, a
       deliberate start error of 15 ps pulled in at Kp 1, 1/2 and 1/4 LSB for four
       decisions each, 20 judged cycles, no repeat or prediction. The settling run's
       behavioural ring draws 1 ps edges, so that its divider edges fall on their events.
     - ``tests/test_loop_figures.py`` (wrong-sign loop, healthy loop 15 ps off, preset
       1.5 Kp off, carrier 0.1% off, the plan's shorter pull-in left off phase); the
       ``loop`` bench in CI: locked at tt, ss_hot and ff_cold. About three quarters of the
       0.36 LSB speed-up was the breakpoint grid. ``model_agreement`` stays open (43.1% at
       tt), because the model and the settling run part at single decisions near the
       threshold (doc/notes.md).
   * - S5
     - Every band hop dropped the loop into the 16 LSB coarse gear.
     - blocking
     - Re-entry gear at a measured step, request and grant, hop deviation printed.
     - Open.
   * - S6
     - The first hop's step was wrong at ss_hot, and a measured step was reused across
       carry boundaries.
     - serious
     - A measured step per boundary crossed.
     - Open.
   * - S7
     - ``lock_time`` scored the first assertion of lock.
     - serious
     - A start counts at the lock that then holds 2000 cycles with one divider edge a cycle;
       a 384-cycle coarse hold after a search.
     - ``tests/test_logic_harness.py`` (scorer); the ``model`` bench's case with the ring
       0.5% fast at first lock must show one false lock and a later lock, or the bench
       stops. ``lock_time`` reads 20.02 µs at every corner.
   * - S8
     - Fine gear slews under the ring's flicker wander, and the linear estimate cannot see
       it.
     - serious
     - A time-domain loop with the logic's filter bit for bit over 2^20 cycles. The fine
       default is now Kp 1/8 and Ki 1/1024, the least jitter with the ring's noise raised
       3 dB at the worst corner; ``rj_rms_ps`` takes the larger estimate.
     - ``tests/test_time_jitter.py``, ``make fine-gains``; ``model`` bench: 2.04, 2.68 and
       1.80 ps (2.29, 2.96 and 2.08 ps at +3 dB). The linearised bandwidth at that gain is
       7 to 9 MHz, not the 0.7 to 2 MHz the plan expected (doc/notes.md).
   * - S9
     - The logic bench's corner fits were copied from an older ring.
     - serious
     - ``make logic-fits`` writes them from ``model`` bench runs with the commit and the
       ``dco`` netlist's hash; the gear-shift cases start from five counts of the search's
       last window less its last step.
     - ``tests/test_logic_fits.py`` fails on a stale hash; the logic bench's 18 gear-shift
       cases pass at every corner.
   * - S10
     - CI's cost left no room for the monitor, the flow and the drawn ring.
     - serious
     - A uniform step and a short wait after enable, settled block runs, every bench at its
       budget line.
     - Partly. The loop bench costs about 13 CPU minutes a corner, ``ring`` about 15 s a
       sample and ``model`` about 5 minutes a corner, inside their lines; ``dco_bands`` took
       305 to 319 s against its 5 minutes in the CI run of dd878c5, and its records and band
       walk set that floor (README, doc/notes.md). The band-bit fault is a ``[[fault]]``
       of CI and must fail ``band_step``.
   * - S11
     - CI's verdict depended on the machine's load.
     - serious
     - Every bench's measured CPU under half of its time limit; ``signoff/pending`` and the
       README's figures from a clean-clone run of the landing.
     - The clean-clone CI run in the README; the ``loop`` limit is 100 minutes.
   * - Minor
     - The bench copy of ``sky130_fd_sc_hd__buf_2`` had no junction areas, and the
       sequencer's bias wait comment gave 82 ns against 87.8 ns at ss_hot.
     - minor
     - Junction areas and perimeters from the kit's cell netlist; the comment corrected.
     - ``tests/test_loop_session.py``; ``rtl/regs.sv``.
   * - W1
     - No re-entry gear covered a first hop.
     - blocking
     - A first hop takes the design step with the coarse gear's 640-cycle hold and is flagged
       in STATUS; the re-entry gear only at a boundary with a measured step.
     - ``tests/rtl/tb_band_hop.sv``; logic-bench hop cases check the STATUS flag. First hops
       move the lanes 233 to 333 ps in the model's drift runs.
   * - W2
     - A band bit that turns off started with its plates at ground and recovered over
       about 45 ns.
     - serious
     - Off plates tied to their nodes, so a released plate has nothing to recover.
     - ``dco_bands`` row ``band_settling`` of our own: 1, 1 and 8 cycles at tt, ss_hot and
       ff_cold, where 8 is the estimator's scatter on a ring settled within two cycles. The
       ``model`` bench's band-change runs put the whole transient in the first reference
       cycle, up to +36 LSB cycles of phase at 15|16, and the plant carries it in place of
       an immediate step.
   * - W3
     - Request and grant did not fit a refresh, and a refused grant ended in a search.
     - serious
     - ``hop_busy`` from the hop until fine gear returns (513 cycles at a measured step);
       a deadline hop at 90% of the integral's range, flagged in STATUS.
     - Logic-bench cases ``hop_deadline``, ``hop_grant_in_reentry``, ``hop_ratio_change``;
       ``tests/rtl/tb_band_hop.sv``.
   * - W4
     - The loop bench and CI were still over budget.
     - serious
     - The waits after enable measured, the sequencer's waits a register field (WAIT).
     - ``tests/rtl/tb_wait.sv`` and the logic bench's ``short_waits`` case; the loop
       bench writes WAIT (bias wait 10 cycles) before CTRL and measures
       ``wait_after_enable_cycles`` (5, 7 and 5); CI's total is in the README.
   * - W5
     - ``lock_time`` could leave out a failed start.
     - serious
     - A false lock is scored at its later lock and counted.
     - Row ``false_locks`` of our own (0 at every corner); the ``model`` bench's false-lock
       case.

Review of the loop on transistors and of the layout plan
--------------------------------------------------------

The clean-clone CI run of 7f73368 was read cycle by cycle (T1 to T6), and the layout plan
before any drawing (T7 to T11); T12 and T13 were found later in the same review, and T14 in
a reading of the datasheet against the README. T2 to T5 wait until the specification is
built, because the drawn ring changes the transients they rest on, and stay listed in
``signoff/pending`` under ``hop_deviation``, ``crossings`` and ``plate_margin``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - ``model_agreement`` read 43.1, 16.8 and 27.7%, because the settling run's step of
       4 fine LSB is only four dither carries tall and the first zero crossing and last
       entry into the band move with single carries.
     - serious
     - A 12 LSB step in forced fine gear, and ``step_error_pct`` from the mean recovery
       rates to 50% and 90% on 8-cycle centred averages (rates, not times, T11). The old
       figure is printed as ``step_crossing_error_pct``, beside the rms difference over the
       response and the model run from the transistor run's own start.
     - Row ``model_agreement``; ``tests/test_loop_figures.py`` and
       ``tests/test_step_model.py``: one carry moved by a cycle changes the figure by under 5
       points, and Kp 30% high and low, Ki held, read over 20% from the bench's start. Over
       all 48 presets four such models read 17.8 to 19.8%, which the notes list as a
       weakness of the figure.
   * - T6
     - ``band_step`` reads 0.513 of the fine span at ss, 1.71 V, −40 °C, because the trim's
       span falls to 15.1%.
     - serious
     - The bank and trim are resized from the drawn ring's extracted gain, and
       ``dco_bands`` is run again at the four crossings on the extracted ring.
     - Still open. The drawn ring runs at 0.45 of its bare schematic (``dco_top``, notes),
       so the resize waits for a floorplan with far less wiring on each node; listed under
       ``crossings``, ``ring_layout`` and ``riedge_dco:spec:drawn_range_high``. The second
       cut draws each bank row's switches under its own units, which made the extracted band
       steps even (2.3 to 4.1% at tt against 0.16 to 6.4%, static runs in the notes).
   * - T7
     - ``dco_bands`` probes the plates as ``xip.xdco.xbN.sK`` and the switch junctions by
       device, which the flat, renumbered extraction does not have.
     - blocking
     - The ``dco`` instance at the deck's top level on one line, plate voltages only, and
       the junction currents only from a schematic run.
     - ``tests/test_dco_bands.py`` (deck structure, probes, both views through ngspice);
       the schematic run of the notes gave at most 0.21 nA of forward junction current.
   * - T8
     - The band-bit fault edits only the band bank's schematic, so it goes blind once the
       drawn ring is simulated.
     - serious
     - The patch swaps the same gates in the schematic and in the layout script, and its
       build remakes both.
     - Fault ``band_bits_swapped`` in ``signoff/riedge.toml`` (caught by ``band_step`` on the
       schematic in CI); the patched schematic and patched layout match in LVS, checked
       again with ``signoff extract`` after the bank's switches moved under their units. It
       is caught on the drawn ring only once the layout key is in, which is still to come.
   * - T9
     - ``magic::gencell`` clamps a MIM side below 2.00 µm to 2.00, so a half-size unit of
       bit 4 moves the bit by 0.58% and passes LVS's 1%.
     - serious
     - The layout script stops when gencell returns other sizes than it asked for, and
       the fault halves a low bit by its unit count.
     - ``layout/dco.py`` compares every device's parameters with the request, and
       ``tests/test_layout.py`` asks a 1.5 µm unit and must see it stop; fault
       ``band_unit_missing`` (bit 1 of node 3 with one unit of two) fails LVS in
       ``signoff/riedge_dco.toml``.
   * - T10
     - The logic fits' staleness test hashes the schematic netlist of ``dco``, which layout
       polish does not change.
     - serious
     - The hash takes in the layout script as well once the configuration simulates the
       drawn ring.
     - ``tests/test_logic_fits.py``: the script changes the hash only when the
       configuration has the ``dco`` layout key, and a missing script or a garbled
       configuration fails.
   * - T13
     - ``make loop`` ended in ``Error 1`` on a clean clone and copied no plot, because
       ``signoff sim`` exits non-zero on an unmet row.
     - serious
     - The target copies both plots, fails only when the bench wrote none, and prints a
       missed row plainly.
     - ``make loop`` (the README's main command); CI's ``signoff run`` still judges the
       rows.
   * - T12
     - The sampler's sweep ran at a 50 ps maximum step, and at tt a point 9 ps past the
       threshold decided early, so the aperture read 9.48 ps.
     - serious
     - A uniform 4 ps step, a fifth of the latch's shortest regeneration time constant,
       checked by the bench at every corner, and the model and logic fits refitted.
     - ``tests/test_model.py`` (known answers, out-of-order and garbled sweeps, the
       regeneration check); a run at half the step agreed within 0.05 ps at each corner
       (notes). Threshold 91.96, 107.36 and 73.52 ps with a 1 ps aperture.
   * - T14
     - The datasheet called the ring undrawn, mixed two CI runs' figures and omitted first
       hops that slip.
     - minor
     - One clean-clone run for every figure, the extracted band-0 range, the slip stated.
     - The datasheet and the README.
