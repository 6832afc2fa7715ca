Design review
=============

The plan was reviewed before any circuit existed, by readers who had only the specification and the
plan. A second reading of the plan added the cases marked R2. After the first transistor loop
changed the plan (pump enable, refit loop, doubler pass gates), one more reader who had only the
specification and the changed plan worked cases through it, and added the cases marked R3. The
review of the first loop read the landed netlists, benches and waveforms, with short runs of
single blocks, and added cases 11 to 19. The review of the corners, the logic and the wire-load
work, with a reading of the plan as it changed for the calibration, added cases 20 to 33; the table
holds the cases the calibration's circuits, its logic, the lock detector, the band search, the trim
bench, the loop bench's fit and the jitter estimate's time-domain check answer (20 to 33). What
stays open behind them is in ``signoff/pending`` (``core_ring_offset``, ``trim_saturated``, the sweeps' misses and ``ci_time``). The
failing cases are the readers' hand calculations (R3 also small Python and ngspice calculations on
the kit's models), not bench runs; the bench or row in the last column is what now measures them. Each row gives the case that failed,
how serious it was, what changed, and the bench, row or test that now covers it. A row whose cover
is not built yet says so, and its part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Loop centred on an 8 MHz crossover, while the row is the closed-loop -3 dB bandwidth. With
       100 uA, 6 kohm, 14 pF and 0.9 pF the bandwidth reaches 17.8 MHz at slow.
     - high
     - Filter sized for an 8 MHz closed-loop bandwidth, with Icp made as V/R so that Icp times R
       holds over rscale.
     - ``sliq/loop.py`` sizes the filter. Model bench rows bandwidth and phase_margin on every
       channel at every corner, from the sampled loop at the lock point, with both window ends
       logged.
   * - 2
     - The band search keeps the band just above the target, which can need vctrl outside the
       window (0.27 vdd at typical on channel 12).
     - high
     - A last trial counts band c+1 and keeps the nearer count. Bands span at least twice half a
       step plus one count.
     - Logic bench cases ``band_step_0`` to ``band_step_8`` (target swept from band 4's vmid
       frequency to band 5's, vctrl at lock within 0.30 to 0.70 vdd) and the cold starts of every
       channel at every corner; ``tests/test_logic.py`` for the search's exact bands.
   * - 3
     - Band bank covered transistor spread only. At fast with cscale 0.8 band 15 bottoms out at
       2.81 GHz, and at slow with cscale 1.2 one pair overlaps 2.4%.
     - high
     - Four bits with about 2.8:1 coverage at typical and wide bands, with the overlap rule held at
       each corner with its own cscale.
     - Ring bench at typical, slow and fast: ring_low, ring_high, band_overlap over all 15 pairs.
       The crossings (``make crossings``, 2026-12-23, schematic, doubled wire loads,
       ``doc/crossings.rst``): ff with cscale 1.2 gives ring_low 1.70 GHz, ss with cscale 0.8
       ring_high 3.71 GHz, and band_overlap is at least 39.5% at all four crossings.
   * - 4
     - A one-sided trim slows the ring by 0.67% a code, so code +3 loses lock at slow on the top
       channel.
     - high
     - Complementary trim, qa = 15 + c and qb = 15 - c, so the total trim load is constant.
     - Ring bench at codes -15, 0 and +15, row ``trim_frequency_shift`` (under 0.1% a code).
   * - 5
     - Chopping with a "pair agrees" rule leaves the comparator offset as a dead band, up to 1.9
       degrees of quadrature.
     - high
     - The trim settles in each input order and keeps the midpoint code.
     - Trim bench (each seed's comparator offset beside its code) and logic bench cases
       ``trim_offset_plus_14mv`` and ``trim_offset_minus_14mv``.
   * - 6
     - Complements from the ring's 180 and 270 degree taps turn tap duty error into quadrature
       error (4.5 degrees at 50.5% tap duty).
     - high
     - The doubler takes the 0 and 90 degree taps only and makes both complements from them.
     - ``spice/doubler.sp`` has only the b and d inputs. The doubler bench judges single-cycle duty.
       The trim bench logs each seed's phase-output duties. Case 14 later moved the complements
       to ph180 and ph270.
   * - 7
     - CPU plan short by one to two orders of magnitude (the loop deck carries the 6.5 GHz write
       clock).
     - high
     - Loop run from the preset lock point with a 500 ps phase error, priced on a 50 ns trial.
       The whole transistor loop costs about an hour of CPU a corner (``make lock-full``), past
       the 30 minutes at which the specification allows the two-run form, which serves at every
       corner.
     - Every bench prints ``cpu_s``, and ``make trial`` prices the one-run loop. The loop bench
       runs the two-run form in CI, with rows loop_divide_count and loop_correction_sign on the
       transistor run. The costs are in the design notes.
   * - 8
     - Loss of lock missed when the loop slips by a few percent, since a 32-cycle window never
       reads off by two.
     - medium
     - The count error accumulates from lock, and a drift of two cycles drops locked.
     - Logic bench cases ``ring_pinned_*`` (0.5%, both signs of 1.8% and 3%): loss of lock
       within 2/ε cycles.
   * - 9
     - The lock detector sampled the feedback count on the reference edge that feedback edges meet
       in lock.
     - medium
     - The Gray count is sampled on the reference's falling edge.
     - Logic bench cases ``fb_ref_plus_50ps`` and ``fb_ref_minus_50ps``, and the planted fault
       ``gray_rising_edge`` (the count sampled on the rising edge), which the bench must fail.
   * - 10
     - vctrl held at vmid while bias_gen is off, qa's stages unnamed, only the 0 degree tap loaded.
     - low
     - vctrl goes to vss while en is low, taps are named by stage, and dummies equalise the tap loads.
     - ``spice/loop_filter.sp``, ``spice/ring_vco.sp`` and the ring bench, which loads every tap as
       in the core.
   * - R2.1
     - NAND(b, d) sees the taps directly and NAND(bbar, dbar) one inverter later, so every second
       write-clock pulse is late. At 3.25 GHz with an 8 ps inverter single-cycle duty alternates
       between 47.5% and 52.7% while the average stays 50%.
     - high
     - The true inputs pass a delay matched to the complementing inverters, so both NANDs see their
       inputs together. The complements are still made from the 0 and 90 degree taps (row 6).
     - Doubler bench rows ``doubler_cycle_duty_low`` and ``doubler_cycle_duty_high``, on each
       single write-clock cycle. The trim bench must judge single cycles too (pending).
   * - R2.2
     - The band search never counts band 0, and reports band fail on usable end bands (slow,
       channel 13, band 0 at 2.98 GHz at vmid). At band 15 the c+1 trial wraps to band 0.
     - medium
     - When the search ends on band 0, band 0 is counted in the last trial. At band 15 the c+1
       trial is skipped. Band fail is set only if the loop then fails to lock.
     - Logic bench cold starts on every channel and corner (slow channel 13 on band 0, fast
       channel 10 on band 15) and ``tests/test_logic.py`` (band 0 counted, no trial past 15,
       band fail only after the retry).
   * - R2.3
     - A channel write while locked has no sequence. The loop can hold a wrong band outside the
       window and stay locked, or fail to relock with auto-relock clear.
     - medium
     - A channel write clears locked and trim done and reruns preset, band search, lock and trim,
       whatever auto-relock says.
     - Logic bench cases ``channel_change_10_to_13``, ``_13_to_10`` and ``_12_to_12``.
   * - R3.1
     - The refit rests on one gain point (0.95 /V on band 4). The vctrl device is near threshold at
       the bottom of the window, so the gain there can fall below the 0.49 of nominal that 50° of
       margin needs with passives 20% low.
     - high
     - The vctrl device is SLVT, which keeps the gain flattest. The ring bench measured 0.59 to
       1.04 /V across the window on band 4 at typical (0.62 to 1.09 of nominal). The other bands
       and corners are not measured at both window ends yet.
     - Model bench: bandwidth and phase margin with Kvco at both ends of the window on every
       channel's band at every corner, in its log (57.5° and 4.3 MHz at the worst ends). Bands
       that carry no channel are measured at vmid only.
   * - R3.2
     - Only ph0 and ph90 carried the doubler and divider loads, so after trim the 90° to 180°
       spacing comes 0.66 ps short at slow and quadrature reaches 3.7°.
     - high
     - ``sliq_core`` and the ring bench carry a dummy doubler across ph180 and ph270 and a dummy
       first divider cell on ph90, ph180 and ph270, so all four phases see the loads of ph0.
     - Trim bench row ``quadrature``, the worst of all four spacings over 16 seeds.
   * - R3.3
     - pump_en is defined for cold start only. With the pump on during a band trial the PFD's
       average current through the preset path biases the count, and a channel write from 10 to
       13 pins vctrl at the rail.
     - medium
     - The sequencer drops pump_en whenever preset is high or the band or divider code changes,
       and a channel write runs pump off, preset, band search and acquisition.
     - Logic bench: in every cycle of every case pump_en must be low while preset is high or
       the band or divider code has just changed.
   * - 11
     - The ring's single-ended taps run at 57 to 60% duty, so the write clock alternates 136 and
       196 ps cycles at 3 GHz while its average reads 49.5%. The doubler bench hid it behind ideal
       50% sources.
     - high
     - ``tap_buffer`` is a differential-to-single-ended converter (``inp inn out``) that switches
       where the pair crosses, and the band bank was re-centred for its load.
     - Ring bench rows ``ring_tap_duty`` (every phase output within 0.5% of 50% on the channel
       bands and the whole window) and ``ring_wck_cycle_duty_low`` and ``_high`` (single
       write-clock cycles), at every corner. The loop bench's transistor run prints the
       write-clock cycles in lock.
   * - 12
     - The doubler bench was driven by ideal pulses through stand-in inverters, which hid 1.18 ps
       of period split that the real tap buffers and loads give at 3.25 GHz.
     - medium
     - The doubler bench runs the ring bench's deck, so the doubler sees the real ring, tap
       buffers, phase loads and dummies at the lock points of channels 10 and 13.
     - Doubler bench rows ``doubler_cycle_duty_low``, ``_high``, ``doubler_skew`` and
       ``doubler_complement_skew`` at every corner.
   * - 13
     - The trim nulls only the 0-to-90 spacing, so the other three spacings carry the phase
       buffers' mismatch. The spacings close at 3 sigma only for a delay sigma of 0.18 ps a buffer
       and 0.26% between the duties of ph0 and ph90.
     - high
     - Equal loads on all four phase outputs, and input stages of 10 fins. A sensitivity run on
       the 10-fin buffer gave 0.38 ps and 1.4% at 3 sigma, against those limits, and the trim
       bench read 3.8 degrees at typical and 4.9 at slow after trim. Three recorded attempts
       (``doc/attempts``) did not meet the row at every corner: larger input stages cut the random
       part, but the phase outputs' mean duty enters the write clock through the doubler's
       complements from ph180 and ph270, and the trim turns it into quadrature error (5.0 degrees
       at slow). The row stays in ``signoff/pending``; the plan's per-phase trim is not built.
     - Trim bench row ``quadrature`` (worst of all four spacings over 16 seeds, every corner),
       with each seed's phase duties and spacings in its log.
   * - 14
     - The doubler's complement inverters against their matched pass gates split the write-clock
       cycles over corners (49.0 and 51.0% for 3 ps of mismatch at 6.5 GHz).
     - high
     - The doubler takes its complements from ph180 and ph270, which the differential tap buffers
       make at the same crossings as ph0 and ph90. With the ring driving, the worst single cycle
       under mismatch was 1.5% off 50% against 2.6% with the pass gates at typical.
     - Doubler bench rows at every corner, and trim bench row ``duty_cycle`` on single cycles
       under mismatch. The fault ``doubler_complement_nand`` must fail ``doubler_cycle_duty_low``.
   * - 15
     - The PFD had no designed reset delay, and the notes described one.
     - medium
     - Two inverters after the reset NOR, sized for about 30 ps of overlap at fast and cold.
     - Pump bench row ``pump_gain_ratio`` (gain at 2 ps over gain at 20 ps) at every corner, and
       ``static_phase_error``. At the four crossings of the ranges the gain ratio is 1.06 to 1.21
       (``doc/crossings.rst``).
   * - 16
     - The two-run form was justified by a one-run cost measured on older blocks.
     - medium
     - ``make lock-full`` was run at every corner on the repaired blocks and its cost recorded.
       At 2159 to 2691 CPU seconds for the settling plus 30 held cycles, it passes 30 minutes at
       every corner, so CI keeps the two-run form. Both runs use channel 12 at typical, 13 at slow
       and 10 at fast.
     - Loop bench in CI (lock_typical, lock_corners, power, loop_divide_count,
       loop_correction_sign) and the ``make lock-full`` records in the design notes.
   * - 16b
     - The slow preset was typed 10.6 mV below the lock point, and the one-run target stopped on
       its own wall-clock limits.
     - medium
     - Both forms preset at the lock point fitted in the same run, and no run has a wall-clock
       limit.
     - ``make lock-full`` records at every corner.
   * - 17
     - The band search sets band fail on end bands that still lock inside the window (slow
       channel 13 on band 0, fast channel 10 on band 15).
     - high
     - An end band goes on to acquire, and band fail is set only if lock then fails.
     - The loop bench locks slow channel 13 on band 0 and fast channel 10 on band 15, and the
       model bench's cold starts and the logic bench's cases ``cold_start_slow_13_end_band`` and
       ``cold_start_fast_10_end_band`` lock there without band fail.
   * - 18
     - The replica amplifier's bias stack lacked the always-on copy of the enable foot.
     - low
     - The copy is added. The amplifier's bias now reads 9.99 uA against 10.71 uA before.
     - The pump bench prints ``amp_bias_ua`` at every corner.
   * - 19
     - The plan's own runs exceeded a two-core CI.
     - high
     - Averagers start from initial conditions, duty and quadrature are read from waveforms, the
       trim is replayed on per-seed figures, and two short closed trim transients run at typical.
     - The CPU table in the design notes, from the CI run.
   * - 20
     - One trim cannot null both quadrature and the write clock's duty, and cannot reach a
       0°-to-180° error: the write clock's averaged duty is D0 + D180 - (s0 + s180)/T, and the
       single loop left 3.81°, 4.90° and 4.42° at typical, slow and fast.
     - high
     - Five loops through one comparator (Calibration in the design notes): ph180's delay trim on
       0°-to-180°, the ring trim on 0°-to-90° against 90°-to-180° and ph270's delay trim on
       90°-to-270°, all read by the rising-edge ``quad_sensor``; ph180's duty trim on averaged ph0
       against ph180; the write clock's own duty trim on wck against wckb.
     - Trim bench rows ``quadrature`` and ``duty_cycle`` at every corner over 16 seeds, from the
       replay of the five loops (``sliq/trim.py``, ``sliq/calibration.py``) and a transistor run
       at the picked codes; ``make trim-sweep`` on 64 seeds (``doc/sweeps.rst``).
   * - 21
     - The comparator's NAND output latch loaded its two outputs unequally by state: 3.7 mV of
       hysteresis (seed 12, typical), which made the trim_replay miss.
     - high
     - Equal 2+2-fin inverters on both comparator outputs ahead of a NOR latch.
     - Trim bench row ``comparator_latch_states``: the threshold with the latch held high and low
       in every pair and order the loops read, every seed and corner.
   * - 22
     - A restarted trim decided on stale averages: the code jumped to 0 and the comparator
       strobed on the same edge, while the averagers still held the old code.
     - high
     - Every start, rerun and decision leaves ``dclk`` low for 13 cycles (52 ns) before the next
       strobe; the plant's averagers have two 2 ns sections.
     - Logic bench: restarts after a channel write and a relock with nonzero nulls, and a check
       in every case that each strobe comes 32 ns or more after a change.
   * - 23
     - The lock detector checked frequency only. Band 0 at the rail 0.3% short of channel 12 read
       LOCKED 2385 of 4000 cycles with trim done and no band fail, and a ring pinned 3% fast for 40
       cycles after lock relocked one cycle ahead with LOCKED never dropping.
     - high
     - A drift of one cycle either way drops LOCKED and raises LOSS_OF_LOCK. Losses are counted
       from the last fresh start (case 32).
     - Logic bench cases ``rail_short_*`` (band 0 0.1% and 0.3% short at the rail, with and
       without AUTO_RELOCK, must end in BAND_FAIL), ``ring_pinned_plus_3pct_for_30`` and
       ``_for_40`` (loss of lock), and ``ring_pinned_*`` (loss within 1/ε cycles). On a copy with
       the old detector, sequencer and band search 17 cases fail (hand run of the bench,
       2026-12-23).
   * - 24
     - The band search's final trial counted band c+1 again when c had only a 32-cycle count.
       Band step 5: band 4 counted 33 in 32 cycles (66 doubled) and band 5 62 twice, and the tie
       kept band 4, 5.0% fast, over band 5, 3.0% slow.
     - medium
     - The final trial counts whichever band of the pair has no 64-cycle count yet, and none is
       run when the bit 1 and bit 0 trials counted both.
     - The band-step cases assert the band nearer the target from the plant's own frequencies.
       With the lower band forced in a patched copy of RTL and model, band steps 0, 1 and 5 to 8
       fail (hand run, 2026-12-23).
   * - 25
     - The fb counter stayed unknown with ``rst_n`` held low from time zero and no edge: an
       Icarus bench read band xxxx after 500 cycles.
     - low
     - The counter and its samples are reset from an ``always_comb`` copy of ``rst_n``, which
       reaches them with no edge. dout passes two flops on ``clk`` before the trim takes it.
     - Logic bench case ``reset_at_time_zero``: ``rst_n`` low from time zero with no edge, the fb
       counter known before any edge, every output known from the first clock edge. The old
       counter fails it with band unknown (hand run, 2026-12-23).
   * - 26
     - The spec check's CPU left no room for the new loops.
     - medium
     - The loop bench's transistor run steps at the first full feedback period after a 13 ns
       pre-run (38% less CPU at typical and slow, 32% at fast); the trim bench reads its windows
       from the phase outputs' own edges at a 5 ps step and finds thresholds at a 5 ps step; the
       tap trims are stepped at their bits' carries in CI and over every code in
       ``make tap-sweeps``; KLU on the chain's decks.
     - The CPU table in the design notes, from the CI run. Not fixed: the spec check costs about
       270 CPU minutes with the calibration's blocks (``ci_time`` in ``signoff/pending``).
   * - 27
     - The model and the settling run are fitted to the ring bench's deck, whose ring runs 0.15 to
       0.45% faster than the same ring inside the core. make lock-full at slow against the model
       reads 20.6%, over the 20% of model_agreement.
     - medium
     - The cause was the deck's band banks, whose floating nodes started at 0 V and settle over
       20 ns or more, and its 5 ps step against the core's 3 ps. The loop bench's fit and the model
       bench's ring runs start the banks where they settle (-0.10, -0.12 and -0.08 V at typical,
       slow and fast), and the fit and the model's curves run at 3 ps. make lock-full against the
       model read 1.9%, 2.5% and 4.2% (banks at -0.12 V). The fit also reads the ring at its own
       preset, which took fast's offset from -889 to +20 ppm.
     - make lock-full and the compare command at every corner, recorded in the design notes; the
       loop bench's pre-run prints the core ring's offset (``tr_free_run_error_ppm``). The
       +253 ppm at typical in the .ci/run of dbcb921 came from the core's decks starting with
       uic, which leaves the floating bank nodes higher than the fit's operating-point start.
       The core's decks now start the banks lower (``ring.BANK_SETTLE_UIC_V``), and the loop
       bench read -10, -96 and +9 ppm (2026-12-24). Left open: -96 ppm at slow
       (``core_ring_offset`` in ``signoff/pending``). The two-run form's transistor run at slow missed model_agreement at
       20.5% until its pre-run stopped reading the disabled pump's leak as the start-up
       relaxation. The same run read 1.6%, 4.3% and 3.0%.
   * - 28
     - With the write clock's duty trim alone each of its two cycles stays D0 - D180 off, 2.4% at
       3.5σ.
     - high
     - Loop 4: ph180's duty trim (falling edge only) nulls ph0's duty against ph180's, read by the
       sensor in its duty mode, ahead of the write clock's trim.
     - Trim bench: every single write-clock cycle at the picked codes (row ``duty_cycle``), 16
       seeds, and the 64-seed sweep.
   * - 29
     - What lies before the sensor's exchange is common to both orders, and the budget left it out.
     - high
     - The exchange is made of pass gates straight at the phase outputs, two on every channel
       node, and every phase output drives two on-gates in every setting.
     - Trim bench: each loop's sensor error (the spacing its two-order midpoint nulls against the
       phase outputs' own) at every seed, in the log and ``trim.csv``.
   * - 30
     - The trim ranges held the spread but not the comparator's offset in each order.
     - high
     - A 192-fin comparator pair (1.6 mV σ, 5.7 mV at 3.5σ at typical over 16 seeds in hand runs
       of the detector); 6-bit delay and duty trims and a 5-bit write-clock trim.
     - Rows ``tap_delay_step``, ``tap_duty_step``, ``wck_trim_step``, ``wck_trim_range_low`` and
       ``_high``, and ``trim_saturated`` (no loop at an end of its range in either order on any
       seed). trim_saturated is still missed (4 of 16 seeds at typical, 12 at slow, trim bench of
       2026-12-23): the sensor's own offsets after its exchange, which the budget left out, need
       range in each order too. It stands in ``signoff/pending``.
   * - 31
     - The averager's time constant was not tied to the 32 ns wait and the ripple.
     - medium
     - Two 2 ns sections on each of wck, wckb, pa and pb, the selector after them where no current
       flows, and a 1 ns filter at the comparator's gates for the kickback and the ripple of pa and
       pb. Every decision comes 52 ns after the code or selector change before it.
     - Hand runs of the detector (ripple 0.04 to 0.16 mV, a selector change settled to 0.03 mV in
       31.5 ns); ``tests/test_trim.py`` for the decision timing; the closed transients at typical,
       each 52 ns from the logic's change before its decision to the strobe.
   * - 32
     - Three losses within 2 µs could never happen, since requalifying takes 512 ns and an
       auto-relock restart about 2.4 µs. A band 0.1% short at the rail slipped every 4 µs and read
       locked 87% of the time, never band fail, and with auto-relock the search picked the same
       band forever.
     - medium
     - Losses are counted from the last fresh start (ENABLE set in OFF or a CHANNEL write) with no
       time window and across auto-relock restarts and their searches. The second retries the
       alternate band, the third sets band fail.
     - Logic bench cases ``rail_short_*`` and ``three_slips_lost`` and ``_relock``;
       ``tests/test_logic.py`` for the count across CHANNEL, ENABLE, BAND_OVR and a timeout's retry.
   * - 33
     - The jitter estimate's ring sat at the bound of an ideal ring: -96.0 dBc/Hz at 1 MHz from
       3.25 GHz on 1.42 mW of ring supply, a figure of merit of 164.7 dB against the 165.2 dB of
       7.33 kT/P.
     - medium
     - A time-domain check puts seeded channel-noise currents, sized from each ring device's own
       ``.noise`` density at the bench's 16 instants, into the kick-free ring for 150 cycles. The
       timing walk that builds up each cycle is 1.040 ± 0.120 times the estimate's, so the way the
       bench combines the ISF with the frozen-instant noise is not what puts the ring near the
       bound, and the estimate carries no correction. The period jitter of p0 is 1.277 ± 0.052
       times the estimate because it holds 38 fs rms of crossing noise that the ring recovers
       from. Not answered: the BSIM-CMG default noise parameters themselves, which no run here can
       test.
     - ``make jitter-td`` (typical, 2026-12-23, recorded in ``doc/jitter.rst``); the jitter bench
       prints ``ring_fom_db`` beside ``ring_fom_bound_db`` and ``ring_td_ratio``.
   * - 34
     - Later reading: no document said a move of temperature or supply after lock can leave the
       channel out of the held band's reach.
     - low
     - Datasheet, Operating conditions; register map, Loss of lock.
     - No run holds a band while temperature moves.
