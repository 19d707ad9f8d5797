Design review
=============

The plan was reviewed before design work by readers who had no part in it, working concrete cases by hand and with small numpy sums. A second reading of the plan and the specification added three cases (S1 to S3). A reading of the first transistor lane (its netlists, sign-off logs and stored waveforms) added six more (L1 to L6), a reading of the trained lane with the detector deck run at fixed phases added T1 to T6, and a reading of the repaired detector, offset DAC and loop filter, by a reader who had only the specification and the changed netlists and ran its own fixed-phase decks at every corner, added D1 to D6. A reading of the corners and the offsets, with fixed-phase points in traffic and the PD latch's held output at speed, added P1 to P7, and a reading of the new PD latch and phase sum by a reader who had only the specification and the changed netlists, with its own decks at tt, ss_hot, ss_cold and ff_hot, added Q1 to Q5. A reading of the ring's low range by a reader who had only the specification, the changed netlists and the sequencer, with its own ring decks at the crossings and the locked corners, added G1 to G4, and a reading of a trial linear summer and smaller DAC, which was not kept, added U1 to U4. A reading of the bleed resistors on the range pair's nodes, by a reader who had only the specification and the changed netlist, with its own ring decks over 20 ns at ss_hot, tt, ss_cold and ff_cold, added B1 to B4. Each row below gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. Rows marked *not built yet* are covered by entries of the pending list until their part exists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - QPD polarity taken from C0 gives a 25/75 beat whose edge coincides with the PD's, and the FD pushes the same way for both signs of frequency error.
     - Serious
     - QPD polarity from its own latch pair on C135 (QPOL), so that sign(C45)·sign(C135) is a 50% beat in quadrature with the PD.
     - ``fd_dc`` in the ``blocks`` bench at every corner: FD output at +3%, +6%, -3% and -6% (rows ``fd_sign_3pct`` and ``fd_sign_6pct``). The model's fit refuses an FD that is not odd in the frequency error (``fit.fd_fast_sign``), the model asserts that the FD pulls towards the data rate, and rows ``lock_from_fast``/``lock_from_slow`` run the model from 6% fast and slow at every corner. The ``fd`` bench runs the detector with the summer as its load at +/-3% and +/-6% and checks that the summer current pulls the ring towards the rate (rows ``fd_pull_3pct`` and ``fd_pull_6pct``). The fault ``summer_fd_crossed`` crosses the FD inputs of the summer and must fail ``fd_pull_6pct``, and the fault ``epd_c0_crossed`` crosses the c0 inputs of both EPD latches, which turns the polarity and with it the FD over, and must fail the same row.
   * - R2
     - Stacked latches driven from one common mode leave the lower pairs near Vds = 0 at 0.665 V, and the detector latch no longer switches its tail.
     - Serious
     - Two levels about 0.12 V apart, ``data_shift`` for the detectors, separate sampler-clock buffers, and lower-level inputs for pol_mult and fd_mux.
     - Row ``stack_headroom`` (``blocks.stack_headroom_mv``) at every corner.
   * - R3
     - A fixed bench current through loads at res_scale = 1.2 raises the swing to 0.36 V and leaves 5 mV of headroom at the slow corners.
     - Serious
     - R-referenced tail currents (``vbn``) and a constant-gm line (``vbgm``) for the detector latches.
     - Row ``stack_headroom`` at ss_hot and ss_cold, and the bias bench's I·R check over the corners.
   * - R4
     - The transistor lane cannot settle in 32 bits from an arbitrary ring phase, and a noiseless transient may not start a balanced ring.
     - Serious
     - Initial conditions on the ring from a snapshot of the running ring, the band, centring code and filter voltage that rx_logic finds on the model at the corner, and a driver start that places the first data edge at the detector on the model's lock phase, predicted from the pulse response.
     - Rows ``lane_settled`` (``lane.settle_phase_error_ui``) and ``ring_model_agreement`` (``lane.ring_freq_model_error_pct``, the ring run free in the slice at the handed codes against the model) at every corner. The lane prints how far its first edge fell from the model's lock phase (``lane.start_phase_error_ui``).
   * - R5
     - Counting ring/8 against the reference to 0.1% takes 8 us for four windows, so the 3 us lock row cannot be met, and centring removes the offset that the row is about.
     - Serious
     - clk2g through a 2-bit prescaler, two windows, TRACK time-out at twice the lock time, lock time measured on the model from hold release with the centring code overridden.
     - Rows ``lock_from_fast`` and ``lock_from_slow`` (``blocks.model_lock_fast_us``, ``blocks.model_lock_slow_us``): the model from hold release with band and centring overridden 6% off, at every corner. The logic bench prints the declared-lock latency (``lock_latency_fast_us``, ``lock_latency_slow_us``) in its cases ``lock_fast`` and ``lock_slow``.
   * - R6
     - A DAC code near full scale during TRACK outweighs the FD and runs vctrl to a rail.
     - Serious
     - The sequencer forces the DAC to zero outside LOCKED and clears it on loss of lock.
     - Logic-bench cases ``dac_before_start`` (+31 written before start, DAC outputs zero on every TRACK cycle, ends LOCKED) and ``loss_at_minus31`` (forced loss of lock at -31, DAC cleared, ends LOCKED). The fault ``dac_in_track`` applies the DAC in TRACK and must fail ``logic_bench``.
   * - R7
     - Ideal capacitors setting the ring's delay move the frequency by x0.69 to x1.56 over the R and C spread, beyond the band table.
     - Serious
     - The ring's delay is set by device capacitance (MOS loads and varactors) and a tail current derived from ``vbn``.
     - Row ``ring_band_margin`` (``blocks.band_margin``) at every corner. The doubled-wire-load rerun of the band table is not built yet.
   * - R8
     - The bathtub taken from one locked sampling phase leaves out the recovered clock's dither and pattern wander.
     - Serious
     - The bathtub takes the model's sampling-instant distribution with the loop running, and the eye target at the slow corners is 0.72 UI.
     - Row ``horizontal_margin`` (``blocks.model_margin_ui``): the bathtub takes the model's sampling instants over 4096 bits with the loop running, besides the pulse-response ISI, 0.01 UI rms random jitter and the ring's phase noise from ``.noise`` shaped by the loop.
   * - R9
     - A missing reference stops the sequencer without a FAIL.
     - Minor
     - A watchdog on the word clock with cause NO_REF.
     - Logic-bench cases ``no_ref`` (reference stopped in LOCKED) and ``no_ref_track`` (stopped in TRACK): fail with cause NO_REF within the watchdog's count, no unknown output.
   * - R10
     - All-zero data from a stuck deserialiser passes a self-synchronising checker.
     - Minor
     - An all-zero or stuck checker state counts as loss of sync.
     - Logic-bench cases ``stuck_zero`` (never LOCKED, TRACK time-out, never in sync) and ``stuck_locked`` (stuck after lock, every bit an error).
   * - R11
     - The PD linear region rests on a regeneration gain that moves with temperature.
     - Minor
     - Constant-gm bias for the detector latches and a degenerated regeneration pair whose gain is set by a resistor ratio.
     - ``make pd-ratio`` sweeps the regeneration-to-sample ratio (0.2, 0.3, 0.4) at ss_hot and ss_cold and records it with its generator, and rows ``pd_linear`` at ss_hot and ss_cold.
   * - S1
     - In lock C45 and C135 have opposite signs at both kinds of boundary, so the quadrature product is low, and an FD passed while Qq is low keeps driving vctrl at the lock point.
     - Serious
     - fd_mux passes the FD state only while Qq is high and gives a balanced zero while Qq is low, with the FD sign derived again by simulation.
     - ``fd_dc`` runs the complete detector at +6%, -6% and in lock, and row ``fd_zero_at_lock`` holds the FD output at lock to 10 mV. The detector bench reads the FD output voltage, not its current into vctrl. With a balanced FD input the summer's bench gives its own offset, at most 2.8 uA over vctrl 0.20 to 0.50 V at every corner.
   * - S2
     - The horizontal margin row leaves out the skew between the detector's sampling of the ring and the samplers' sampling of the data, whose apertures add.
     - Serious
     - The samplers' effective sampling instant relative to the data crossings at DAC code zero, measured on transistors at each corner, becomes the mean sampling phase of the bathtub.
     - ``sampler.sampling_instants`` measures the even and odd samplers' own sampling instants on transistors at DAC code zero at every corner (``blocks.sampler_sampling_sample_even_s``, ``sampler_sampling_sample_odd_s``), and the model's bathtub places each sampler at its own instant (``blocks.model_budget_even_margin_ui``, ``model_budget_odd_margin_ui``; row ``horizontal_margin`` takes the smaller).
   * - S3
     - Loss of lock from checker errors clears the DAC in the middle of a margin scan and makes payload data look like a failed link.
     - Serious
     - Loss of lock is defined by consecutive out-of-range frequency windows only, and a loss during a scan aborts and flags the scan.
     - Logic-bench cases ``payload`` (random data after lock, errors count, stays LOCKED), ``scan_edges`` (errors at the end codes, both edges found, lock kept) and ``scan_loss`` (forced loss of lock during a scan: aborted, flagged, DAC cleared, back to LOCKED).
   * - L1
     - The ring phases reach the detector and samplers at about half swing at ss_hot (c90 0.35 Vppd, s0 0.29 Vppd in the lane), while the detector and sampler benches drove ideal 0.6 Vppd sines, so the PD, FD and sampler figures were taken with 1.7 times the real phase amplitude.
     - Serious
     - phase_buf limits: two low-current gain stages sit ahead of the output stage. The detector and sampler benches drive real phase_buf cells from sines of the ring stage amplitude and common mode through the ring stage's source impedance, as the loaded ring gives them at the corner.
     - Row ``phase_swing`` (``blocks.phase_swing_min_vppd``, every phase at every band and trim point of the ring table, every corner). ``pd_linear``, ``fd_sign_3pct``, ``fd_sign_6pct``, ``fd_zero_at_lock`` and the sampler's part of ``stack_headroom`` are measured from the real phases.
   * - L2
     - The PD's saturated mean output (51 to 81 mV) drives the summer's pair to 0.40 to 0.66 of its current, so the loop runs near 14 to 19 MHz with a damping of 0.48 to 0.51, the ss_hot lane sits 0.13 UI off lock, and the DAC's full scale outweighs the PD above about code 14.
     - Serious
     - A gain stage ahead of the summer's PD pair, fed through an R-C that averages the PD output over about two UI so that the stage does not clip its ripple, and a DAC whose full scale is 0.65 to 0.76 of the saturated PD current, both from vbn. The loop's PD gain is taken from the summer current in the detector sweep.
     - Rows ``dac_to_pd_ratio`` and ``loop_damping`` (``blocks``, every corner), and ``lane_mean_phase`` (``lane.phase_offset_abs_ui``, every corner).
   * - L3
     - Mismatch in the summer (4-fin pairs, undegenerated mirrors) gives about 4.5 uA sigma of offset current against a PD reach of 4 to 10 uA, a static phase offset of roughly 0.07 UI sigma.
     - Serious
     - A 256-fin preamp pair, a 128-fin PD pair, a degenerated FD pair and 256-fin mirrors with source resistors.
     - Row ``loop_phase_offset`` (``blocks.loop_phase_offset_3sigma_ui``, every corner): 32 seeded dies of the summer, the FD mux and the offset DAC at lock, |mean| + 3 sigma of their offset current over the PD gain in traffic, at most 0.05 UI. At ss_hot and ss_cold the bathtub takes that offset and the sampler's 3-sigma offset from the same corner (``model_margin_ui``). The ``mismatch`` bench draws the samplers and the detector latches at every corner (rows ``sampler_offset`` and ``detector_offset``).
   * - L4
     - The slice's free-running ring sits 0.52% off its own ring table at tt (0.3% at ss_hot), more than ``ring_model_agreement`` allows, so a lane started at the model's settled vctrl starts off frequency.
     - Serious
     - The cause is the integration, not the loads. Gear at a 4 ps step runs the ring 0.37% slower than 1 ps steps and the table ran trapezoidal, so the table now runs the lane's method and first step setting, with its retry ladder. A fixture of the slice's own cells moved the frequency by under 0.005%, and the table keeps stand-in loads matched to it (``ring.fixture_check``).
     - Row ``ring_model_agreement`` (``lane.ring_freq_model_error_pct``, the slice's free-running ring at the handed codes and vctrl against the model, every corner). ``ring.slice_check`` compares the table with the slice itself (-0.040% at tt, -0.033% at ss_hot, runs outside CI).
   * - L5
     - The even and odd data edges meet the ring 0.07 to 0.12 UI apart in the first lane, and one sampling phase in the bathtub hides that.
     - Minor
     - Each sampler's own sampling instant is measured and carried into the bathtub, and each sampler gets its own margin.
     - ``blocks.model_budget_even_margin_ui`` and ``model_budget_odd_margin_ui`` under row ``horizontal_margin``. The lane prints ``even_odd_phase_ui`` over the checked bits.
   * - L6
     - Tracking was shown only by runs outside CI (the PD crossed at the summer gave 31 errors, a start 0.15 UI off lock pulled in within about 10 ns).
     - Minor
     - A pull-in case kept as two rows of the project.
     - Row ``pull_in_model`` (``blocks.model_pullin_ns``, the model from 0.15 UI off its lock phase to within 0.05 UI, every corner) and row ``pull_in_agreement`` (``lane.pullin_model_error_pct``, the tt lane from 0.15 UI off its own mean phase against the model).
   * - T1
     - The PD latch leaks while it holds at the hot corners (9.2% of the tail at ss_hot, 7.0% at ff_hot, 10.6 to 16% in the EPD latches), so its held level integrates c90 over the UI, its own sampling offset is +24 ps at ss_hot, and the lock point moves with the data pattern (+4.8 ps with alternating data, -5.2 ps with PRBS7 at ss_hot).
     - Serious
     - Every latch pair takes the data through its own det_buf at 0.57 to 0.75 Vppd, and the full-regeneration and FD latches sit on vbn, which does not rise when hot.
     - Row ``latch_hold_leak`` (``blocks.latch_hold_leak_pct``, the tracking side's clock current over the tail in hold for every latch kind, every corner, max 1%) and row ``pd_pattern_spread`` (``blocks.pd_zero_pattern_spread_ps``, the PD's zero at fixed phase with alternating data, PRBS7 and PRBS31 through the channel and front end, max 2 ps).
   * - T2
     - The c90 delay stage is an R-C delay (44 fF, 600 ohm, both ideal) that tracks the passives while the data buffer it matches tracks the transistors, which puts the PD's zero from -12.0 ps to +12.3 ps over the corners and the samplers up to 0.1 UI off the eye centre.
     - Serious
     - The PD's phase is c90 and c135 summed 3:4 in four stages of the data buffers' own cell, a fixed share of the period after c90, with no ideal R or C in either path into the PD.
     - Row ``sampling_centre`` (``blocks.sampling_centre_offset_ui``, the even and odd samplers' instants against the centre of the bathtub at DAC code zero, every corner, max 0.03 UI) and row ``horizontal_margin``.
   * - T3
     - The model's PD curve came from 8-UI windows of a walking-phase sweep, which at ss_hot crossed zero four times with 3.4 times the gain of fixed-phase points, and the detector bench took an ideal 0.25 Vppd source, not the lane's data. The model lagged the PD current linearly, while the summer averages the PD voltage and then saturates.
     - Serious
     - The model takes fixed-phase points, each averaged over a whole PRBS7 period of the lane's own data through driver, channel and front end. The summer is modelled as built: its input R-C on the PD voltage, its static transfer, and the rest of its measured lag.
     - Row ``lock_phase_agreement`` (``lane.lock_phase_model_error_ui``, the model's mean phase at code zero against the lane's over the same checked bits, every corner, max 0.02 UI), and rows ``model_offset_agreement``, ``pull_in_model`` and ``pull_in_agreement``.
   * - T4
     - The DAC's full scale was held against the static saturated PD current, while in PRBS7 traffic the weaker side reaches less and 3 sigma of summer offset takes part of it, so the end codes could have no lock point. Damping was taken from the ideal-source gain, and the summer's lag was left out of the loop.
     - Serious
     - The DAC's reference went from 26 to 58 units, and the filter to 360 ohm, 40 pF and 0.2 pF.
     - Row ``dac_to_pd_ratio`` (against the weaker traffic reach less 3 sigma of the estimated summer offset), row ``loop_damping`` from the traffic gain, and row ``loop_phase_margin`` (``blocks.loop_phase_margin_deg``, with the summer's measured lag as a pole, every corner, min 45 degrees).
   * - T5
     - ``stack_headroom`` is set by switches that are meant to be fully on, while tails below Vdsat and the steering leaks of T1 went unseen.
     - Minor
     - The row stays as it is. Beside it every tail is judged in every logic state of its cell, and the steering share has its own row (T1).
     - Row ``tail_headroom`` (``blocks.tail_headroom_mv``, every tail current source in every state, every corner, min 20 mV), and the third ``stack_headroom`` attempt in the design failures.
   * - T6
     - A clean-clone run of the sign-off took 88 of the 120 minutes that a run may take, with the lanes falling through the retry ladder, a design sweep in the blocks bench and the FD fault rerunning the whole blocks bench at five corners.
     - Serious
     - Every bench prints ``cpu_min`` and the CI prints its wall time. The ratio sweep is the ``pd-ratio`` make target. The summer fault is caught by the short ``fd`` bench. At doubled wire loads the lane leaves out the DAC segment and the blocks bench runs only the ring and the PD sweep, since no row there reads the rest. The deserialiser starts on a stored word, and the lane's fit leaves out the ideal-source sweep and the lock run.
     - The wall time of the clean-clone run of ``.ci/run``, stated with the results.
   * - D1
     - The PD's zero at fixed phase still moves with the corner, from -7.6 ps at ss_cold to +3.3 ps at ff_hot on a 32-bit pattern (10.9 ps, 6.4 ps between ss_hot and ss_cold). The c90 and c135 sum holds its share of the period within 1.3 ps hot to cold, so the rest lies in the PD latches on vbgm, whose tail moves from 108 uA cold to 150 uA hot at ss and whose gain at the detector output spreads from 1.4 to 10.5 mV/ps.
     - Serious
     - The PD latches moved to vbn in their own cell, and the summed phase is now linear with a delay of gate capacitance (P4, P5, Q2). The PD's PRBS7 zero lies within -0.8 to +2.7 ps of the c90 crossing over the corners in the clean-clone run on e868205.
     - Rows ``sampling_centre`` and ``lane_mean_phase`` at every corner, and ``pd_pattern_spread``.
   * - D2
     - Code 31 of the offset DAC moves the lock point by about 3 ps at ss_hot (2.9 uA against about 1 uA/ps), so the margin scan cannot reach an eye edge on transistors, whose edges lie about 34 ps from the centre.
     - Serious
     - The DAC's scale is held by ``dac_to_pd_ratio``. A step of the lock point by the weights of the summed phase stages, set from a register, would move it by a fixed share of the period without working against the PD's reach. Not built.
     - The logic bench's ``scan_edges`` case on a closed eye and ``scan_open`` and ``scan_open_wide_dac`` on the model's own eye, and the margin scan against the transistor lane, *not built yet*.
   * - D3
     - The PD latch holds with up to 1.24% of its tail in the tracking side at ss_hot when read at the end of a long hold (0.46% mean), and the EPD latch up to 0.92% at ff_hot, against the under 0.5% that the detector's comment gave.
     - Minor
     - The comment follows the measurement. The data buffers that limit (D4) would also lower the peak.
     - Row ``latch_hold_leak`` at every corner (the leak bench reads each state after 1 ns).
   * - D4
     - The 24-finger data buffers do not switch their tails fully: their on side runs in deep triode and the off side keeps 3.3% (ss_cold) to 13.5% (ff_hot), so their output follows the input amplitude and their delay moves by 1.2 to 1.3 ps between 0.25 and 0.45 Vppd data.
     - Minor
     - Fewer pair fingers or a smaller load, so that the buffers limit. Not changed.
     - Row ``pd_pattern_spread``. The lock point against the data amplitude has no row yet.
   * - D5
     - The PD latch's sample pair sits 4 to 17 mV below Vdsat while tracking near the zero at ss_hot and ff_hot, because the summed phase's common mode is high (0.567 to 0.623 V).
     - Minor
     - About 50 ohm of drop on the summed stages. Not changed, since the linear region holds (10.7 ps at ss_hot).
     - Row ``pd_linear`` at the slow corners, and ``stack_headroom``.
   * - D6
     - The ring phases are loaded unevenly (gate fins a side: c135 216, c0 and c45 120, c90 96), which on a 1 kohm source put c135 35.3 ps after c90 instead of 31.25 ps.
     - Minor
     - Dummy gates on c90, c0 and c45. Not changed.
     - The ring table's fixture now carries the detector's own buffers and latches, taken from its netlist, so ``ring_model_agreement``, ``phase_swing`` and the detector bench's phases see this load. A row on the phase spacing is *not built yet*.
   * - P1
     - In PRBS7 traffic the PD voltage keeps rising out to -102 and +94 mV, 31 ps before and 47 ps after its zero (tt), but the summer's current clips at -18.4 and +19.1 uA within 7 to 8 ps of the zero. Code 31 of the DAC moves the lock point 1.5 ps, and even a DAC as large as the summer's reach would stop at 0.06 to 0.09 UI, far short of the eye edges.
     - Serious
     - A summer whose current follows the PD voltage out to its peak, with the loop gain restored by its scale, and a DAC sized to it, so that the lock point moves at least 0.20 UI each way. A first attempt (one degenerated pair, no preamp) reached 0.015 to 0.102 UI and was not kept (U1 to U4). Not built yet.
     - Row ``dac_phase_reach`` (``blocks.dac_phase_reach_ui``, pending at 0.006 to 0.040 UI), ``model_offset_agreement`` at end code +31, and the logic bench's ``scan_open`` and ``scan_open_wide_dac`` cases, which report the range run out on both sides of the model's open eye.
   * - P2
     - A +5 mV threshold shift on the regeneration device Nrp of both PD latches (1.4 sigma for its 18 fins) moved the PD's zero in PRBS7 traffic from +2.0 to -10.2 ps at tt, because the regeneration pair's DC imbalance in hold outweighed the held signal (balance point 8 times the shift).
     - Serious
     - The PD latch is its own cell (``pd_latch``) on vbn: an lvt 180-fin sample pair, a 54-fin regeneration pair held under a hold gain of 1 by source resistors, and gate capacitance on the outputs. With a 4 GHz alternating clock each device moves the balance point at most about 1.07 times its shift (Q1 gives the PRBS7 figure).
     - Row ``detector_offset`` (the ``mismatch`` bench's PD draws, by bisection) at every corner, and the PD draws in ``loop_phase_offset`` and in the slow corners' bathtub (``horizontal_margin``).
   * - P3
     - The mismatch bench's servo (gain 1/9 over 24 cycles, 0.05 mV settling test) reported slow convergence as "no balance point", so its PD figure was a lower bound.
     - Serious
     - Each draw's balance point is found by bisection on the mean held output to a 0.25 mV bracket, and a draw with no sign change in range fails the bench.
     - Unit tests of the bisection on a slow monotonic transfer of known zero and on a transfer with no zero (``tests/test_mismatch.py``), and ``detector_offset``.
   * - P4
     - The PD latch's held output clipped at +-73 to +-85 mV with a hold gain that crossed 1 over the corners, and on vbgm its lock point followed the constant-gm line's 45% rise when hot (PRBS7 zero +2.0 ps at tt, +11.6 ps at ss_cold).
     - Serious
     - PD latches on vbn, with a hold gain of 0.77 to 0.92 at every corner.
     - Rows ``sampling_centre``, ``lane_mean_phase`` and ``pd_pattern_spread`` at every corner.
   * - P5
     - The c90 and c135 sum of limiting stages crossed on c135's own crossing, with a 20 ps plateau at about -30 mV before it, so it did not interpolate.
     - Serious
     - Four linear ``phase_sum`` stages on c0, c45, c90 and c135 with weights near cos(psi - phase), which cancel the third and fifth harmonics of the limited ring phases, behind a light filter.
     - Row ``phase_sum_error`` (``blocks.phase_sum_error_ps``) at every corner, and ``pd_pattern_spread``.
   * - P6
     - With slow transistors and fast passives every ring band runs above 4 GHz (band 0 at 4.40 GHz at the middle code), so the band search ends in NO_BAND.
     - Serious
     - A low range: a 256-fin delay pair on each ring output, switched to vss through 32-fin devices by the ``range`` pin, which runs band 0 1.22 to 1.24 times slower. The sequencer goes on into the low range where normal band 0 runs above the rate or would be kept, and BAND reports the range and a kept edge band.
     - The band found at every crossing of ``make crossed`` (``doc/corners.md``), the logic bench's ``low_range`` and ``low_range_no_spare`` cases, and ``ring_band_margin`` at the locked corners.
   * - P7
     - Benches ran two or three simulations side by side inside signoff's parallel jobs, up to 14 ngspice processes on 8 cores, which raised the benches' CPU from 271 to 504 minutes, and the doubled-wire-load lanes started last.
     - Serious
     - Inside signoff a bench runs its simulations one after another (``sim.simulations``), the locked rows list the lanes first, and every lane prints the CPU of its parts.
     - The wall time and the benches' CPU minutes of the clean-clone run of ``.ci/run``, stated with the results.
   * - G1
     - The low range's 8-fin switches made the added capacitance lossy (84 to 130 uS at 4 GHz, 7 to 14% of the load), so the top low bands stopped oscillating at the hot corners (low bands 13 to 15 at ss_hot, 6 to 15 at ss 105 C with 0.8 passives).
     - Serious
     - Switches of 32 fins, with the fixed delay pair trimmed from 549 to 546 fins to hold the normal range within 0.13% at the locked corners. At ss 105 C with 0.8 passives low bands 9 to 15 still die out, for want of gain rather than switch resistance, and the bands kept there and their spares start.
     - A ring point whose swing dies out fails the ring table and counts as unsettled in ``make crossed`` (``ring.sustained``, unit tests in ``tests/test_ring.py``), and ``phase_swing`` at every crossing.
   * - G2
     - The cell's comment gave one slow-down ratio for the low range, which held only near band 0.
     - Minor
     - The comment gives the band-0 and top-band ratios separately.
     - None (reading).
   * - G3
     - Normal band 0 runs below 4 GHz at every locked corner, so CI never runs the ring in its low range.
     - Minor
     - None yet. The low range is measured where the band search would use it, at the crossings of ``make crossed``.
     - ``make crossed`` at the slow-transistor, fast-passive crossings, outside CI.
   * - G4
     - At ss 105 C with 0.8 passives normal bands 11 to 15 do not oscillate (the ring before the low range does the same).
     - Minor
     - None. The band search goes on into the low range there and never reaches them, and a band that dies out no longer passes as a frequency.
     - ``ring.sustained`` in the ring table, and ``make crossed``.
   * - B1
     - At band 15 at ss_hot the bleed resistors cost 5 to 7% of the ring's swing (0.1254 against 0.1176 Vppd at vctrl 0.35 V), where the cell's comment gave about 1%. Near 4 GHz they cost 1 to 2%.
     - Minor
     - The resistors stay at 100 kohm, because the node must settle before the loop closes and 400 kohm took 12.6 ns to come within 1 mV. The comment gives the loss at both ends.
     - ``phase_swing`` at every corner (blocks bench), 0.546 Vppd at ss_hot after the phase buffers.
   * - B2
     - A ring started from a kick still runs 0.21 to 0.26% below its settled frequency at band 8 over its first 1.5 ns, and 3.1% at band 15 at ss_hot.
     - Minor
     - None in the cell. The ring table starts each point on the ring's balanced operating point and its start swings, from which band 7 at ss_hot and band 6 at tt read within 0.03% of their frequency at 6.5 ns, as the ring without the range pair does.
     - ``ring_model_agreement`` in every lane, the free-running ring in the slice against the table.
   * - B3
     - At ff_cold the low range runs band 0 1.250 times and band 15 1.224 times slower, outside the ratios in the cell's comment.
     - Minor
     - The comment gives 1.22 to 1.25 and 1.19 to 1.22. The band table is measured at each corner, so nothing reads the comment.
     - None (reading).
   * - B4
     - The comments gave two settling times for the node (1.5 and 3 ns), and a dip to 0.18 V under vss at ff_cold that the reader's runs did not reach (122 mV settled, 137 mV at start-up).
     - Minor
     - The comment gives 3 to 5 ns to come within 1 mV and 0.14 V.
     - None (reading).
   * - U1
     - On the trial linear summer the DAC's end codes hold only 13 to 22 mV of PD mean at vctrl 0.35 V (0.03 to 0.12 UI), and 2.5 mV at ss_hot with vctrl 0.5 V, because the DAC is sized to the 0.8 rule at ss_hot, where the PD's reach in traffic is a quarter of that at tt.
     - Serious
     - The trial was not kept. A DAC whose unit follows the summer's gain, or a step of the PD's summed phase from a register, is the next attempt.
     - Row ``dac_phase_reach`` at every corner, pending.
   * - U2
     - The trial summer's proportional step I x Rz is 37.6 to 42.8 mV, 2.2 to 2.8% of the ring's frequency against the 0.5% of the loop's budget, which scales the bang-bang dither to about 0.13 to 0.17 UI pp.
     - Serious
     - The trial was not kept. A summer with about a sixth of the current at the same linear range gives 0.35 to 0.48% in the reader's variant.
     - ``clock_jitter`` and ``lane_settled`` in the lanes, and the loop rows at every corner.
   * - U3
     - The trial summer's zero-input current moves with vctrl (+8.6 to -13.2 uA at ff_hot over 0.2 to 0.5 V, 22.6 mV of PD mean), five to seven times the old summer's spread, because its output devices sit at their limits.
     - Serious
     - The trial was not kept. Mirrors of higher output impedance (stacked) halve the spread.
     - ``loop_phase_offset`` at vctrl 0.35 V and ``lane_mean_phase`` at every corner. A row over the vctrl range is *not built yet*.
   * - U4
     - The binary offset DAC is not monotonic under the mismatch rule: the 15 to 16 step has a sigma of 0.98 to 1.67 LSB and goes negative in 16 to 28% of draws.
     - Minor
     - None yet. Unary cells for the upper bits, when the DAC is resized.
     - None yet; the DAC's linearity figures are taken on the nominal die.
   * - Q1
     - Under PRBS7 holds the PD latch's regeneration pair moves the balance point 1.6 to 1.9 times its own threshold shift (0.9 to 1.0 with a 4 GHz alternating clock), so one-device sensitivities give 14.9 mV (ss_hot), 15.5 mV (ss_cold), 16.9 mV (tt) and 17.8 mV (ff_hot) at 3 sigma for the latch, and the mux's input pairs add 5 to 10 mV on the same held level. The mismatch bench clocks the latch at 4 GHz and reads 7.7 to 11.2 mV.
     - Serious
     - Scale the sample and regeneration pairs together, or lower the hold gain further, and widen the PD mux's input pairs. Not built yet.
     - A PRBS7-period draw of the PD latch and mux in the ``mismatch`` bench, *not built yet* (pending item ``pd_offset_in_traffic``). ``detector_offset`` holds the 4 GHz figure.
   * - Q2
     - The summed phase took its filter from ideal R and C, so its delay ran from 18.7 ps (ff_hot) to 40.3 ps (ss_cold) and the PD's PRBS7 zero spread 28 ps over the corners (weights 8:11:7:-1 with the first filter).
     - Serious
     - The filter is a pole of gate capacitance on the shared loads (delay 9.0 to 9.9 ps over tt, ss_hot and ff_cold), and the weights are 3:10:11:6. Fixed after the review, on netlists the review did not see.
     - ``phase_sum_error``, ``pd_pattern_spread``, ``sampling_centre`` and ``lane_mean_phase`` at every corner.
   * - Q3
     - The held level decays with a time constant of about 65 ps at ff_hot against about 200 ps at ss_cold, so the PD gain in PRBS7 spreads 2.4 times over the corners (1.55 to 3.67 mV of output per mV).
     - Minor
     - None yet. The loop rows take the PD gain in traffic at each corner.
     - ``loop_damping`` and ``loop_phase_margin`` at every corner.
   * - Q4
     - The phase_sum inputs load the ring phases unevenly, which moves the phase spacing to 32.5, 29.7 and 29.1 ps at tt (weights 8:11:7:-1).
     - Minor
     - None yet, as for D6. The weights now load c45 and c90 most.
     - ``phase_sum_error`` reads the spacing against ideal sines 45 degrees apart.
   * - Q5
     - The detector's comment on the phase sum gave weights and psi that the netlist did not hold.
     - Minor
     - The comment follows the netlist.
     - None (reading).

The corners that the locked set does not cross were run outside CI with ``make crossed``: each block's shortest bench once at slow transistors with fast passives, fast transistors at the low supply with slow passives, and the two passive crossings at tt (``doc/corners.md``). Slow transistors with fast passives fail: the tails on vbn run 1.25 times their typical current and sit under their Vdsat margin in five blocks, and every ring band runs above 4 GHz, so the band search would end in NO_BAND. The other crossings miss only the stack headroom that the locked corners miss. Both failing cases stand in the pending list. The ``mismatch`` bench draws the samplers and the detector latches at every corner in CI (rows ``sampler_offset`` and ``detector_offset``), and the PD latch's offset in PRBS7 traffic (Q1) stands in the pending list.
