Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working
concrete cases by hand and with small behavioural loop models. No circuit was simulated
in the review. A second reading of the plan against the specification added cases S1 to
S6. Each row names the test or run that covers the finding, or the part still to come
that will. A row whose part is not built yet is listed in ``signoff/pending``.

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
     - Kp and Ki are halved together every 32 cycles, seven times, from 16 and 1/8 to
       1/8 and 1/1024, with 12 fractional bits so that every gain is exact.
     - ``tests/rtl/tb_gear_ctrl.sv``: the schedule reaches Kp 1/8 and Ki 1/1024 exactly
       and a fine-gear decision moves the integral by exactly 1/1024 LSB. The logic-bench
       case from each corner's search residual and the model's cold start come with the
       model and the logic bench (pending).
   * - R2
     - Fine Kp of 1/16 gave a 0.3 MHz bandwidth and 13 to 16 ps of random jitter.
     - blocking
     - Fine Kp 1/8 and a ring of at most -94 dBc/Hz at 1 MHz.
     - The model prints the fine bandwidth beside ``rj_rms_ps`` (pending, with the model).
   * - R3
     - A search window resolving only its own step made wrong, unrecoverable decisions
       and cold lock took 35 to 41 us.
     - blocking
     - Band decisions resolve one band step, a neighbour comparison at 16 LSB, both
       divider edges counted, the divider realigned before tracking.
     - Logic-bench target sweep and the model's cold start (pending, with the search).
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
     - ``tests/rtl/tb_lock_detect.sv`` for the run rule. The slow-drift and out-of-range
       cases come with the logic bench (pending).
   * - R7
     - Unsplit thermometer units unbalanced the ring nodes by up to 5 ps at fine 100.
     - serious
     - Every thermometer unit is split into eight pieces, one on each node, and the binary
       bits are spread alike.
     - The ``dco`` schematic. The ``ring`` bench at the code for 800 MHz and at fine 127
       and 128 comes with the ring bench (pending).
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
     - The drift at fixed codes is in ``doc/notes.md``. The ramps come with the model
       (pending).
   * - S2
     - The edge model carries no ring noise, so the run-length limits set from it would
       declare false loss of lock on a healthy loop.
     - serious
     - The model adds ring noise to the oscillator phase, and the run limits and window
       count are set from its run statistics at every corner, with a long noisy run.
     - The model and the logic bench (pending). The run limits in ``lock_detect`` are
       first values until then.
   * - S3
     - No run started the bias or the ring from discharged nodes, yet the cold-start
       budget assumes both start.
     - serious
     - Start bias and ring on transistors from discharged nodes at every corner and at
       slow-cold, and hand the measured times to the model.
     - Block runs of ``bias`` and ``dco`` recorded in ``doc/notes.md``. A bench of its own
       comes with the model (pending).
   * - S4
     - The monitor's offset, taken from analog nodes ahead of its latch, leaves out the
       latch's own offset.
     - serious
     - In each mismatch sample the duty error at which ``dout`` changes is found through
       the whole monitor, latch included, and reported as the offset.
     - The ``monitor`` bench (pending, with the monitor).
   * - S5
     - Lock could be declared in coarse gear, before the clock is usable.
     - serious
     - Lock is declared only in fine gear, after the shift or with fine forced through
       GEAR. ``cold_lock_us`` is taken at that point.
     - ``tests/rtl/tb_lock_detect.sv``.
   * - S6
     - FINE held an integer and a fractional byte at one address of an 8-bit bus.
     - minor
     - The fractional byte has its own address (10), staged and applied with the integer
       byte; reading the integer byte latches the fraction.
     - ``tests/rtl/tb_regs_fine.sv``.
