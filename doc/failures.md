# Design failures

Each entry gives the symptom, the cause, the fix and the run that showed it. Runs are block benches at one corner unless noted, on the schematic.

## Channel and driver

- **Skin-effect fit gave negative resistors.** A free least-squares fit of the parallel R-L skin branches to resistance and reactance together returned negative elements. Fitting only the resistance with a non-negative solver, on corners three times apart, gave a passive network, and the series inductance takes up the difference (channel fitting script at tt).
- **`.meas` on a differential vector fails.** `.meas` on `v(a,b)` stops with "no such vector". The difference is made with `let` first (channel bench at tt).

## Front end

- **Tail Vdsat far above the budget.** The operating point showed BSIM-CMG vdssat of 143 to 168 mV for an lvt tail at the vbn gate voltage, against 80 mV in the headroom budget. An lvt input pair then needs about 0.3 V of Vgs, which left the tail below Vdsat at the 0.426 V input level. The input pair became slvt at about 2 uA per fin (Vgs near 0.24 V), and the worst CTLE margin is now 37 mV (frontend op bench at ss_cold).
- **pmos instances with a P prefix.** ngspice read them as transmission lines and stopped with "Unable to find definition of model". Every OSDI device takes the N prefix, pmos included (bias bench at tt).
- **Coupling capacitors charged at the operating point.** With the first PRBS bit applied at the operating point, the data_shift capacitors started at a full differential level, and the offset decayed over 20 ns and cut the detector-side eye from 212 to 158 mV. The driver now rests at zero differential until the first bit (frontend eye bench at tt).
- **Slow bias start-up.** The reference divider with 1 pF held the vbn amplifier off for 171 ns. Cref became 0.3 pF, and both lines settle within 260 ns at every corner (bias start-up bench).
- **CTLE sized against a load estimate.** Sized against an estimate of 8 to 16 fins per load, the CTLE peaked at 13 to 24 GHz, so a 30 fF load was added. Against the real neighbour sizes that load pulled the peak to 3.3 GHz and the boost to 5.7 dB, and data_shift lost 12% of its swing through 200 fF. The load capacitor was removed and the coupling became 600 fF with 33 kohm (ctle AC bench at tt).

## Detector

- **Latch did not hold.** Both latches of a pair tracked c90 whatever the data level, because the regeneration-side clock device sat at Vds near 0.1 V and 0.25 Vppd of data split the tail only 2:1. A lower tail current (0.26 mA instead of 0.42 mA) and 64-fin clock pairs give about 10:1 (detector operating point at tt).
- **A failed operating point raised no error.** An op on a bare latch gave node voltages of 1e23 V with no error in the log, because the bistable latch had no nodeset. Latch benches set `.nodeset` (detector op at tt).
- **FD not fully disabled.** With en low the FD output averaged -39 mV, because the vdd-gated device did not take the whole tail from the Qq pair. A 12-fin pmos now shorts the outputs while en is low, giving -4.9 mV (fd_dc bench at ss_cold).
- **PD has almost no linear region.** The PD chain of latch, mux and Gilbert cell limits at every stage and behaves as a bang-bang detector, with 0.45 ps of linear region at tt and 0 at ss_cold. A lower-gain PD path became linear, but the tracking latch leaks through the mux at about 10%, correlated with the polarity, and moved the zero crossing beyond +40 ps. Open (pd_linear bench at tt, ss_cold and ss_hot).
- **Stack headroom, second attempt.** The PD data buffer, the two quadrature buffers and the c90 delay stage were det_mux cells with a fixed select, and the row was set by the delay stage's select switch at -189 to -252 mV (first cut). They are now a two-high buffer cell, det_buf. The row still misses 20 mV at every corner, at -122 to -188 mV, now set by the on side of the second quadrature buffer (qdbuf.Nip at tt, ss_cold and ff_cold, about 60 mV Vds at 0.19 to 0.33 mA with its tail 34 to 43 mV above Vdsat) and by the det_latch pairs (hold.Nrp at ss_hot, track.Nsp at ff_hot). Open (detector headroom op at every corner).
- **Saturated quadrature buffers let the FD state leak.** With the quadrature buffers at drop=540 and rload=770 the FD output at lock was -38.5 mV at ss_hot and the -6% output had the wrong sign (-21.4 mV, as at +6%). At drop=450 and rload=1000 the lock output was still -17.6 mV, because a smaller product swing lets the FD mux select leak the FD state. The buffers went back to full swing (drop=300, rload=1540), which gives -2.1 mV at ss_hot and -5.7 mV at ff_hot, with the on side of both stages in triode (fd_dc lock runs at ss_hot and ff_hot).
- **The lock point moved late with the real phases.** With the c90 stage at cload=24f the PD lock point at the pins was 15.0 ps at ss_hot. 40f gave 6.5 ps and 44f gives 4.7 ps (pd_linear at ss_hot, phases from real phase buffers).
- **The lock point tracks temperature less well.** With det_buf stages the PD lock point at the pins is -11.8 ps at ss_cold and +12.3 ps at ff_hot. The committed buffers, run with the real phases, gave 1.9 ps at ss_cold and 5.7 ps at ss_hot, and the det_mux c90 stage behind the det_buf data buffer gave -1.0, 15.7 and 17.9 ps at ss_cold, ss_hot and ff_hot. A lower output common mode (-11.9 ps at ss_cold) and a larger swing (-10.5 ps) did not help. Open (pd_linear at ss_cold, ss_hot and ff_hot).
- **Time step with the slice's cells in the detector bench.** fd_p3 at tt stopped with "Timestep too small" on `ibias_in` at 5.27 ns after gmin stepping failed at the operating point. The bench repeats such a run at 2 ps and then 1 ps, which fd_p3 at tt and the feed and fd_m6 runs at ff_cold needed (fd_dc at tt and ff_cold).
- **Lower-level buffers cannot meet 20 mV on both devices.** A stage with a lower-level input and a lower-level output leaves about 55 mV, less the two Vdsat, to share between pair and tail. The data buffer's tail is at 8 mV at ss_hot and its pair at -0.9 mV at ff_hot, and no pair width fixes both. Open (detector headroom op at every corner).
- **Detector latches leaked while holding at 105 C.** A hold-leak bench (the detector with the real data_shift in front, stepped through both data signs and both c45 signs, the current of the tracking-side clock device over the tail at the end of each held state) gave 10.0% for the PD latches, 12.5% for the EPD, QPD and QPOL latches and 1.0% for the FD latches at ss_hot, 9.1% and 18.1% at ff_hot, and 0.5 to 5.8% for the full-regeneration latches at tt and the cold corners. The EPD, QPD and QPOL latches took the 0.23 Vppd data straight from data_shift, and the PD buffer gave 0.28 Vppd at ss_hot. A standalone latch needs 0.5 Vppd on vbgm and about 0.4 Vppd on vbn at ss_hot for 1%, because vbgm raises the tail by 45% when hot and pushes the clock pair out of weak inversion. Every latch pair now takes the data through its own det_buf (drop=100, rload=1800, 24-finger pair), the same cell and load as the PD's, and the EPD, QPD, QPOL and FD latches sit on vbn. The worst leak is 0.50% (PD, ff_hot), 0.43% at ss_hot and under 0.01% at tt and the cold corners (latch bench at every corner).
- **Lower-level data buffers could not drive the latch clocks hard enough.** With the buffer output held near the lower level (drop=500 to 700) the on side of the buffer runs into its own tail node, and the clock swing stopped at 0.31 to 0.40 Vppd at ff_hot, where the leak was 1.2 to 3.1%. A smaller drop, a larger load and a wider pair raise the swing: drop=300 and rload=1500 gave 0.74%, drop=100 and rload=1800 give 0.50% at ff_hot (latch bench at ff_hot and ss_hot, pair widths of 16 to 32 fingers).
- **Coupled latch clocks started with an offset.** Buffers at the upper level coupled to the lower level through data_shift cells gave 0.45% or less at every corner, but the detector bench starts its data at a full level at the operating point, so the coupling capacitors held 0.22 V of differential offset for the whole 40 ns run and the PD never crossed zero. The same coupler, sized as an attenuator on c90, loaded the phase buffer down to 0.13 Vppd. Both were dropped (design bench at ss_hot).
- **The lock point lay late.** With the c90 stage made of the data buffers' pair and tail (rload=700, no ideal load) the PD zero at the pins was 16.1 ps at ss_hot and 15.9 ps at ss_cold with alternating data, and 15.8 and 18.6 ps in PRBS7 traffic, so it tracked temperature far better than the -11.8 to +12.3 ps of the loaded stage. The linear region was 4.8 ps at ss_hot and 4.3 ps at ss_cold, and the FD rows held (design bench at ss_hot and ss_cold). The model then put the samplers 0.092 UI (even) and 0.135 UI (odd) after the eye centre (blocks at ss_hot), so the zero had to move about 14 ps early. A stage that delays c90 by that much without an ideal load steepens c90 beyond the linear region, so the PD now takes c90 and c135 summed in det_buf stages on one pair of loads. The PRBS7 zero at ss_hot was +5.3 ps with equal weights in two 24-finger stages, +6.7 ps with equal weights in four 12-finger stages, -4.4 ps with 2:3 in five 16-finger stages and -2.9 ps with 2:3 in five 8-finger stages, and the linear region grew to 7.0 to 9.3 ps (design bench at ss_hot).
- **The samplers sit off the eye centre at four of the five corners.** With c90 and c135 summed 3:4 the PRBS7 zero at the pins is +0.5 ps at ss_hot, -1.0 ps at tt and +7.3 ps at ss_cold, and the model puts the samplers at -0.030 and +0.013 UI from the eye centre at ss_hot, -0.034 and -0.008 UI at tt, +0.018 and +0.062 UI at ss_cold, -0.090 and -0.076 UI at ff_hot, where the zero is -9.4 ps, and -0.037 and -0.025 UI at ff_cold, where it is -2.6 ps (blocks at each corner). Two things spread it. At the summer output the alternating-data zero is -0.9, -8.3, 0.0, -9.1 and -11.1 ps at the same corners, so in PRBS7 traffic the zero moves 7.3 to 8.5 ps late at tt and the cold corners and within 1.4 ps at the hot ones. And between ss_hot and ff_hot the paths themselves part by about 9 ps. We suspect the stages' different operation: the data buffers run with their on side clamped at a large load, the summed phase stages linear at a small one, and the two delays do not scale alike with the fast devices. The PD latches now hold without leaking, and their held level decays through long runs at a rate set by the degenerated regeneration pair. The degeneration does not set the gap: at ss_cold pdrdeg=1500 gave 8.0 ps (PRBS7 zero +11.1 ps) and pdrdeg=900 gave 8.7 ps (+6.3 ps), against 7.3 ps at 1100 (design bench at ss_cold). Open.
- **Stack headroom, third attempt.** A det_latch stacks its load, sample pair, clock pair and tail under 0.665 V at ss_hot. With a 0.3 V swing the low output sits near 0.365 V, and BSIM-CMG puts Vdsat at 0.10 to 0.18 V for these devices (0.16 to 0.18 V for the lvt tails), so the three devices under the load need 0.4 to 0.5 V and at least one of them runs in triode in every state. The hold-leak repair raised the latch clocks to near the upper level (drop=100), which lifts the tail node but takes Vds from the clock pair: lower clock levels (drop=500 to 700) kept about 50 mV more on the clock pair but left 1.2 to 3.1% of the tail leaking at ff_hot. We chose the leak. In the row's own states the detector margin is -148 mV at ss_hot, set by hold.Nrp at 89% of its tail, and -138, -122, -188 and -160 mV at tt, ss_cold, ff_hot and ff_cold (blocks at each corner), and with those states moved to the new clock levels and vbn it is -180 mV, set by pdhold.Nckm at 16 mV Vds (detector headroom op at ss_hot). The tails themselves are a separate figure, and the worst detector tail is the first quadrature buffer's, 22 mV below Vdsat at ss_hot (latch bench). Only a two-high latch, a smaller swing with more gain elsewhere, or a higher supply for the detector can meet 20 mV. Open.
- **PD latch offset under mismatch.** The mismatch bench's 30 seeded draws of the PD latch at tt gave 37 mV sigma of input offset, and 13 of the 30 draws have no input within the servo's reach at which the mean held output is zero. One device at a time shifted by 3 mV moves the input offset by 3 mV for the sample pair, 1.4 times that for the hold-side clock halves and 7 times for the regeneration pair. The degenerated pair holds with a loop gain near 1 so that the held level decays slowly, and that gain multiplies the pair's own threshold mismatch in the held level. In one draw the held output went from -155 mV to +104 mV within 60 ps of hold at -100 mV of input. Open (mismatch bench at tt, PD kind).
- **PD latch offset, first attempt.** A sweep of the PD latch's sizes at the 0.3 width ratio was run outside CI on a branch of b472060 that made the pair's sizes detector parameters (its script and cell parameters were not merged). A weaker hold loop alone did not help: rdeg at 2.2 and 3.3 kohm left 126 and 120 mV at 3 sigma at tt, with more draws that never balance. Scaling every device of the latch with a 20 kohm rdeg, half-width hold devices and 8 fF on the outputs brought it down with the fins: 29 mV at 6 times the fins, 15.4 mV at 8 times with a 32-finger clock pair, and 13.7 mV at 10 times, where it meets 15 mV. That latch puts the PD's zero at the pins about 25 ps early (the design's sits near 0 ps), with 6.5 and 10.6 ps of linear region at ss_cold and ss_hot once the sweep is centred on its own zero. The hold-side clock halves run in triode (31 mV, about 470 ohm each) and bypass rdeg, and the hold loop gain is 1.04 at tt in the design and still 0.95 at 3.3 kohm, which is why rdeg does little. A wider track clock device lowers the offset only by leaking in hold (1.78% at ff_hot with 64 fingers). Moving the lock point by 0.2 UI would undo the phase summing that centres the samplers, and ten times the fins loads the summed phase, so no candidate was taken into the design (PD latch sweep at tt, ss_hot and ss_cold, 30 draws a candidate).
- **PD latch offset, second attempt.** In hold the regeneration pair's threshold mismatch drives a current into the output nodes for the whole hold, while the signal was sampled once, so its share of the mean held output grows with the hold and falls with the sample gain times the output time constant. We sized against that with a sensitivity deck: the PD latch pair with its own data buffer and mux at 4 GHz, alternating data through data_shift, a DC input from the summed phase's Thevenin source (190 ohm, 0.595 V), and one device shifted by 3 mV in both latches at a time. The balance point moves by S times the shift, and S of Nsp, Nrp and Nckn (Nsn, Nrn and Nckm mirror them) with 15 mV over the square root of the fins gives an estimate of 3 sigma. The same deck holds a 4 GHz sine input in phase and in quadrature, whose held means give the latch's own sampling delay, taken before the clock drive's crossing into hold, and an operating point with the clocks static gives the hold gain from the differential resistance of the outputs against that of the loads. The design's latch (det_latch on vbgm) gave S of 1.0 to 1.1 for Nsp, 5.3 to 5.8 for Nrp and 1.0 to 2.0 for Nckn, 81 to 90 mV estimated, a hold gain of 0.89 (ss_hot) to 0.98 (ff_cold) and a sampling delay of -9.2 to -10.8 ps at the five corners. The PD latches became their own cell, pd_latch, on vbn, with 180 sample fins and 54 regeneration fins. Narrow hold-side clock halves (4 fins each), meant to let Rdeg set the hold gain, left it to their triode resistance: 0.53 at ss_hot against 0.98 at ff_cold, and the tail node sat so low in hold that the track device and the sample pair conducted when hot, so the sampling delay moved from +1.3 ps at ss_cold to -22.5 ps at ff_hot. With the 32-fin clock halves back, 800 ohm in series with each regeneration source, a 1500 ohm load and 40 lvt fins of gate capacitance a side, the estimate was 9.7 to 12.3 mV, the hold gain 0.59 (ss_hot) to 0.93 (ff_cold) and the sampling delay +6.6 to +9.5 ps, and the mismatch bench at tt gave 9.55 mV for the PD latch with every draw balanced. But the slvt sample pair ran in triode while tracking at ss_hot (60 mV Vds at the 0.595 V common mode), its gain at the mux output fell to 1.2 and the estimate there to 12.3 mV, so it was not kept (sensitivity decks at every corner and the mismatch bench at tt, on ca62505 with the trial cells, outside CI).
- **PD latch offset, third attempt.** The sample pair is lvt, so its source sits lower and the pair stays saturated under a 1800 ohm load (0.29 V at the 0.16 mA tail), and 1200 ohm in series with each regeneration source holds the hold gain under 1. A 64-fin track device let 1.20% of the tail through in hold at ff_hot, so it has 32 fins. The gate capacitance went down to 20 fingers of 2 lvt fins a side. The estimate is 9.9, 10.4, 9.1, 10.8 and 9.9 mV at tt, ss_hot, ss_cold, ff_hot and ff_cold, with S of 1.00 to 1.02 (Nsp), 0.86 to 1.07 (Nrp) and 0.14 to 0.24 (Nckn), and the mismatch bench gives 8.61, 9.46, 7.65, 11.15 and 8.51 mV for the PD latch, so the detector figure is now set by the full-regeneration latch except at ff_hot (9.39 to 11.15 mV). Every draw balanced except one at ff_hot, whose servo was still closing in on -8.2 mV by 16% a cycle, so that corner's figure is a slight lower bound. With the phase's common mode at 0.623 V the estimate is 11.0 mV at ss_hot and 11.1 mV at ff_hot, and 9.0 mV at ss_cold with 0.567 V. The hold gain is 0.89, 0.77, 0.91, 0.80 and 0.92, and the gain from the input to the mean mux output 3.9, 2.0, 4.5, 2.4 and 5.2 (3.2, 1.3, 3.0, 1.9 and 4.7 before). The mean mux output stays within 10% of a straight line out to about +/-25 mV of input at tt, +/-30 mV at ss_hot and +/-21 mV at ss_cold and ff_cold, and reaches 173 mV at 80 mV (tt). The hold leak is 0.05, 0.45, 0.01, 0.61 and 0.01%, and the PD latch tails keep 76 mV over Vdsat at least (ss_hot and ss_cold). The price is the sampling delay, +9.5, +8.6, +10.8, +7.1 and +9.1 ps, which samples about 19 ps earlier than before and spreads 3.7 ps over the corners against 1.6 ps. The PD's zero in PRBS7 traffic at the pins moved with it, to -21.6 ps at tt, -17.8 ps at ss_hot and -19.4 ps at ss_cold (+2.0 ps at tt and +11.6 ps at ss_cold before), so it now spreads 1.6 ps between the slow corners where it spread 11 ps, and the linear region is 6.7 ps at ss_hot and 5.3 ps at ss_cold. A +5 mV shift on Nrp of both PD latches moves that zero at tt by 0.5 ps (to -22.1 ps, slope 3.1 against 3.9 uA/ps), where it moved the old latch's by 12.2 ps. The phase-sum weights must be set again for this latch (sensitivity decks, latch bench and mismatch bench at every corner, pd_linear at ss_hot and ss_cold and the fixed-phase points in PRBS7 traffic at tt, ss_hot and ss_cold, from a single ring point at the band nearest 4 GHz, and the shifted copy's points at tt, on 27c8cb9, outside CI).
- **The PD latch's offset servo read low.** A servo of fixed gain 1/9 over 24 cycles with a 0.05 mV settling test gave 120 mV at 3 sigma at tt and counted 14 of 30 draws as having no balance point, although at a held-output slope of 1.37 its error shrinks by only 0.85 a cycle, so most of those draws were still converging. Each draw's balance point is now found by bisection on the mean held output: ten steps from 128 mV, each read on the hold after one settling hold, which reaches 256 mV either way and leaves a bracket of 0.25 mV. With one, two and three settling holds the first four draws at tt agreed within 4 uV. At tt 29 of the 30 draws balance and give 112 mV at 3 sigma (sigma 34.2 mV, mean -9.5 mV, largest 76.6 mV). Draw pd/die04/a has no balance point: its mean held output is +78 mV at zero input and stays near +22 mV from -128 to -256 mV, so its held level is set by the regeneration pair and not by the input. Such a draw is left out of the statistics, printed and counted (`pd_unbalanced_draws`), and fails the bench. At ss_hot all 30 draws balance and give 102 mV (sigma 30.6 mV, largest 106 mV). Open (mismatch bench at tt and ss_hot, 2.8 and 3.4 CPU minutes).
- **The summed phase turns a small offset into a large phase.** The PD latches' phase input (pc90p - pc90n) crosses zero at 18.3 mV/ps at tt, so 112 mV is 6.1 ps (0.049 UI) on that slope. Each edge waits about 20 ps on a plateau near -30 mV before its zero, and read along the edge the same offset is 27.9 ps (0.22 UI). At ss_hot the slope is 10.7 mV/ps, and 102 mV is 9.5 ps on it and 25.8 ps along the edge. The mismatch bench prints both, `pd_latch_phase_offset_3sigma_ps` on the slope and `pd_latch_phase_offset_along_3sigma_ps` along the edge, from a deck with the ring stage's sines through phase_buf, the detector's summing stages and both PD latches. Open (mismatch bench at tt and ss_hot).
- **The summed PD phase was a staircase.** Four det_buf stages on shared loads (6:6:8:8 tail fingers) added c90 and c135 3:4, but they limit, so the sum crossed on c135's own crossing with a step from c90 before it. Measured as `phase_sum_error_ps` (the sum's crossing after c90, less the stages' delay from a twin run with c90 on every stage input, against the crossing of the same weighted sum of two sines 45 degrees apart, with the weights from the tails' currents), it was 10.2 ps at tt, 8.2 ps at ss_hot, 9.4 ps at ss_cold, 9.1 ps at ff_hot and 9.7 ps at ff_cold, with the sum 28 to 30 ps after c90 where 18 ps was intended. Degenerated stages alone do not cure it. The phase buffers limit, with edges of about 11 to 15 ps against the 31 ps between the phases, and degenerated c90 and c135 stages without a filter still erred by 7.7 ps at tt. The degeneration barely mattered (3.0 to 3.2 ps for 3 to 14 kohm in a filtered stage), while filtering did. Two filter poles near 4 to 5 GHz behind linear c90 and c135 stages (scaled copies of one unit, 3:4) brought the figure to -1.5 to +2.0 ps over the five corners, but at a stage delay of 32 ps (ff) to 62 ps (ss) and a sum of only 0.09 to 0.18 V peak. In PRBS7 traffic at ss_hot that design's PD output stayed between +3.0 and +12.5 mV from -42 to +36 ps at the pins, so the curve had no zero in the search grid (fixed-phase points at ss_hot, PD latches on vbn in a trial copy). The PD's phase now comes from four `phase_sum` stages on c0, c45, c90 and c135, 3:9:9:4 by their tail currents. These weights lie near cos(psi - phase) for psi 13.7 ps before c90, so the third and fifth harmonics of the limited phases cancel in the sum (at tt the sum holds 0.7% third, 0.4% fifth and 0.9% seventh harmonic against 24%, 10% and 6% on c90), and a light filter (an input pole and the load pole, 18 to 37 ps of delay) is enough. The figure is 1.31 ps at tt, 0.79 ps at ss_hot, 1.15 ps at ss_cold, 1.83 ps at ff_hot and 2.11 ps at ff_cold, the same for rising and falling edges within 0.07 ps (phase sum runs of the detector bench code at each corner on branch wt-phasesum, ring phases from the stage drive at the band nearest 4 GHz, 6 to 9 CPU seconds a corner). The first cut, 3:9:10:5 (psi 11.3 ps before c90), gave 0.83 to 2.24 ps, and 4:10:10:4 (psi 15.6 ps before c90) gave 3.08 ps at ff_cold. Most of what is left is the c90 waveform itself: its crossing lies about 3 ps before the zero of its own fundamental, which the twin's delay carries. The sum swings 0.12 V peak at ss_hot, 0.15 V at tt and 0.19 V at ff_cold, about a common mode 0.09 to 0.10 V under vdd (from the tails' currents and the loads). With the first cut's weights the stages' delay rose by 1.2 to 1.3 ps with three times the PD latches' input load (two more latch pairs on the summed phase at tt, ss_cold and ff_cold), and the figure did not change. The stages put 12, 36, 36 and 16 gate fins a side on c0, c45, c90 and c135, where the det_buf stages put 96 on c90 and on c135, each behind its input resistor and with 3 to 10 fF across the pair, and since c90 now carries the lightest load, c135 reaches the pins 30.1 to 31.3 ps after c90 (32.5 to 32.9 ps with the det_buf stages), c45 29.8 to 30.0 ps before it (31.0 ps) and c0 62.7 to 64.2 ps before it (62.2 to 62.3 ps). Every tail of the stages keeps at least 68.6 mV over Vdsat in every state (ss_hot, first cut; every stage is a copy of one unit, so the weights do not change it), but the on side of a stage sits only 1 mV over Vdsat at ss_hot when all four stages see the full static swing the same way, because it then carries 96% of both tails.
- **The lock point followed the phase sum's filter.** With the PD latch on vbn, which samples about 19 ps earlier than the old det_latch, the phase sum's weights went to 8:11:7:-1 (psi 34 ps before c90). Its filter was ideal R and C (an input pole and a load pole), so its delay ran from about 18 ps at ff to 37 to 40 ps at ss, and the PD's PRBS7 zero was +7.7 ps at tt, +1.4 ps at ss_hot and -1.1 ps at ss_cold (fixed-phase points on a trial copy), with the samplers 0.042 UI (tt) and 0.050 UI (ss_hot) from the eye centre (blocks at tt and ss_hot on the same copy). The independent reading of the change put the spread at 28 ps between ss_cold and ff_hot. With the filter taken out, the sum's delay is 2.9 to 3.8 ps over the five corners and the PRBS7 zero +6.2, +9.1, +7.4 and +6.7 ps at tt, ss_hot, ss_cold and ff_hot (weights 2:10:12:7), but `phase_sum_error_ps` rises to 2.7 to 3.8 ps, because the seventh harmonic passes. A load pole of gate capacitance (24 lvt fins a unit a side) brings it to 2.3 to 2.7 ps at tt, ss_hot and ff_cold with a delay of 9.0 to 9.9 ps, and that is the design. The same pole at 3:10:11:6 (psi 10 ps before c90, third harmonic left at 1.6% by the integer weights) gave +3.2, +5.9, +4.3, +3.9 and +2.0 ps at the five corners, a spread of 3.9 ps, a PRBS7-to-alternating-to-PRBS31 spread of 0.4 to 1.4 ps, and the samplers 0.022 UI from the centre at tt and 0.054 UI at ss_hot, late, but 3.2 to 4.1 ps of phase sum error. 2:10:12:7 moves the lock point about 3.4 ps earlier than that (phase sum runs at every corner, fixed-phase points at ff_hot and ff_cold, blocks at tt and ss_hot, all on trial copies of the committed cells outside CI). In the clean-clone run on 50cc5ec, on the ring with the range pair and its bleed resistors, the phase sum's error is 2.34 to 2.85 ps at the five corners and 2.77 ps at ff_cold, where the runs on e868205 and 9634f4c gave 3.20 ps. We have not traced which change of the ring's waveforms moved it.
- **PD latch offset in traffic.** The mismatch bench clocks the PD latch at 4 GHz, where one device's shift moves its balance point at most about 1.07 times. The independent reading of the new latch shifted one device at a time by 3 mV and read the balance point over whole PRBS7 periods: the regeneration pair then moves it 1.57 (ss_hot) to 1.93 (ff_hot) times, because in runs of up to 7 UI the held level decays towards the pair's own balance, and the latch's 3 sigma is 14.9 mV at ss_hot, 15.5 mV at ss_cold, 16.9 mV at tt and 17.8 mV at ff_hot, with 5 to 10 mV more from the PD mux's input pairs. Not mended. Wider sample and regeneration pairs at the same ratio, a hold gain nearer 1 without regeneration, and wider mux pairs are the candidates, and the bench needs a PRBS7-period draw to judge them (one-device runs of that reading at tt, ss_hot, ss_cold and ff_hot).
- **A PD draw's bisection started off zero.** At ff_cold the servo's input of draw pd/die07/b had crept to 0.036 mV before the first step, and the check that the bisection starts at zero (within a tenth of the 0.25 mV resolution) failed the mismatch bench there (clean-clone run on e868205). The balance point is read between the windows' own inputs, so a start within half the resolution is now taken.

## Loop

- **Summer output resistance.** With single-device mirrors the PD current fell from 22 to 11 uA over vctrl 0.15 to 0.55 V, so the mirrors became two-high stacks with 32 pmos fins, which hold 17.6 to 21.6 uA (summer bench at tt).
- **DAC series switches.** Code 16 gave 6.7 uA against 8.9 uA, because a few mV across each bit switch degenerated the weak-inversion sources. Each unit now has its own switch finger and the reference has an always-on copy (DAC bench at tt).
- **DAC sign steering.** One pmos bank steered into an nmos diode for sinking compressed code 31 by 11% with s = 0. Separate source and sink banks now drive vctrl, and INL is 0.02 LSB (DAC bench at tt).
- **Step bench start-up.** At the cold corners the step bench started with vctrl at 0.034 V, because the `.ic` on a node without a DC path was lost when gmin stepping failed. A large inductor from a 0.35 V source now pins the operating point (summer step bench at ss_cold).
- **PD latches did not hold at ss_hot.** The PD had no zero crossing and the latch outputs followed c90 while holding. With 0.25 Vppd data the hold-side clock device sat in triode, because the ratio-0.3 regeneration pair pulled its drain low, so over 10% of the tail leaked through the sample pair and a hold with gm·R near 1 amplified the leak. A data buffer (a det_mux with fixed inputs) now raises the PD clock swing to about 0.36 Vppd (PD sweep at ss_hot, second attempt).
- **Regeneration differed between the slow corners.** ss_cold regenerated to full swing within about 60 ps while ss_hot decayed. The PD latch's regeneration pair is now degenerated by a resistor between its two sources, which sets gm·R in hold just below 1 by a resistor ratio (PD sweep at ss_cold and ss_hot, second attempt).
- **The FD sampled a stale PD.** After the PD change the FD gave the wrong sign with the ring 3% and 6% fast at ss_cold (+113.6 and +9.5 mV). The FD latches were clocked by the quadrature product, whose edges come with the data edges, while the buffered PD product settles later, so the FD kept a decayed value from an earlier edge. Two buffer stages on the quadrature product fixed it (fd_dc bench at ss_cold).
- **The FD state leaked at lock.** At ss_hot the FD output at lock averaged -33.8 mV. The held QPOL level sags to +/-100 mV while c135 disagrees with it, so the quadrature product reached only +/-94 mV and the FD mux select leaked. The same two-stage buffer restores the swing, giving +4.1 mV (fd_dc lock run at ss_hot). At ff_hot it is still +10.9 mV, just over the 10 mV bound. Open.
- **The lock point moved late.** The data buffer and the slow clock edge of the PD latches sampled c90 about 20 ps late (24 ps at tt, 26 to 32 ps at the slow corners, at the sources). Unloaded buffers on c90 added only about 3 ps each and narrowed the linear region, so one buffer stage loaded with 12 fF a side now delays c90 into the PD latches, and the lock point is within 3.2 ps of the c90 crossing at the pins at tt and the slow corners. At ff_hot it is still 16.8 ps late. Open (pd_linear bench at every corner).
- **Time step at ff_cold.** The long PD sweep stopped with "Timestep too small" under trapezoidal integration. The detector benches use gear (pd_linear at ff_cold).
- **The PD barely drove the summer.** In the first lanes the filter-resistor current never exceeded 10.5 uA at tt and stayed between -6.8 and +0.7 uA at ss_hot, with the PD pinned at one end and the phase 0.13 UI off lock. The PD's saturated mean output is only 51 to 81 mV, and the summer's 4-fin pair reached 0.66 of its current at tt and 0.40 at ss_hot, so the loop ran near 14 MHz with a damping of 0.51 at ss_hot and the DAC's full scale was 1.2 to 2 times what the PD could answer. A gain stage now sits ahead of the PD pair inside the summer, which reaches 0.97 to 0.996 of its full current at the PD's saturated output at every corner (summer PD transfer at every corner, and the committed design's lane at ss_hot).
- **Summer preamp pair in triode.** With a slvt preamp pair and a common-mode drop resistor the pair sat at 53 mV Vds against 86 mV Vdsat, the summer gain fell to 0.33 uA/mV and 45 mV gave 70% of full current. The pair became rvt and the drop resistor was removed, giving 0.94 of full current at 45 mV at ss_hot (summer operating point and PD transfer at ss_hot).
- **Summer offset high at the cold corners.** With a constant-current preamp tail the two weak-inversion stages had 1.5 times the gain per uA at 25 C that they had at 105 C, and at the gain that reaches 90% at ss_hot the estimated offset current was 0.16 to 0.21 of the PD current at tt. An sram-flavour preamp tail, whose current rises with temperature, and a 256-fin pair give 0.085 to 0.089 at every corner (summer offset bench at tt and ss_hot).
- **Preamp tail overcompensated at ff_hot.** With 12 fingers the preamp swing at ff_hot was 0.43 V, its pair sat exactly at Vdsat and 45 mV gave 0.89 of full current. The tail became 8 fingers with 8.5 kohm loads (summer operating point at ff_hot).
- **Sink mirror gave excess current.** The slvt sink-side pmos mirror output sat at 0.40 V Vds against 0.30 V on the source side, which gave -1.2 to -1.5 uA of systematic offset at ff_hot. An rvt sink diode lifts its drain node, and the offset is -0.74 uA (PD transfer at ff_hot).
- **Summer pairs below Vdsat at the cold corners.** With lvt pairs the PD pair margin was 8 mV at ss_cold and -7 mV at ff_cold, because the small cold preamp swing raises its output common mode. rvt pairs keep 54 mV or more (loop headroom at ss_cold and ff_cold).
- **The summer compressed the PD ripple.** With the gain stage driven straight from the PD output, the loop's PD gain taken from the summer current in the detector sweep was 0.68 uA/ps at ff_hot, against 0.77 estimated from the PD slope, the damping was 0.40, and the summer current crossed zero 7 ps later than the PD voltage. The PD output swings about 250 mV peak to peak within each UI around a mean of a few tens of mV, and the gain stage saturated on the peaks, so the mean current was not the gain times the mean voltage. The PD output is now averaged by 5 kohm and 25 fF (about 250 ps) ahead of the gain stage, which gives 3.4 uA/ps at ff_hot with the current's zero within 0.5 ps of the PD's (detector sweep and blocks bench at ff_hot).
- **DAC sink trim raised the INL.** Scaling the sink reference with the source (25 into 26 units) raised the INL to 0.29 and 0.35 LSB. The 19 into 20 trim was restored, giving 0.11 and 0.17 LSB at tt and ss_hot, and 0.44 LSB at ff_hot against 0.27 LSB with the old DAC (DAC bench at tt, ss_hot and ff_hot).
- **Headroom deck failed once at ff_cold.** ngspice reported a singular matrix at `xup.xp0` and a failed transient operating point with lvt summer pairs and the 26-unit DAC. It converged after the rvt change and in every later run (loop headroom at ff_cold).
- **DAC scale against the PD in traffic.** The DAC's full scale was held to 0.65 to 0.75 of the summer's static saturated current, but in PRBS7 traffic the PD's mean current reaches less, and an offset of 3 sigma in the summer eats into the weaker side. Fixed-phase points, each averaged over one whole PRBS7 period, reach -9.96 and +12.2 uA at ss_hot, which leaves 6.2 uA once 3 sigma of offset (3.8 uA) is taken off, and -23.4 and +24.2 uA at ff_cold, which leaves 17.3 uA against 16.0 uA of DAC there (ratio 0.93). The reference diode now has 93 units instead of 26, and the sink trim is 23 into 25 units, because the sink unit came out 5% strong at the lower current density with 19 into 20. The full scale is 3.7 uA at tt, 3.1 uA at ss_hot, 2.9 uA at ss_cold, 5.1 uA at ff_hot and 4.8 uA at ff_cold, the ratio 0.50 at ss_hot and 0.28 at ff_cold, the LSB 0.12 uA at tt, the INL 0.05 to 0.78 LSB (worst at ff_hot, where the sink still runs 4.8% strong) and the DNL under 0.06 LSB. The end codes now move the lock point by 0.020 UI each way at tt on the model, and the logic bench's scan_edges case counts only 3 and 9 errors at the end codes, where it needs one (with a tt fit on fixed-phase points it counted 0 and 6 and failed). If the fixed-phase reach holds at every corner, ss_hot leaves room for about 1.5 times this scale (DAC bench at every corner; loop bench at ss_hot and ff_cold on 21 fixed-phase points run beside the two blocks runs of this change). With the detector's buffered latch clocks and summed PD phase the blocks bench at ss_hot gave a ratio of 0.39 (reach 11.7 and 13.5 uA, 3 sigma of offset 3.8 uA), so the reference went to 58 units, 1.6 times the scale, for a scan that reaches further (blocks bench at ss_hot on the merged detector).
- **Loop damping and phase margin in traffic.** The damping and natural frequency were taken from the alternating-data sweep's gain, which is about 2.5 times the gain of fixed-phase points in PRBS7 traffic at ss_hot and ff_cold, and the summer's lag of 284 to 508 ps was left out. On the traffic gain the damping was 0.60 at ff_hot (1.49 uA/ps). Cz went from 20 to 40 pF, which raises the damping by 1.41 with the crossover nearly where it was, and Rz from 400 to 360 ohm and Cr from 0.4 to 0.2 pF, which keep the phase margin with the summer's lag above 45 degrees up to about three times the highest traffic gain measured. The hold switches and divider were made twice as strong so that the larger Cz still settles within 161 ns at tt and 264 ns at ss_hot. On fixed-phase points the damping is 0.78, 0.90 and 1.35 at ff_hot, ss_hot and ff_cold (against 0.60, 0.70 and 1.07 with the old filter), the natural frequency 27, 14 and 47 MHz, and the margin 63, 68 and 68 degrees (against 52, 57 and 59). A pure delay in place of the pole changes the margin by under half a degree (loop bench at ff_hot, ss_hot and ff_cold on 21 fixed-phase points each; hold bench at tt, ss_hot, ss_cold and ff_hot).
- **PD latch offset in the static phase offset.** The loop's static phase offset took only the summer, FD mux and DAC. Each of the 32 loop dies now also draws its two PD latches under the mismatch bench's names (pd/die07/a and b for die d07) and adds the mean of their offsets over the summed phase's slope to its summer phase before |mean| + 3 sigma is taken. The decks do not fix the relative sign of the two parts, so both signs are taken and the larger figure kept. At tt die d04's PD latch has no balance point, so the bench prints `loop_pd_unbalanced_dies` = 1, no phase offset, and fails. Without d04 the other 31 dies give 0.038 UI for the PD part, 0.013 UI for the summer part and 0.043 UI together, at a PD gain of 3.47 uA/ps taken from the tt PRBS7 figure rather than measured in the run. The loop dies now take the mismatch bench's seeds (the first 8 bytes of the name's sha256 read little-endian, where the loop read them big-endian), so the summer, FD mux and DAC dies were drawn again: their 3-sigma current at tt moved from 5.62 to 5.82 uA. Open (loop draws at tt: summer dies 0.23 and PD latch draws 1.10 CPU minutes).
- **A loop die's DAC found no operating point.** The loop's dies were drawn again with the mismatch bench's seeds, and die d31's offset DAC at code zero stopped on its time step at vbn at ss_cold with 10 Tohm node shunts, which failed the whole blocks bench there (clean-clone run on e868205). With 100 Gohm it converges (-0.15 nA at code zero). The DAC decks now take 100 Gohm only where 10 Tohm stops on a time step, because a few pA a node sit far under the uA of offset current that the row reads (die d31 at ss_cold, outside CI).
- **A summer that follows the PD, first attempt, not kept.** The summer's preamp and undegenerated 19 uA PD pair clipped within about 7 ps of the PD's zero in PRBS7 traffic, while the PD's mean kept rising to -110 and +105 mV, 39 ps before and 53 ps after it (tt), so code 31 moved the lock point only 0.006 to 0.040 UI over the corners. On a trial branch the preamp gave way to one pair of 384 fins degenerated by 550 ohm a side on a 120 uA tail (0.87 uA/mV at tt, within 13% of a line out to +/-110 mV), the FD tail went from 28.5 to 76 uA so that the FD still outweighs the now linear PD mean over a beat at ss_cold (-5.9 and +22.9 uA at 6% fast and slow), the mirrors to 1024 fins with the sink output 8% under its diode, and the DAC reference from 58 to 24 units (13.5 uA at tt). The blocks bench gave a reach of 0.020 UI at tt, 0.102 at ss_hot, 0.015 at ss_cold and 0.083 at ff_hot, with every loop row still met but with less margin (damping 0.86 at ff_hot, phase margin 51 degrees at ss_cold, `loop_phase_offset` 0.041 UI at ss_hot, lock from 6% fast in 2.83 us at ss_cold) and `sampling_centre` at ss_cold from 0.032 to 0.038 UI (blocks bench at tt, ss_hot, ss_cold and ff_hot on the trial netlists, schematic; ff_cold not run). The tt lane carried 127 bits with no error and agreed with the model within 2.2% on the DAC offset and 7.5% on the pull-in, but left 0.034 UI of phase error after its settling bits (tt lane on the trial netlists, outside CI). Two limits remain outside the summer. The 0.8 rule holds at every corner and the PD's reach in traffic at ss_hot is about a quarter of that at tt (+21.4 against +76.6 uA on the weaker side, the PD's mean rising 1.45 against 6.2 mV/ps at the zero), so one DAC scale sized at ss_hot uses 0.19 of the reach at tt. And the PD's mean comes to 80% of its peak within about 15 ps of its zero, so even a DAC sized at tt alone would stop near 0.10 UI. An independent reading of the trial netlists with its own decks at every corner found the proportional step I x Rz at 37.6 to 42.8 mV, 2.2 to 2.8% of the ring's frequency against the 0.5% of the loop's budget, the zero-input current moving 14 to 23 mV of PD mean over vctrl 0.2 to 0.5 V (five to seven times the old summer), and the binary DAC's 15 to 16 step negative in 16 to 28% of mismatch draws (design review U1 to U4). The trial was not kept. Open: a step of the PD's summed phase set from a register, or a DAC whose scale follows the PD's reach over temperature, with a summer whose proportional step stays within 0.5%.
- **DAC reach, second attempt: a step of the summed phase (study, not built).** The offset DAC's end codes move the lock point only 0.006 to 0.040 UI against the 0.20 UI each way of `dac_phase_reach`, because the summer's current clips within 7 to 10 ps of the PD's zero. We studied a coarse step of the PD's summed phase set from a register instead. Units moved between the four `phase_sum` stages rotate the summed phasor, and the PD's zero moves the other way by the same time, while the DAC stays as it is for the fine steps. Every weight set keeps the design's 31 units.

  We chose them from the ring phases at the detector pins in the design's phase sum run at each corner (c0 61.3 to 61.6 ps and c45 29.7 to 30.1 ps before c90, c135 32.3 to 32.7 ps after it) as the weighted sum of their fundamentals, as `ideal_sum_lag` does with the measured angles in place of the nominal ones. Near each target we took the set with the least third and fifth harmonic left in the sum. The design's phasor lies 6.1 ps before c90 and leaves 5% of the third and 7% of the fifth harmonic that one phase carries. The early side has c0 and c45 to sum, so 10:12:9:0 and 11:12:8:0 leave 4 to 7% and 12 to 15%. On the late side the four phases end at c135, and a plain set for +0.2 UI sums c90 and c135 alone (0:0:13:18), which leaves 40% and 51%. With c0's inputs swapped (a polarity bit, so c0 acts as the phase 180 degrees on) -5:4:10:12 brings a third phase in and leaves 6% and 11%. At tt one more set tries a single inverted c0 unit for +0.1 UI (-1:7:13:10). Each set ran on a copy of the detector netlist in which only the four `phase_sum` lines differ, with every other cell as committed. The table gives the sum's crossing (phase sum run, mean of both edges, positive when later), the PD's zero in PRBS7 traffic (c90 less the data at the pins) and the slope within 3 ps of it.

  | corner | weights (c0:c45:c90:c135) | units moved | sum, predicted (ps) | sum, measured (ps) | PD zero (ps) | zero moved (ps) | zero moved (UI) | slope (uA/ps) | slope to design |
  |---|---|---|---|---|---|---|---|---|---|
  | tt | 11:12:8:0 | 11 | -27.5 | -27.8 | +27.84 | +27.6 | +0.221 | 4.78 | 1.04 |
  | tt | 10:12:9:0 | 10 | -25.4 | -26.0 | +25.51 | +25.3 | +0.202 | 4.35 | 0.95 |
  | tt | 6:11:10:4 | 5 | -12.6 | -11.6 | +12.46 | +12.2 | +0.098 | 4.16 | 0.91 |
  | tt | 2:10:12:7 | 0 | | | +0.23 | | | 4.58 | |
  | tt | 0:7:12:12 | 5 | +12.3 | +10.6 | -12.15 | -12.4 | -0.099 | 3.99 | 0.87 |
  | tt | -1:7:13:10 | 5 | +11.7 | +8.7 | -10.42 | -10.6 | -0.085 | 4.49 | 0.98 |
  | tt | 0:0:13:18 | 12 | +25.1 | +28.4 | -27.72 | -27.9 | -0.224 | 4.41 | 0.96 |
  | tt | -5:4:10:12 | 10 | +25.3 | +28.3 | -26.81 | -27.0 | -0.216 | 4.24 | 0.93 |
  | ss_hot | 11:12:8:0 | 11 | -27.5 | -27.4 | +29.87 | +27.1 | +0.217 | 1.10 | 1.02 |
  | ss_hot | 10:12:9:0 | 10 | -25.3 | -25.2 | +27.52 | +24.8 | +0.198 | 1.10 | 1.01 |
  | ss_hot | 6:11:10:4 | 5 | -12.5 | -11.6 | +15.10 | +12.4 | +0.099 | 1.05 | 0.96 |
  | ss_hot | 2:10:12:7 | 0 | | | +2.73 | | | 1.09 | |
  | ss_hot | 0:7:12:12 | 5 | +12.3 | +11.7 | -9.98 | -12.7 | -0.102 | 1.09 | 1.00 |
  | ss_hot | 0:0:13:18 | 12 | +25.1 | +27.9 | -24.17 | -26.9 | -0.215 | 1.20 | 1.11 |
  | ss_hot | -5:4:10:12 | 10 | +25.3 | +27.8 | -23.48 | -26.2 | -0.210 | 1.04 | 0.96 |
  | ss_cold | 11:12:8:0 | 11 | -27.5 | -27.8 | +28.84 | +27.5 | +0.220 | 3.10 | 0.97 |
  | ss_cold | 10:12:9:0 | 10 | -25.3 | -25.8 | +26.56 | +25.2 | +0.202 | 3.66 | 1.14 |
  | ss_cold | 6:11:10:4 | 5 | -12.6 | -11.5 | +13.52 | +12.2 | +0.097 | 3.08 | 0.96 |
  | ss_cold | 2:10:12:7 | 0 | | | +1.35 | | | 3.20 | |
  | ss_cold | 0:7:12:12 | 5 | +12.3 | +10.9 | -10.96 | -12.3 | -0.099 | 3.53 | 1.10 |
  | ss_cold | 0:0:13:18 | 12 | +25.1 | +28.4 | -26.23 | -27.6 | -0.221 | 3.49 | 1.09 |
  | ss_cold | -5:4:10:12 | 10 | +25.3 | +28.3 | -25.47 | -26.8 | -0.215 | 3.68 | 1.15 |
  | ff_hot | 11:12:8:0 | 11 | -27.5 | -27.9 | +28.28 | +27.4 | +0.219 | 2.66 | 0.97 |
  | ff_hot | 10:12:9:0 | 10 | -25.3 | -26.0 | +25.95 | +25.0 | +0.200 | 2.63 | 0.96 |
  | ff_hot | 2:10:12:7 | 0 | | | +0.90 | | | 2.73 | |
  | ff_hot | 0:0:13:18 | 12 | +25.1 | +28.4 | -26.54 | -27.4 | -0.220 | 2.80 | 1.03 |
  | ff_hot | -5:4:10:12 | 10 | +25.3 | +28.2 | -25.70 | -26.6 | -0.213 | 2.51 | 0.92 |
  | ff_cold | 11:12:8:0 | 11 | -27.5 | -28.2 | +26.95 | +27.8 | +0.222 | 7.31 | 0.80 |
  | ff_cold | 10:12:9:0 | 10 | -25.4 | -26.4 | +24.83 | +25.7 | +0.205 | 8.65 | 0.95 |
  | ff_cold | 2:10:12:7 | 0 | | | -0.83 | | | 9.11 | |
  | ff_cold | 0:0:13:18 | 12 | +25.1 | +28.7 | -29.34 | -28.5 | -0.228 | 9.01 | 0.99 |
  | ff_cold | -5:4:10:12 | 10 | +25.3 | +28.6 | -28.44 | -27.6 | -0.221 | 8.75 | 0.96 |

  - **Reach.** Ten to twelve units moved each way shift the PD's zero by 24.8 to 28.5 ps (0.198 to 0.228 UI) at the five corners. Ten units on the early side fall 0.2 ps short at ss_hot (0.198 UI) and give exactly 0.200 UI at ff_hot, so the early side needs eleven (0.217 to 0.222 UI). On the late side twelve units give 0.215 to 0.228 UI, and ten with the swapped c0 give 0.210 to 0.221 UI. The zero is read against c90 at the pins, and the c90 buffer's delay changed by under 0.2 ps between sets, so against the ring stage the moves agree within that.
  - **Against the prediction.** The zero follows the phasor within 0.6 ps for the early sets and the plain +0.1 UI set. The +0.2 UI sets move further, by 1.8 to 3.4 ps with c90 and c135 alone and by 0.9 to 2.3 ps with the swapped c0, and the set with one inverted c0 unit (-1:7:13:10, tt) moves 1.0 ps less than predicted. The sum's crossing in the phase sum run (quiet data) agrees with the zero's move within 1.9 ps. On average a unit moves the zero by 2.1 to 2.8 ps (0.017 to 0.022 UI), and along a path that moves one unit a code the phasor puts each step between 1.7 and 3.0 ps. A scan must therefore take the lock point of each code from a measurement, not from a line. `phase_sum_error_ps`, which reads the sum against a nominal 45 degree spacing, goes from 2.3 to 2.9 ps at the design's weights to 4.8 to 6.5 ps on the +0.2 UI sets. That row is judged on the design's weights only.
  - **Slope and the loop's gain.** The PD's slope at the moved zero is 0.87 to 1.15 of the design's at the same corner, and 0.80 for 11:12:8:0 at ff_cold. There the curve saturates within 3 ps of its zero and one of the fitted points sits 2.9 ps out, while the slope across the three points nearest the zero is 11.3 uA/ps against 9.7 uA/ps for the design's. Every set is within 30%, so the loop's natural frequency and damping move by 11% at most. The current 10 ps either side of the new zero lies within 2.6 uA of the design's. The fixed grid ends at -42 and +36 ps, so the reach figures of the shifted curves are cut by the grid rather than by the PD (+8.8 uA against +12.9 uA at ss_hot for 10:12:9:0, whose zero sits 10 ps from the grid's end).
  - **Headroom and common mode.** The shared loads carry 31 units in every set, so the PD latches' common mode and every unit's tail are those of the design, and the worst static state (every unit steered one way) does not depend on the weights. Where fewer phases are summed the phasor grows, and the sum's half peak-to-peak rises by up to 9.3 mV (172.8 to 181.6 mV at tt, 148.0 to 157.3 mV at ss_hot, 190.9 to 198.8 mV at ff_cold), inside that static state.
  - **Other parts of the detector.** The EPD, QPD and QPOL take c0, c45 and c135 directly. With the lock point 36 degrees off, the EPD samples c0 54 degrees from its crossing rather than 90, and every curve still rose through zero once. The FD's levels at a shifted lock were not run (the FD is off at lock).
  - **Tail switching.** Our sets changed each stage as copies of one unit (pair, degeneration, load and load capacitance), so the total load and current stayed as switched tails would keep them, and the ring's phases at the pins moved by under 0.7 ps from the design's with the changed pair loads. Predictions from each set's own phases differ from those from the design's by under 0.35 ps, so the figures show no reason against constant loads. Tails switched under a stage's fixed pair and fixed `rdeg` would break the unit copy, though, because the stage's degeneration voltage and overdrive would then follow its current and the sum would no longer follow the tail currents. A unit slice with its own pair and degeneration, whose tail gate is switched as in the ring's band slices, keeps it. The ring then carries the slices of each phase's largest weight, 11, 12, 13 and 18 units on c0, c45, c90 and c135 for the plain sets (54 units, 216 gate fins a side against 124), and five more on the inverted c0 for the swapped set. That load and the off slices' drain capacitance on the sum were not simulated.
  - **Conclusion.** A register step of one unit a code (about 0.02 UI), eleven codes early and twelve late (or ten with a polarity bit on c0), reaches 0.20 UI each way at all five corners with 0.01 to 0.03 UI to spare, and the PD's slope at the new zero stays within 20% of the design's. The DAC's end codes (0.8 to 5 ps each way) cover about one unit step at tt and ss_cold, two to four at the hot corners and less than one at ff_cold. The row `dac_phase_reach` reads the DAC's end codes alone, so a step counts toward it only if its figure takes the step's end codes too.

  Runs: `detector.phase_sum`, `detector._feed_run` and `detector.pd_fixed` without the other patterns, on copies of the detector netlist benched through the detector bench's trial-copy folder, ring stage drive from `ring.table` (tag detector_drive) at the corner, one ngspice run at a time per set, at tt, ss_hot, ss_cold, ff_hot and ff_cold on 50cc5ec, schematic, outside CI. The design's zeros (+0.23, +2.73, +1.35, +0.90 and -0.83 ps) agree with the recorded blocks figures within 0.1 ps. Each set took 3.5 to 7.9 CPU minutes at a corner, 163 in all.

## Lane

- **Operating point stalled.** The lane's operating point ran for over 10 minutes without converging and the transient stopped with "Timestep too small" on the bias pin. Bisection showed that the kit flops of the deserialiser stall gmin and source stepping. A shunt of 10 Gohm on every node (`.options rshunt=1e10`) lets it converge in about a minute, and draws at most 70 pA a node (lane operating point at tt).
- **Lane too slow at a 1 ps step.** With a 1 ps maximum step the lane cost about 2 CPU minutes a simulated ns. A 4 ps maximum step costs about 27 s a ns, which the sampler chain had already shown to give the same bits (lane alignment run at tt).
- **False operating point at ff_hot.** With the limiting phase buffers and the new summer the ff_hot lane stopped on a time step at 1.33 ns, "trouble with node padp", at 4, 2 and 1 ps. The operating point at the default relative tolerance had converged on a point that drew 5.7 MA from the supply. At a relative tolerance of 1e-4 it is 22.6 mA and the transient runs. The lane now repeats a run that stops on a time step at a tighter tolerance, and fails a run whose supply current passes 1 A (lane at ff_hot, operating-point trials).
- **No operating point at ff_cold at the tighter tolerance.** At a relative tolerance of 1e-4 every gmin and source-stepping method failed at ff_cold ("trouble with node ibias"). With 1 Gohm node shunts instead of 10 Gohm it converges, so the tighter settings of the lane's retries take the stronger shunts (lane at ff_cold, operating-point trials).
- **Start from the varactor gates.** The lane started the ring nodes from a snapshot but left the varactor gates at their bias, so the coupling capacitors carried a charge that moved the free-running ring's frequency in the alignment run, and in the lanes with the repaired loop the filter capacitor fell 2.5 to 4 mV from its start at every corner. The snapshot now carries the 24 gate voltages, and at tt the capacitor stays within 1 mV of its start. At ss_hot it still falls 4.5 mV, so the lane starts about 0.3% fast there and the loop is still pulling the phase in during the checked bits. Open until the model hands the lane its settled voltage (lanes at every corner, tt and ss_hot again with the gates started).
- **Settling error at ss_hot with the capacitor trimmed.** A per-corner trim of the start onto the settled capacitor voltage made the ss_hot lane's first 20 edges fall 0.05 to 0.1 UI early and recover only in the checked bits, a settling error of 0.051 UI against 0.05 (clean-clone run at f0362f9). The trim was dropped, which gives 0.014 UI (lane at ss_hot with the gates started). The first edges also alternate by up to 0.1 UI between rising and falling ones, because the data reaches the detector with duty-cycle distortion for about 15 edges after the driver leaves its rest.
- **Loop figures depend on the step limit.** The tt lane deck that gives 0.034 UIpp of jitter, 0.013 UI of settling error, +0.022 UI of mean phase and -0.0126 UI of offset at DAC code +31 at a 4 ps step limit gives 0.101 UIpp, 0.064 UI, +0.004 UI and +0.0058 UI at 2 ps, from the same start and bits, while the eye (279.5 and 280.9 mV), the energy and the errors (none) hardly move. The ff_cold lanes, which run at 2 ps, show the same large jitter, settling error and positive DAC offset in the tables, and the ff_cold deck at 4 ps (with the options that let it run there) gives 0.053 UIpp, 0.006 UI and -0.0103 UI. The bits that the lane checks come out right at both limits, but the loop's own figures are not settled in the step. Which block carries it (the PD latches' regeneration, the summer, or the sampling of the data edges) has not been traced, and which limit is the right one needs a run at 1 ps. Open (tt lane deck at 4 and 2 ps, ff_cold lane deck at 2 and 4 ps, on c5eac99, outside CI).
- **Loop figures depend on the step limit, traced.** The tt lane deck of the clean-clone run on e66c8e0 was run again at 2, 1 and 0.5 ps with gear integration and at 1 ps with trapezoidal integration, from the same start and bits (outside CI, schematic). At 1 ps and below the figures agree: 0.122 to 0.128 UIpp of jitter, 0.065 UI of settling error, -0.023 to -0.027 UI of mean phase and +0.014 to +0.019 UI of offset at DAC code +31, against 0.045 UIpp, 0.0035 UI, +0.004 UI and -0.014 UI at the lane's 4 ps (2 ps lies between). The phase traces show why. After about 96 bits every step limit gives the same edge phases within about 0.01 UI, but below 4 ps the loop starts about 7 mV of vctrl away from where it settles (0.345 V at 1 ps against the 0.352 V that the 4 ps ring table hands over), pulls the phase out to -0.11 UI and needs about 100 bits to settle, which is what the settling error, the jitter and the check window's mean phase (and so the DAC offset) read. The ring at a given vctrl runs about 0.4% slower at 4 ps than at 1 ps, and the ring table and the snapshot run at 4 ps, so a lane at 4 ps starts on frequency and one at a finer step does not. Fix: a lane that drops to a finer step than the ring table's first runs the free-running ring at that step from the snapshot and moves vctrl along the ring's gain to put it on frequency (`retuned_vctrl`, printed as `vctrl_retune_mv`). The ff_cold lane, which stops on a time step at 4 ps and runs at 2 ps, was retuned by -5.68 mV and gave 0.018 UI of settling error (0.062 before), 0.041 UIpp of jitter (0.086), -0.0068 UI of DAC offset against the model's -0.0057 UI (16%, against 245% before), 0 errors in 127 bits and 239 mV of eye (lane bench at ff_cold on the commit that adds the retune, outside CI, schematic and model). The 4 ps lanes stand, since their settled figures match the finer steps. The ring table's frequencies carry the 0.4% of the 4 ps step into the model's band table.

## Ring

- **Diode-connected MOS capacitors.** The first MOS load capacitors were wired gate to drain, so the ring sat at a DC point near 0.35 V. Drain and source now go to vss (first ring exploration at tt).
- **No gain.** 8-fin pairs at 30 uA a fin crushed the tail and the gain, and the ring did not oscillate. The pairs became 64-fin slvt (ring table at tt).
- **Slow start-up.** With `uic` the bias line and tails started at 0 V and the high bands took over 1 ns to settle. The operating point is now solved with the `.ic` values held (ring table at tt).
- **Top band at ss_hot.** With an 18-fin main tail, band 15 at ss_hot reached only 0.054 V of amplitude and was still changing. The main tail became 24 fins, which limits the auxiliary share to 0.38 (ring table at ss_hot).
- **Tuning off centre.** The varactors' capacitance-voltage curve sat below 0.35 V, so 0.20 to 0.50 V tuned only +3.4% upward at ss_cold. The varactor gates are now AC-coupled and biased at three levels above the output common mode, which spreads the curve over the vctrl range and gives at least +/-8% at every corner (ring tables at every corner).
- **Start-up drift from the coupled varactors.** The frequency drifted about 1% over 6 ns after start-up, because the gate bias divider and resistors had a time constant near 7 ns. A stiff divider and 15 kohm gate resistors hold the drift under 0.06% over 6 ns (settling runs at tt and ss_cold).
- **Centring range below one band step.** After the gate-resistor change the centring range was 4.06% against a 4.66% band step at ss_hot. The DAC's fixed part went from 120 to 96 units (ring table at ss_hot).
- **Stack headroom in the centring DAC and s0 buffer.** A unit stack of the DAC sat 18 mV below the rule at code 31 and the s0 buffer's tail was in triode at ss_hot. The DAC's pmos mirror became 72 fins and the buffer's input pair 48 fins (ring headroom op at ss_hot).
- **Half-swing phases at ss_hot.** The committed lane had c90 at 0.35 Vppd and s0 at 0.29 Vppd at ss_hot, and the ring table gave 0.175 Vppd on s0 and 0.200 Vppd on the c phases at band 15. The ring stage swings only 0.13 Vppd there and the one-stage buffer had a gain near 1.2. Two low-current gain stages now sit ahead of the output stage in phase_buf, and every phase is at least 0.555 Vppd at every corner and band (ring table before at ss_hot, after at every corner).
- **One gain stage was not enough.** One 0.11 mA stage on 2.4 kohm loads gave 0.49 Vppd on c0 and 0.40 Vppd on s0 at band 7, because a weak-inversion stage at this swing has a gain near 2.5 at 4 GHz and the 48-fin output pair needs +/-0.3 V to switch fully. A second stage was added and the output pair widened to 96 fins (ring fixture and DC sweep at ss_hot).
- **s0 output stage in triode.** With both gain stages the c phases reached 0.544 Vppd but s0 only 0.48 at band 15, because the on-side source follows the high gate level and the drain could not reach the lower level's low side. Lowering the second stage's level for the s0 buffer cut the swing and put that pair 27 mV below Vdsat, and a faster second stage changed nothing. Larger stage loads (3.3 and 3.9 kohm) raised s0 to 0.517 Vppd, and 40 ohm more load on s0 with a smaller drop resistor to 0.557 (ring fixture and headroom op at ss_hot).
- **Ring table sweeps at mixed settings.** With the range pair's floating nodes the ring table's middle point at ff_cold (band 5, code 16, vctrl 0.35 V) stopped on a time step and ran at the 2 ps setting, while the other points of its centring and vctrl sweeps ran at 4 ps. The sweeps are read as ratios to that point, so every ratio moved by about 0.34%, rx_logic on the model took centring code 24 where it had taken 21, and the free-running ring in the ff_cold lane stood 0.60% off the model against the 0.5% of `ring_model_agreement` (lane at ff_cold on f0c4b7b, outside CI, schematic; 0 errors in 127 bits, 0.019 UI of settling error). A sweep whose points ran at different settings now runs again from the latest of them, every point at one setting. At ff_cold that put the whole sweep at 2 ps and raised the model's frequency at code 24 and vctrl 0.375 V by 0.56% (ring table at ff_cold on 8760eef, outside CI), and in the clean-clone run on a2a7b9a rx_logic took code 21 again and the model's ring stood 0.012% from the free-running one.
- **The ss_hot lane and loop die on the wider range switches.** In the clean-clone run on a2a7b9a, with the range switches at 32 fins and the fixed delay pair at 546 fins, every lane carried 127 bits with no error, but at ss_hot the lane's mean phase came to 0.055 UI against 0.05 (0.052 UI with doubled wire loads) and to 0.037 UI from the model's against 0.02, with 0.047 UI of settling error. The same lane on the 8-fin switches gave 0.025 UI of mean phase, 0.005 UI from the model and 0.042 UI of settling error (lane at ss_hot on 27b219f, outside CI). In the same run one of the blocks bench's loop dies at ss_hot, pd/die09/b, found no balance point, beside a singular-matrix warning at the internal drain node of that latch's output capacitance device in its deck, so the blocks bench stopped at its end and every row it judges at ss_hot gave no value. That die balanced in the run on 3633766. There were two causes. The loop die had no fault of its own. Its servo input started at 0.145 mV instead of zero, because both of the bisection's integrators hang on 1e12 ohm alone at DC, and an operating point found by gmin stepping after that warning may leave them anywhere within ngspice's current tolerance. The bench refuses a start more than half its resolution from zero. The integrators now start from zero by `.ic`, and the same deck balances that die at 1.25 mV (the blocks bench's loop PD deck at ss_hot from that run, rerun with the pins). The lane followed the range pair's channel nodes, which the open switches leave to leakage alone. At ss_hot, band 7, code 13, the node's mean crept from -51 to +17 mV over 20 ns while the ring slowed from 3.991 to 3.985 GHz (-0.15%), and both were still moving at the end. With the 8-fin switches the node crept from -70 to -13 mV and the ring slowed by 0.06%, and the ring before the range pair slowed by 0.025% and settled within 7 ns. The ring table reads its points between 0.4 and 1.5 ns, so the loop held a ring that kept slowing through the lane, and the ss_hot lane also stopped on a time step at 4 ps and ran at 2 ps. Bleed resistors of 100 kohm now hold each node at vss, and the node comes within 1 mV in 3 to 5 ns. Through the pair they load the outputs and speed the ring by about 0.8% (3.3% at 20 kohm and 1.4% at 50 kohm), which six more fixed fins (552) take back, leaving band 7 at ss_hot 0.12% and band 6 at tt 0.03% from the ring without them over the table's window (ring points of 20 ns at ss_hot and 8 ns at tt on 01631d9, with and without the resistors). The ss_hot lane then ran at 4 ps, with 0.025 UI of mean phase, 0.005 UI from the model's and 0.040 UI of settling error, and 0.032 UI of mean phase with doubled wire loads (lanes at ss_hot on 627f9b1, outside CI). The blocks bench at ss_hot balanced every loop die, with 0.038 UI of static phase offset at 3 sigma (blocks at ss_hot on 72db9ae, outside CI).

## Samplers and deserialiser

- **Stack collapsed on the first cut.** With 16-fin lvt clock pairs and 40-fin lvt data pairs the tail node sat near 0.05 V and every stacked device was in triode, because Vdsat on this kit is 0.10 to 0.15 V even at moderate density. Low-density rvt clock pairs and wide slvt data pairs lift the source node (sampler operating point at tt).
- **Hold-state headroom.** The regenerated device pulled its source to 0.26 V and left the hold-side clock device 58 mV below Vdsat at ss_hot. A wider slvt regeneration pair fixed it (sampler headroom op at ss_hot).
- **Chain operating point.** The flop loops and latches of the sampler chain would not solve at t = 0. The chain bench ramps its supplies from zero (sampler chain at tt, first run).
- **Time step at ff_cold.** At a 4 ps step limit the chain stopped with "timestep too small" on vbn at a data crossing. The chain bench retries at 1 ps (sampler chain at ff_cold).
- **Lost lock away from tt.** At ss_cold and ff_hot the lane slipped cycles (14 and 18 errors, over 0.9 UIpp of clock jitter), with the ring running 0.8% slow and fast. The ring table had been measured on an ideal 40 uA/res_scale bias line, while the slice's own bias block gives 6% less current at ss and 6% more at ff, and a 0.8% error is beyond the 0.5% reach of the proportional path. The ring table now runs on the bias block, and an alignment run measures the free-running ring in the slice and retunes the filter capacitor before the lane run (lanes at ss_cold and ff_hot).
- **Start phase away from the lock phase.** With the first edge placed 0.10 UI from the c90 crossing, the settling error after 32 bits was 0.089 UI at ss_hot and 0.058 UI at ff_hot, because the loop settles within 0.06 UI of the crossing. The first edge is now placed on the lane's own settled phase at each corner (lanes at ss_hot and ff_hot).
- **Time step at ff_cold.** The lane stopped with "Timestep too small" at a 4 ps step limit at ff_cold, on the bias pin under trapezoidal integration and on a channel node under gear. The lane retries at 2 ps and then 1 ps where that happens (lane at ff_cold).
- **Sampler tail headroom with the real clock levels.** With the s0 high level at 0.5495 V the samp_latch tail margin was 11.4 mV at ss_hot and 14.0 mV at ss_cold, which the ideal +/-0.15 V bench clock had hidden. The s0 buffer now puts the high level near 0.565 V, where the tail and clock-pair margins are about equal, 24.1 and 22.8 mV at ss_hot (sampler headroom op at ss_hot and ss_cold).
- **Clock delay measured before the bias line settled.** In a 2 ns delay run s0 swung only 0.30 Vppd and the delay was 0.8 ps off, because the chain bench's vbn (100 fF fed by 40 uA) takes about 2 ns to settle. The delay run is now 5 ns and its last four periods must agree within 2.5 ps (sampler clock run at ss_hot).
- **Latch memory at speed.** A first offset servo with one geometrically shrinking step crawled slowly through a band of inputs where the decision stayed with the previous one, and its figure lay anywhere in that band. At 4 GHz the samp_latch keeps about 5 mV of its last decision (4.2 to 5.8 mV over the tt draws) and the full-regeneration det_latch about 0.7 mV. The bench now presets each test with a known decision and finds the thresholds after a high and after a low decision by two binary searches, and the offset is their midpoint (mismatch bench at tt).
- **Hold point off the rails.** In the clean-clone run on 77f7545 the sampler's headroom deck at ff_cold, with the s0 levels of the ring with bleed resistors (0.631 and 0.282 V), solved the hold state after the transparent one with nodes at up to 1e32 V after gmin stepping, and ngspice reported that as a solution, so tail_headroom read -2.4e35 mV and missed. With 1e12 ohm node shunts the same deck gives 104.8 mV for the tail and 70.2 mV for the hold clock device, and the transparent state is unchanged to 0.01 mV. The deck now carries the shunts, and the bench fails where an operating point leaves a node more than 0.1 V outside the rails (that run's sampler headroom deck at ff_cold, rerun with and without the shunts).

## Logic and model

- **Ring table slower than the ring in the slice.** The first lane found the slice's free-running ring 0.52% slower than its own ring table at tt (0.3% at ss_hot), more than the 0.5% that the model's ring may miss by. Loads of the slice's own cells moved the table by under 0.005%. The cause was the integration: the lane runs gear at a 4 ps step, which runs the ring 0.37% slower than 1 ps steps, and the table ran trapezoidal. The table now runs the lane's method and step setting, and the ring in the slice sits 0.04% from the model at the handed codes (ring fixture and slice checks at tt and ss_hot; lane at tt from the logic's codes).
- **PD gain in traffic.** The first lane started from the logic's codes moved its mean phase by -0.063 UI at DAC code +31 against -0.038 UI on the model, an error of 39% where 20% is allowed. The model's PD curve came from the detector sweep with alternating data, in which each PD latch holds its level for one UI. In PRBS7 a latch holds through runs of up to seven bits, and the degenerated regeneration pair lets the held level decay, so the mean summer current against phase is shallower: 3.3 uA/ps against 5.2 uA/ps at tt. The detector bench now also sweeps with PRBS7 data, the model takes that curve, and the tt lane gives -0.066 UI against -0.068 UI on the model, 4.1% (lanes at tt before and after; PD sweeps at tt with both patterns).
- **Pull-in compared from different starts.** The first transistor pull-in run was started 0.15 UI from the model's lock phase, which lay 0.065 UI from where the transistor loop settles, so it started only 0.085 UI off and came within 0.05 UI in 0.76 ns against 3.5 ns on the model. The pull-in run now follows the lane run and starts 0.15 UI from the lane's own mean phase (0.144 UI off, 2.26 ns, tt lane). The model was still timed against its PD zero, 0.012 UI from where its own loop settles, and with an 8-edge mean against the lane's 4 edges, which gave 3.6 ns. The model now times its pull-in from 0.15 UI off its own settled phase, with the lane's 4-edge mean and each edge's delay through the channel taken out as the lane takes it, which gives 3.75 ns against the lane's 2.26 ns, still 66% apart. Open: the small-signal loop agrees within 4% at tt, so the gap lies in the large-signal path that a 0.15 UI start drives (tt lane and model runs on the tt fit, second clean-clone run of the model rows).
- **Lock time read from the pattern.** The first model rows gave 4.43 us from both 6% fast and 6% slow at ss_hot, the same to the nanosecond, against 3 us. The lock run judged a 16-edge mean of the raw edge phases against the PD's zero, and at ss_hot the channel spreads the edges by 0.12 UI pp, so a stretch of the pattern took that mean 0.1 UI off long after both runs had settled into the same state. The lock run now takes each edge's phase with its own delay through the channel taken out, as the lane does, and judges it against the phase where the run settles (mean of its last 1024 edges): 0.39 and 0.33 us at ss_hot (clean-clone run of the first model rows; lock runs at ss_hot on that run's fit).
- **Ring at ff corners.** With the ring table on gear at a 4 ps step, the top band at ff_hot and bands 0 to 7 at ff_cold stopped on a time step at the bias pin at every node shunt and tolerance, and the blocks and lane benches failed there. The table's retries now go on to 2 and 1 ps step limits, as the lane's do, and those points run at 2 ps (first clean-clone run of the model rows; ring points at ff_hot and ff_cold). At ff_cold that leaves the ring in the lane, which runs its free ring at 4 ps, 0.74% slower than the model at band 4, against the 0.5% allowed. The stops were not at the bias pin, which the log names only because ngspice checks it first. They fall on edges of the clock converter that the fixture keeps, whose output ck carried only its wire capacitance there, because the fixture leaves out the deserialiser. Bare, ck swung within one 4 ps step and the kit's transistor model gave no Newton solution at any smaller step. A 1.7 fF capacitor now stands in for the clock pins of the five deserialiser flops (1.6 to 1.9 fF over the corners by AC runs), and every ff_cold band runs at 4 ps, bands 6, 7, 11 and 12 at the tighter tolerance, which moves the frequency by under 0.01%. Bands 0, 4 and 7 run 0.30 to 0.35% slower than at 2 ps, and the tt points are unchanged (third clean-clone run of the model rows; ring points at ff_cold and tt before and after).
- **Lane at ss_cold from the logic's codes.** Started from the codes and filter voltage that the logic found on the model, the ss_cold lane carried 24 errors in 127 bits, with 0.18 UIpp of clock jitter, and its ring ran 0.38% faster than the model at band 8 and code 9. We first blamed the centring curve, which the table measures on band 7 only, but band 7 and band 8 give the same ratio at code 9 within 0.008%. The cause was the ring's start. Every table point started its outputs 0.17 V below vdd, while the running common mode at ss_cold is 24 mV higher, and the varactor coupling capacitors carried that step onto the varactor gates and let it decay with a 1.5 ns time constant. The fixture's ring crept from 4026 to 4064 MHz over 6 ns at band 8, code 9, so the table's 1.1 ns window read it 0.7% slow and the lane, which starts from a snapshot taken at the end of such a run, crept on into its bits. Each table point now takes its start common mode from the ring's balanced operating point, the same deck's `op`, which holds the mean of the running outputs because each load carries half the cell current on average. The fixture's ring then settles within 1 ns and drifts under 0.03% over the next 5 ns, and the ss_cold lane carries the 127 bits with no error, 0.099 UIpp of jitter and its ring 0.04% from the model at band 8, code 4 (6 ns ring runs at ss_cold, ss_hot and tt before and after; lane at ss_cold after). The settling and mean-phase rows stay open there (0.087 and 0.070 UI).
- **Doubled wire loads at ss_cold.** With the wire loads doubled, the ss_cold lane of the third clean-clone run of the model rows printed no figure. Its decks failed at every setting of the retries, which read the failure as a time step, but it was the operating point: gmin and source stepping both failed, and every node was NaN, so the bias pin that the log names was only the first node listed. The operating point needs the handed vctrl (0.336 V) and the ring snapshot together to fail, and with the deserialiser left out it converges. The deserialiser has no reset, and its kit flops clocked by ck and clk2g together send Newton's method away from the snapshot's start, while a DC sweep of vctrl into the same point converges. Started on the ring's running common mode, the same lane runs at the third setting (4 ps, 1e-4, 1 Gohm shunts) and carries the bits with no error, 0.131 UIpp of jitter (fourth clean-clone run of the model rows). A fixed start word on the deserialiser's nets ran the lane of the earlier start at the first setting in a run outside CI; it is not in the lane's deck yet.
- **Model pull-in at ss_hot.** In the fourth clean-clone run of the model rows the model took 30 ns to bring the phase from 0.15 UI off its settled phase to within 0.05 UI at ss_hot, against 20 ns, where the run before took 6.25 ns. The settled phase had moved from -0.0035 to +0.0035 UI with the ring table's new start, so the run started 0.153 UI off instead of 0.147. The PRBS7 PD curve that the model takes at ss_hot is not monotonic near there (-8.0 uA at -20 ps, +0.3 uA at -15 ps, -7.3 uA at -10 ps), which we suspect of a false zero from the sweep's 8-UI averaging window; the run that would show the loop lingering there has not been made. Open.
- **PD curve from a walking phase.** The model's PD curve came from a detector sweep with PRBS7 data whose phase walked 0.25 ps a UI, averaged over 8-UI windows. Eight bits of PRBS7 are not balanced, so each window's mean carried the runs inside it. At ss_hot that curve rose through zero four times (-15.2, -14.0, -8.2 and -4.6 ps) with 2.02 uA/ps at the zero it took, where fixed-phase points averaged over a whole PRBS7 period gave one zero at -4.5 ps, a monotonic curve and 0.59 uA/ps. The model's loop thus had 3.4 times the circuit's gain there, and the false zeros fit its 30 ns pull-in. The sweep also drove the detector from an ideal 0.25 Vppd source with 30 ps edges and no ISI. The detector bench now takes the model's curve from fixed-phase points in the lane's own traffic: the ring runs at exactly 4 GHz, and the bench driver's data (0.45 Vppd, 20 ps edges, seeded jitter) reach the detector at exactly 8 GBd through pads, channel and the front end at the corner. Each point settles for 16 bits and averages the summer current and the PD output over one PRBS7 period. Seven coarse points span about -39 to +39 ps, and two rounds of two points each fall within 2 ps of the zero. The ideal-source sweep stays for the PD's linear region, which the specification sets at 0.25 Vppd and 30 ps edges. The zero with alternating data and with 254 bits of PRBS31 is found from two to four points each. At tt (blocks) the curve rises through zero once, at -3.74 ps, with 2.76 uA/ps within 3 ps of it and reaches of +17.8 and -18.6 uA, against 3.33 uA/ps from the walking sweep. The zeros are -4.91 ps with alternating data and -3.66 ps with PRBS31 (1.24 ps spread). The tt model rows moved from 3.75 to 3.63 ns of pull-in, from 0.22 / 0.19 to 0.21 / 0.22 us of lock from 6% fast / slow, and from 0.278 to 0.308 UI of margin. At ss_hot (blocks) the curve rises through zero once, at -3.25 ps, with 0.77 uA/ps and reaches of +11.8 and -12.3 uA, past the offset DAC's 10.5 uA full scale on both sides. There the zeros are +0.94 ps with alternating data and -2.79 ps with PRBS31 (4.19 ps spread). The ss_hot model rows moved from 30 to 5.38 ns of pull-in (the entry above), from 0.40 / 0.31 to 0.33 / 0.38 us of lock, from 0.254 to 0.253 UI of margin and from 0.54 to 0.62 UIpp of jitter tolerance at 20 MHz. At ss_cold (detector bench alone) the zero is -8.87 ps against -12.0 ps from the ideal source, with 1.59 uA/ps, reaches of +13.2 and -13.5 uA and a 1.52 ps spread. The fixed-phase runs take 510 CPU seconds at tt, 400 at ss_hot and 385 at ss_cold, and the whole detector bench at tt rose from about 290 to 640 CPU seconds (500 at ss_hot).
- **Summer modelled as a linear lag on its current.** The model lagged the PD's mean summer current by the summer's measured mean delay with one first-order pole, while the summer averages the PD voltage in 5 kohm and 25 fF and then saturates in its preamp before the PD pair steers its current. A large phase error therefore saturates the current within a fraction of the filter's time constant in the circuit, but only after the whole lag in the model. The model now takes the PD's mean output voltage against phase, runs the input filter (2 x 5 kohm x 25 fF, scaled by res_scale and cap_scale) on it exactly, passes the filtered voltage through the summer's static transfer about the PD common mode (121 points over +/-0.3 V), and lags the result by what remains of the measured mean delay once ln 2 of the step bench's input filter is taken out (183 ps at tt, 209 ps at ss_hot). On one tt fit the rows barely move: lock from 6% fast and slow 0.42 and 0.39 us against 0.41 and 0.37 us, pull-in 4.0 ns in both, margin 0.278 against 0.280 UI. On one ss_hot fit the pull-in went from 6.25 to 124 ns, lock 0.88 and 0.56 us against 0.74 and 0.61 us, margin 0.247 against 0.255 UI. The voltage curve of both fits comes from the walking PRBS7 sweep, whose 8-UI windows hold different edge counts, so at ss_hot the mean PD voltage jumps by up to 11 mV between points 0.25 ps apart, and the model's static curve changes sign 15 times between -18.5 and -3.5 ps, against 7 times for the measured summer current. We suspect that the loop lingers among those crossings, and that the summer current shows fewer of them because its lag averages over neighbouring windows. With 21 fixed-phase points at ss_hot, each averaged over one whole PRBS7 period, the voltage curve is smooth and the new model gives a pull-in of 6.0 ns against 6.75 ns for the old, lock in 0.76 and 0.63 us against 0.71 and 0.64 us, and a margin of 0.231 against 0.232 UI. At ff_cold on such points the two agree on pull-in (3.6 ns), lock from 6% fast (0.22 us) and margin (0.344 UI), and the new model locks from 6% slow in 0.27 us against 0.24 us (model rows at tt, ss_hot and ff_cold, old and new model on the same fit; the ss_hot fits from the second blocks run of this change, one with the walking sweep and one with the fixed-phase points, and the ff_cold fit from the first with fixed-phase points). The margin there takes the PD's slope over +/-5 ps of its zero, because the budget's +/-2 ps window holds fewer than three points 2 ps apart.
- **Bring-up check at the held vctrl.** With the typical case fitted again from fixed-phase points and the summer modelled as built, the logic bench's bring-up case found centring code 17 where the table at the hold voltage gave 16, and failed. The summer's current flows through the hold switch, so vctrl sat at 0.3536 V during centring against a hold voltage of 0.3552 V, 0.09% of ring frequency, and code 17 read one count under the target there. The case now judges the code against the table at the vctrl held while centring, and passes (logic bench on the tt case written by `scripts/model_case.py` after the DAC went to 58 units).
- **Open-eye scan short of the eye's edges.** The logic bench's scan on the model's own eye reported the range run out on both sides, with the sampling instant moved only +0.012 and -0.014 UI at codes -31 and +31 against eye edges at -0.434 and +0.433 UI at one error in 1024 bits. Scaling the model's DAC LSB by 3.07 as a bench stimulus (code 31 at 17.7 uA, 0.95 of the most that the PD draws through the summer) moved it only +0.065 and -0.071 UI, and with code 31 at 18.56 uA the loop lost lock at code -31 and the scan aborted. The summer saturates within about 6 to 11 ps of the PD's zero, so every DAC current that would move the lock point further lies within a few percent of the summer's saturated current, and beyond that current the loop has no lock point. The PD's fitted curve also ends 0.31 to 0.33 UI from its zero, inside the eye. No LSB scale alone brings the edges within the scan's reach on this parameter set, so the wide-DAC case ends in a ran-out report too. The logic needed no fix, but it gained an explicit ran-out report (SCAN_EDGES bits 7 and 15), and the case will judge reported edges once a refitted summer and DAC reach an eye edge (logic bench on 0b5f40b with the typical case, scan_open and scan_open_wide_dac; the 18.56 uA run was a build of scan_open_wide_dac before that commit with its LSB scale set by hand).

### A circuit fault on a row of the model, first study

Every model row reads the circuit through the fit, so a circuit fault reaches it only through a parameter that `fit.parameters` takes from a bench. We looked for a slip in one cell that fails a model row at every corner the row names, and at what a bench that computes only that row would cost in a patched copy, where no run is kept. All runs below were made outside CI on copies of 9601d15 without kept runs, one ngspice process each.

The short path runs `fit.model_inputs` without the ring's phase noise and with the FD runs at 6% alone, then `fit.parameters`, the model's lock runs from 6% slow and fast, and its bring-up and pull-in runs. At tt on the unchanged circuit it gives the blocks bench's figures of the clean-clone run on 50cc5ec exactly (lock 0.336 and 0.264 us, pull-in 3.625 ns) for 7.6 CPU minutes, against 12.9 for the whole blocks bench at tt on another such copy:

| Part at tt | CPU min |
|---|---|
| ring table | 1.72 |
| detector (fixed-phase PD curve 3.76, feed delay and FD runs at +/-6% 0.34) | 4.10 |
| summer states, step and transfer | 0.16 |
| offset DAC sweep | 0.10 |
| pulse response | 0.11 |
| sampling instants | 0.76 |
| filter values and held voltage | 0.00 |
| model lock runs, 6% slow and fast | 0.35 |
| model bring-up and pull-in | 0.32 |
| total | 7.61 |

Neither the lock rows nor the pull-in row need the phase noise, the FD runs at 3% (the fit takes only the sign at 6%), the DAC sweep or the sampling instants. With the DAC LSB raised from 0.186 to 1.0 uA, and with the sampling instants moved from 58.8 and 62.4 ps to 40 and 80 ps, all three figures stayed as they were (model runs on the tt parameter set above). `fit.parameters` still requires the DAC and sampling sections, so a bench without them needs the fit to accept their absence. The DAC sweep costs 1.72 CPU minutes at ss_cold and 1.31 at ff_cold. The pull-in row does not need the lock runs either. Most of the cost stays, because the fixed-phase PD curve, which every model row reads, is half of it.

Three slips were planted, each in its own copy. The last column gives the summer's mean current over the beats in the detector's FD runs, which the FD bench's `fd_pull_6pct` judges (a current into vctrl speeds the ring up):

| Slip | Corner | Model rows | Summer mean, ring 6% fast / slow |
|---|---|---|---|
| none (last column from the FD bench on 50cc5ec) | tt | lock 0.336 / 0.264 us from slow / fast, pull-in 3.625 ns | -4.25 / +7.01 uA |
| summer FD degeneration `Rf1`, `Rf2` 68k for 6.8k | tt | lock from slow never settles (-6.28% left at 5 us), from fast 1.00 us, pull-in 3.625 ns | +0.97 / -0.63 uA |
| same | ff_cold | lock from slow 1.06 us, from fast never settles (+5.52% left), pull-in 3.125 ns | +2.19 / -3.17 uA |
| loop filter `Rz` 36 for 360 ohm | tt | pull-in 75.3 ns, lock 0.664 / 0.472 us | -4.25 / +7.01 uA |
| same | ss_hot | pull-in 117.4 ns, lock 0.944 / 0.608 us | -2.76 / +6.39 uA |
| same | ss_cold | pull-in 67.0 ns, lock 0.792 / 0.608 us | -2.57 / +7.36 uA |
| same | ff_hot | pull-in 172.8 ns, lock 0.704 / 0.552 us | -6.43 / +6.00 uA |
| FD mux tail 7 fins for 28 (`nfin=1`) | tt | lock 0.336 / 0.264 us, pull-in 3.625 ns | +0.25 / +0.83 uA |

- **Weak FD in the summer.** The degeneration slip cuts the fitted FD current to 3.68 uA at tt (22.4 uA) and 4.54 uA at ff_cold (27.4 uA). The PD's mean over a beat then outweighs the FD, and which way it pushes depends on the fixed-phase curve, which was measured through the patched summer and came out different from the 50cc5ec curve. The failing row therefore changes with the corner. With the slip's FD currents put into the fits of the clean-clone run on 50cc5ec, the lock from slow failed at all five corners (4.01 us at ff_cold, where it settled), but the full fit at ff_cold locks from slow in 1.06 us. No single lock row fails at every corner, so this slip was not kept. `fd_pull_6pct` fails at both corners, since both means point away from the rate.
- **Rz a tenth of its value.** Pull-in misses 20 ns at every corner run, by 3.4 times at ss_cold, the nearest. At ff_cold only the 50cc5ec fit with Rz put in was run, which gives 117 ns. At the other four corners the 50cc5ec fits with Rz put in gave the full fits' pull-in within 0.2 ns. The lock rows are met, except lock from 6% fast at ff_cold on that fit (4.96 us). The blocks bench would also fail `loop_damping` (0.10 to 0.20 against 0.7) and `loop_phase_margin` (8 to 17 degrees against 45) at every corner, from its own formulas on the 50cc5ec gains. The FD bench does not see the filter, and the lane was not run.
- **FD mux tail a quarter.** The FD output's mean over the beats drops to -28.8 and +38.4 mV at 6% fast and slow (-80.3 and +107.1 mV), still of opposite sign, and the summer's mean with the ring 6% fast now pushes away from the rate, so `fd_pull_6pct` fails. The model rows do not move at all. The fit takes the FD current from the summer driven by ideal full-swing CML levels, and from the detector only the FD's sign, which the model follows, so a weak FD ahead of the summer does not reach a model row.

The existing `summer_fd_crossed` patch turns the sign of the fitted FD current. With the FD current negated on the five 50cc5ec fits, neither lock run settled at any corner (5 us from both sides). That was a parameter change on the model alone, not a run of the patched circuit.

We propose the Rz slip on `pull_in_model`. A short bench for it runs the ring table, the detector's feed delay, fixed-phase curve and FD runs at 6%, the summer's three decks, the filter values, the pulse response, and the model's bring-up and pull-in. In a patched copy the short path cost 8.2 CPU minutes at tt, 7.7 at ss_hot, 10.1 at ss_cold, 7.5 at ff_hot and 11.0 at ff_cold (that run with the degeneration slip), 44.6 in all with the DAC sweep, sampling instants and lock runs. Without them it comes to 6.9, 6.6, 7.4, 6.3 and 8.6 CPU minutes, 35.9 in all. With the benches at 150 CPU minutes a fault rerun fits inside 200 either way, with 14 or 5 minutes to spare before the short bench's own run in the clean run is counted, which was not measured. Naming the locked row itself would rerun the whole blocks bench, 12.9 CPU minutes at tt without kept runs and about 65 for five corners at that figure, which does not fit.

## Crossed corners

- **Tails at slow transistors with fast passives.** At ss, 0.665 V and res_scale 0.8 the tails run below Vdsat in five blocks: the CTLE tail at -10.1 mV (cold) and -9.4 mV (hot), the samp_latch tail at -16.3 and -25.4 mV, the EPD mux tail at -3.3 and -20.1 mV, the summer's FD tail at 7.6 mV (cold) and its PD tail at -45.0 mV (hot), and the top unit of the centring DAC at 5.9 and -20.5 mV. Every tail on vbn mirrors 40 uA/res_scale, which holds the I*R of the loads, so at res_scale 0.8 the tails carry 1.25 times their tt current and 1.5 times what they carry at the locked slow corners, where slow devices come with res_scale 1.2. The slow devices need their largest Vgs and Vdsat for that current (the CTLE tail's Vdsat is 175 and 201 mV), while the node levels set by I*R and by the dividers stay where they were. With vbn held at 40 uA the CTLE tail margin is +17.7 and +21.9 mV, and with the CTLE tails and the bench's line diode both doubled (half the current density at the same current) it is +34.4 and +37.4 mV. A lower current density on vbn (wider tails with a wider line diode) would mend the tails; it is not applied (crossed corners, CTLE operating point at ss_fast_rc_cold and ss_fast_rc_hot).
- **No band brackets 4 GHz at ss with fast passives.** The stage delay is the load R times the gate capacitance of an nmos_lvt in inversion, and that capacitance falls with slow devices. The locked corners pair slow devices with high R and fast devices with low R, so the two partly cancel, and the crossings add them. At ss, 0.665 V and res_scale 0.8 band 0 runs at 4.40 GHz (cold) and 4.39 GHz (hot) at the middle code and vctrl 0.35 V, so the band search, which starts from band 0 at the middle code, ends in NO_BAND. Band 0 reaches 3.91 and 3.94 GHz at code 0 and vctrl 0.20 V, so the ring could still be tuned to the rate with nothing to spare. At ff, 0.665 V and res_scale 1.2 the bracketing band is 14 (one band to spare) when cold, and at tt with res_scale 0.8 and cap_scale 1.2 it is band 1. The band range would have to reach about 13% lower at band 1 and keep its top, for example with a switched delay capacitance as a range bit (crossed corners, ring bands).
- **Low range, first attempt.** A range pin now adds a second delay capacitance to the ring, and the band search goes on into the low range (band codes 16 to 31) where normal band 0 runs above 4 GHz or would be kept. The first cut drove the channel ends of the switched pair to vdd in the normal range, so that the depleted pair's overlap and fringe stood in for fins taken from the fixed pair. With 396 fixed fins and a 400-fin pair the normal bands ran 1.1% fast at tt, and with 460 fixed fins and a 256-fin pair the low range came out 1.16 times slower. That held the normal band nearest 4 GHz at tt (-0.05%), but the depleted capacitance does not follow the inversion capacitance over process, and the band moved by -1.16% at ss_hot and +1.36% at ff_cold, several centring codes (ring points at the five locked corners against the circuit before). The channel ends now sit on floating nodes that 8-fin switches pull to vss in the low range, and 3 fins came off the fixed pair. The normal bands then move by -0.12% (ss_cold) to +0.09% (ff_hot), and the band that brackets 4 GHz at the middle code is the same at every locked corner (ring tables at the five locked corners on the circuit of 0fa4790 against the same tables on 3633766). With the model fitted at each corner on the new circuit, rx_logic finds the same band and code on the old and the new ring table at tt (6, 17), ss_cold (8, 4) and ff_cold (4, 21), and the old table gives the codes of the last clean-clone run at all five. At ss_hot the code found moves from 12 to 13 and at ff_hot from 11 to 10, because those two shifts (-0.06% and +0.09%) carry the centring code across a count of the frequency meter (model runs on fits at each corner on the circuit of 628a24b). One fin more or less on the fixed pair moves every corner by about 0.1% and cannot put both back, since ss_hot needs a faster ring and ff_hot a slower one. We take the spread to come from the floating nodes' wire and switch capacitance, which does not follow the inversion capacitance of the fins it replaced over process; that has not been checked on its own. The lanes at ss_hot and ff_hot will therefore start one centring code away from before. The low range runs every band 1.15 to 1.20 times slower. With slow transistors and fast passives low band 2 (4.06 GHz, cold) and low band 1 (3.97 GHz, hot) now bracket the rate with two and one bands to spare (crossed corners, ring bands, on 0fa4790). Two more faults remain. The low range's top bands are weak at those crossings, 2 to 4 GHz above the rate: low band 30 swings 0.23 Vppd on c135 when cold, and low bands 29 to 31 do not oscillate when hot, so `phase_swing` misses at both. We suspect the switches' resistance in series with the pair, which the top bands' small gain margin cannot carry; it has not been traced. In the normal range the floating nodes follow the outputs and dip to 180 mV under vss at ff_cold (ring points with the nodes saved), where the open switch conducts weakly from its drain.
- **Low range, second attempt.** The 8-fin range switches made the added capacitance lossy, and the low range's top bands stopped at the hot corners. The switches are now 32 fins and the fixed pair 546 fins, 3 fewer for the switches' larger drain capacitance in the normal range. Against the circuit of the first attempt the normal band nearest 4 GHz moves by -0.060% at tt (band 6), -0.026% at ss_hot (band 7), -0.130% at ss_cold (band 7), +0.030% at ff_hot (band 3) and -0.016% at ff_cold (band 5, both at the 2 ps step limit, where the new circuit's point stops at 4 ps), from ring points at the five locked corners on both circuits. With the switches alone the shift was -0.26% to -0.41%. The ring tables at tt, ss_hot, ss_cold and ff_hot move every normal band by -0.14% to +0.08% against the first attempt's. At ff_cold the two tables differ by -0.38% to +0.34%, because different points fell to the 2 ps step limit in each (the band 5 point and its centring code 17 in the new, the band 7 point in the old). With the model fitted at each corner on the first attempt's circuit and the bring-up run on the new table, rx_logic finds the first attempt's band and code at tt (6, 17), ss_hot (7, 13) and ff_hot (3, 10). At ss_cold the code moves from 4 to 5 with the slower ring. At ff_cold it moves from 21 to 24 in band 4, which follows the 2 ps points of the table rather than the circuit. The low range now runs every band with at least 0.543 Vppd at ss_hot, 0.633 Vppd at ff_hot (low bands 12 to 15), 0.526 Vppd at ss_fast_rc_cold (0.228 before) and 0.509 Vppd at ss_fast_rc_hot for low bands 0 to 7 (ring points over 3 ns). At ss_fast_rc_hot low bands 9 to 15 still die out, and 64 and 128 fins each kept only about one more band (low band 8 at 0.506 and 0.508 Vppd, band 9 at 0.49 and 0.50 Vppd and still falling), so the switches no longer limit there. The top bands lack gain, as normal bands 10 to 15 do at that crossing. A ring that does not start still rings down from its start values for a few ns with steady periods, and the crossed run of the first attempt at ss_fast_rc_hot took frequencies from such runs for low bands 22 to 28, whose swing falls by about half or more within 3 ns in ring points on that circuit, and for normal bands 10 to 15, which die out the same way in the new run. A ring point now fails when its swing over the last whole period falls under 0.8 of that over the first, so the ring table raises, naming the band, and the crossed run counts the band as unsettled. In the crossed runs on the new circuit, ss_fast_rc_cold keeps low band 3 (4.03 GHz) with three spares and meets `phase_swing` (0.526 Vppd). ss_fast_rc_hot keeps low band 2 (3.95 GHz) with two spares, and `phase_swing` misses at 0.0005 Vppd (normal band 15), with normal bands 10 to 15 and low bands 9 to 15 dying out (crossed corners at both crossings on abc2fb2 with this change). With the switches at 32 fins, band 0 runs 1.22 to 1.24 times slower in the low range and band 15 1.18 to 1.21 times (ring points and tables at tt, ss_hot, ff_hot and ff_cold), where the 8-fin switches gave 1.20 at band 0 and 1.05 to 1.06 at band 15 at tt and ff_cold (ring points over 3 ns on the first attempt's circuit), so the wider switches mostly restore the top bands' share of the range pair.
- **Top bands at ss_fast_rc_hot.** Bands 9 to 15 run at 6.7 to 7.8 GHz there, and band 15 oscillates with only 0.026 Vppd on c135, so `phase_swing` misses, although no band near 4 GHz is short of swing (crossed corners, ring bands at ss_fast_rc_hot).
- **PD latches leak at ss_fast_rc_hot.** The PD latches leak 1.55% of their tails in hold against 1%, with a clock drive of 288 mV from their data buffer (347 mV when cold). They sit on vbgm, whose constant-gm diode carries 60 uA there against 40 uA at tt, which pushes the clock pair further out of weak inversion than at ss_hot (0.43%). A larger clock drive for the PD latches would mend it; moving them to vbn, as the other latches were, would change the PD's regeneration (crossed corners, latch bench at ss_fast_rc_hot).
- **PD output falls with R.** With alternating data from the ideal source the PD output saturates at 173 mV with res_scale 1.2 and cap_scale 0.8 at tt, 50 mV with res_scale 0.8 and cap_scale 1.2, and 21 and 7 mV at ss_fast_rc_cold and ss_fast_rc_hot, where the summer's current slope is 0.58 and 0.45 uA/ps against 6.2 uA/ps at tt with res_scale 1.2. The linear region still meets its row (7.8 and 8.2 ps), but the loop gain falls about tenfold, and the damping, which follows its square root, was not measured at the crossings. Not traced yet (crossed corners, detector sweep).

## Open rows after the detector repairs

Figures from the clean-clone run of `.ci/run` on e1b5232 (blocks, fd and lane benches at every corner, schematic and the model fitted in the same run).

- **Horizontal margin, second attempt.** With the summed PD phase and the model fitted from fixed-phase points in traffic the margin is 0.242 UI at ss_cold (0.179 before), set by the odd sampler, and 0.289 to 0.333 UI at the other corners. The row is met.
- **Lane mean phase, third attempt.** The data edges settle 0.093 UI from the c90 crossings at ss_cold (0.070 before), and 0.017 to 0.044 UI at the other corners. The PD's zero in PRBS7 traffic lies at +11.7 ps at ss_cold against -2.4 ps with alternating data, a pattern shift of the held level that the cold corner keeps (see the lock point in traffic under Detector), so the lane settles late there.
- **Lane settling, third attempt.** The phase left after the 32 settling bits is 0.012 to 0.036 UI at tt, ss_hot, ss_cold and ff_hot (0.084 and 0.087 UI at ss_hot and ss_cold before), because the model's lock phase now lies within 0.012 UI of where the transistor loop settles.
- **Model offset at DAC code +31, third attempt.** The DAC is 2.7 times smaller, so code 31 moves the phase only -0.012 to -0.034 UI on transistors. The model agrees within 3.4% at tt and misses by 25% at ss_cold, 29% at ff_hot and 43% at ss_hot (-0.046 against -0.032 UI). At these sizes a difference of 0.01 UI between two 127-bit means decides the row, and the model's summer transfer is fitted about the PD's common mode while the circuit moves along the PD's traffic curve.
- **Pull-in agreement, fourth attempt.** From 0.15 UI off its own mean phase the tt lane comes within 0.05 UI in 2.88 ns and the model in 3.5 ns, 21% apart against 20% (76% before). The model's pull-in is 3.5 to 5.1 ns at every corner, against the 30 ns at ss_hot that its false zeros gave, so pull_in_model is met.
- **Sampling centre, first attempt.** With c90 and c135 summed 3:4 the samplers sit 0.020 UI from the bathtub's centre at tt and 0.026 UI at ss_hot, but 0.090 UI at ss_cold, 0.073 UI at ff_hot and 0.062 UI at ff_cold. The weights were set at ss_hot alone, and the PD's zero in traffic moves from -6.4 ps at ff_hot to +11.7 ps at ss_cold.
- **Sampling centre, second attempt.** With the four-stage phase sum at 3:9:10:5 and the PD latches on vbgm, as committed, the blocks bench at ss_cold put the even sampler 0.042 UI before the eye centre and the odd one 0.003 UI after it (0.090 UI in the first attempt), with the PRBS7 zero at +3.93 ps and a margin of 0.263 UI (14.9 CPU minutes). At ss_hot it put them 0.066 and 0.021 UI before the centre (0.024 UI in the first attempt), with the zero at +1.13 ps, and the margin with the offsets fell to 0.185 UI against 0.20 (0.246 UI without them; 11.8 CPU minutes). The samplers sit about 4.5 ps earlier against the PD's zero than with the det_buf sum, because c90 now carries the lightest load and reaches the pins earlier against s0 (the ring's drive points give 62.0 ps from c90 to s0 at ss_cold, against 66.5 ps before). The weights therefore went to 3:9:9:4 (psi 13.7 ps before c90, 2.4 ps earlier). At ss_hot that moved the PRBS7 zero to +3.29 ps (1.04 ps spread, 0.72 uA/ps), the samplers to 0.044 UI before and 0.000 UI after the centre, and the margin with the offsets to 0.205 UI (0.266 UI without them), with the damping at 1.00 and lock from 6% fast and slow in 0.37 and 0.64 us (blocks at ss_hot on branch wt-phasesum, 11.8 CPU minutes). ss_cold was not run again at 3:9:9:4. If its zero moves as at ss_hot, it lands near +6.1 ps and puts the samplers about 0.025 UI either side of the centre. The two samplers sit 0.045 UI apart at both slow corners, so the row needs their midpoint within 0.008 UI of the centre, and ss_hot's midpoint lies 0.022 UI early. The weights were first found from fixed-phase points at ss_hot with the PD latches moved to vbn in a trial copy: 4:3:8:9 on c0 swapped, c45, c90 and c135 (psi 18.5 ps after c90) put the PRBS7 zero at -28.1 ps and 3:9:10:5 at +2.55 ps, about 1.0 ps earlier for each ps of psi. With the latches on vbn and 3:9:10:5 the zero is +6.13 ps at tt, +2.55 ps at ss_hot and -3.16 ps at ss_cold, against +1.13 ps at ss_hot and +3.93 ps at ss_cold on vbgm, so with the latches on vbn the ss_cold lock point would lie about 7 ps earlier than with them on vbgm. tt and the fast corners were not run through the blocks bench.
- **PD pattern spread, first attempt.** The PD's zero with alternating data, PRBS7 and PRBS31 spreads by 6.7 ps at tt, 2.2 ps at ss_hot, 14.0 ps at ss_cold and 0.42 ps at ff_hot, against 2 ps. PRBS7 and PRBS31 agree within 0.4 ps everywhere, and alternating data puts the zero earlier by up to 14 ps when cold. Which stage carries the dependence (the PD latch's held level through long runs, or the data buffers, which do not limit) has not been traced in a run.
- **PD pattern spread, second attempt.** With the four-stage phase sum at its first weights (3:9:10:5), and the PD latches moved from vbgm to vbn in a trial copy of the detector, the PD's zero at fixed phase spreads by 2.02 ps at tt (+4.61 ps with alternating data, +6.13 ps in PRBS7, +6.63 ps in PRBS31), 0.21 ps at ss_hot (+2.76, +2.55, +2.72 ps) and 1.41 ps at ss_cold (-4.31, -3.16, -2.90 ps), against 6.7, 2.2 and 14.0 ps in the first attempt. The gain at the PRBS7 zero is 4.32 uA/ps at tt, 0.34 uA/ps at ss_hot and 3.75 uA/ps at ss_cold, with reaches of +19.0 and -19.0 uA, +7.4 and -8.6 uA, and +14.6 and -14.4 uA. The ss_hot gain is about half what the staircase gave there (0.77 uA/ps), because the sum swings only 0.12 V peak at ss_hot. The row still misses at tt by 0.02 ps (fixed-phase points in traffic at each corner on branch wt-phasesum, 345, 320 and 356 CPU seconds). ff_hot and ff_cold were not run. With the PD latches still on vbgm, as committed, the blocks bench at ss_cold gives +3.93 ps in PRBS7, -3.00 ps with alternating data and +4.04 ps in PRBS31, a spread of 7.04 ps, with 2.96 uA/ps at the zero (blocks at ss_cold on branch wt-phasesum, 14.9 CPU minutes). At ss_hot on vbgm the spread is 1.02 ps at 3:9:10:5 and 1.04 ps at 3:9:9:4 (blocks at ss_hot).
- **Tail headroom, first attempt.** The smallest tail margin is -22.4 mV at ss_hot, -5.8 mV at ss_cold, -2.4 mV at ff_hot and 0.01 mV at tt, every time at the second quadrature buffer's tail (xqqbuf.Ntail), which takes the polarity product from qmult at its lower level.
- **Tail headroom, second attempt.** The second quadrature buffer's 4-finger pair sat high on its Vgs, so its tail node stayed low. qqbuf's pair went to 12 fingers and qdbuf's to 16, which lifts their tail nodes, and qmult's drop from 470 to 350 ohm raises the product's common mode into qqbuf (15 mV more tail at ss_hot by itself). The on sides of both buffers run deeper in triode, which the stack row already reads as out of reach. The detector's smallest tail margin over the input states is now 25.9 mV at ss_hot (xepdm.Ntail), 39.6 at ss_cold, 43.8 at ff_hot, 52.2 at tt and 61.2 at ff_cold, against -22.4 to 11.1 before, and the other blocks' tails keep 26.5 mV at least (the samplers' at ss_hot). The blocks bench at ss_hot gives a tail headroom of 25.9 mV, an FD output at lock of 0.14 mV (0.69 before), a margin of 0.290 UI (0.289), the samplers 0.024 UI from the eye centre (0.026), and, with the larger FD tail of the entry below, a lock from 6% slow in 0.66 us (1.36) (latch bench at every corner, the ring, loop and sampler operating points at every corner, blocks bench at ss_hot, outside CI).
- **Lock from 6% slow at ss_cold with the summer modelled as built.** In the clean-clone run on e1b5232 the model started 6.1% slow at ss_cold stayed 5.5% slow for the whole 5 us run, where it had locked in 0.25 us before, so `lock_from_slow` failed there. The model's summer averages the PD voltage, whose range in traffic runs from -0.101 to +0.075 V at ss_cold, and over a beat its mean held vctrl against the FD's 13.7 uA, while the circuit's own FD run at -6% gave +2.6 uA into vctrl. With the model's FD current scaled by 1.5 on that run's parameters it locked in 0.69 us. The summer's FD tail then went from 2 to 3 fins with 6.8 instead of 10 kohm of degeneration: the blocks bench at ss_cold gave an FD current of 18.8 uA, +5.1 and -5.0 uA from the FD runs at -6% and +6%, and a model lock from 6% slow in 0.92 us, with its other figures within 1%. But the typical case fitted again with it failed two logic-bench cases: the bring-up found centring code 17 where the table at the held vctrl gave 15, and after the forced loss of lock at -31 the model asserted that the FD's mean current over four beats (-0.41 uA) pulled a -7.5% error further off. So the change was taken back, and the row stays open at ss_cold. The model's FD and summer average over a beat is the part to correct next, against the FD bench's measured currents (model runs on the run's ss_cold parameters, blocks bench at ss_cold and logic bench on the refitted typical case with the larger tail).
- **Lock from 6% slow at ss_cold, second attempt.** A trace of the model's lock run on the ss_cold parameters of the clean-clone run on e1b5232, averaged over 2000 UI at a time, shows a steady state 5.5% slow in which the FD's mean current into the summer (+5.7 uA, its 13.7 uA for the half of each beat in which Q is high) and the PD path's mean (-5.7 uA) cancel, with a mean PD voltage of -27.5 mV. The circuit's own detector and summer at ss_cold, with the ring held 6% slow, give -17.7 mV of mean PD voltage, -1.9 uA from the PD path with the FD disabled, and +2.6 uA with it enabled (+4.5 uA from the FD); at 6% fast, -5.1 mV, -0.07 uA and -3.8 uA. So the model's PD path averages three times the circuit's current over a beat, which holds vctrl. Part of it is the PD curve's ends: the fixed-phase points reach -39.8 and +40.0 ps, and the model held the end values out to the quarter period, while fixed-phase runs at -49.7, -43.7 and +48.3 ps gave -68.2, -96.8 and +83.6 mV, so the curve turns back towards the wrap. With those three points added and the curve run straight across the wrap to its other end, the model's mean PD voltage went to -23.0 mV, but it still stayed 5.5% slow (-6.3% with the wrap and the old points), so the change was not kept. The rest lies in how the model turns a walking phase into summer current: it passes each edge's fixed-phase mean voltage through the summer's static transfer, and the circuit's summer averages less of the saturated negative side. But the FD runs take their data from the ideal 0.25 Vppd source with 30 ps edges, not from the lane's traffic that the fixed-phase points and the model use. Run again with the lane's own data through driver, channel and front end, the circuit at 6% slow gives -29.2 mV of mean PD voltage, -3.6 uA from the PD path and only +1.4 uA with the FD enabled (+4.9 uA from the FD; +3.9 uA at 3% slow, -10.7 uA at 6% fast). So the transistor loop in traffic pulls a 6% slow ring with about 1.4 uA, which would take some 3.5 us to move the 48 pF of Cz by the 0.1 V that 6% needs at ss_cold, and the model's stall, though it overstates the PD path, points at a real weakness of the FD against the PD's mean over a beat (model trace and FD runs with both data sources, with and without the FD, at ss_cold, and fixed-phase runs at three more phases, outside CI).
- **Lock from 6% slow at ss_cold, third attempt.** The summer's FD tail went from 2 to 3 fins with 6.8 instead of 10 kohm of degeneration again, as in the first attempt, since the circuit's own pull in traffic is what falls short. Its two logic-bench misses on the typical case fitted again with it were traced. The bring-up case judged the centring code at the vctrl of the last reference cycle in CENTRING, but the held vctrl moves by about 3 mV whenever the walking PD output swings between its ends (+/-18.6 uA through the hold switch): the code's last bit was decided at 0.3537 V, where code 17 lies 0.035% above the target and is right, and the PD flipped 20 ns before centring ended and took vctrl to 0.3567 V, where the table gives 15. The case now judges the code at the mean vctrl over the last frequency window in CENTRING. The loss at -31 case tripped the model's check that the FD's mean current over four beats pulls towards the target, at -7.49%, with -0.41 uA. Four beats at 7.5% span only 53 UI, and in a stretch of PRBS7 that short the FD's captures follow the pattern's runs, the same cause for which the check averages four beats and not one, so it now averages over one PRBS7 period at least. With both, the logic bench on the typical case fitted again with the larger tail passes its 15 cases, and the blocks bench at ss_cold gives a lock from 6% slow in 0.92 us and from 6% fast in 0.30 us, an FD run at 6% slow of +5.1 uA from the ideal source and +3.1 uA in the lane's traffic (+1.4 uA before; +6.2 uA at 3% slow, -12.0 uA at 6% fast), and a margin of 0.243 UI (typical case written by `scripts/model_case.py` on the larger tail, logic bench on it, blocks bench at ss_cold, outside CI).
- **CI time.** The clean-clone run on a14d1d0 took 88 minutes, 35 of them in the summer fault's rerun of the blocks bench at five corners. With the FD bench for that fault, no DAC segment at doubled wire loads, the blocks bench reduced to the ring and the PD sweep there, the ratio sweep in its own target and KLU in the ring fixture, the run on e1b5232 took 68.6 minutes (benches 63, faults 4.3), with the fixed-phase PD points adding about 7 CPU minutes to each blocks bench and 5 to each lane's fit. The wall time is set by lanes that fall through the retry ladder: at tt with doubled wire loads the free-running run found an operating point that drew 6 to 7 MA at the first two settings and the lane run stopped on a time step at 4 and 2 ps, so it ran at the third setting (42 CPU minutes), and both ff_cold lanes ran at 2 ps (39 and 30 CPU minutes). The ss_cold lane with doubled wire loads, which needed the third setting before, ran at the first with the deserialiser started on a stored word. The fixed-phase PD points 1 and 6 stop on a time step at 5 ps and run at 2 ps at most corners. Open: under 60 minutes needs these lanes at their first setting.
- **CI time, second attempt.** The false operating point of the tt lane with doubled wire loads was the hold inverter's output, which no start value held: the inner drain node of its pmos sat at -6 kV. With `holdb` started at vdd the free-running and lane runs solve at the first setting, and that lane took 18.8 CPU minutes where it took 42. The lane decks now solve with KLU, which takes the same time points as the Sparse solver and gave 30% less CPU on 6 ns of the ff_cold lane at 2 ps, though the lanes in the clean-clone run cost about as much as before, except where retries had gone. The run on 3d98311 took 59.4 minutes (benches 54, faults 4.5): blocks 17 to 25 CPU minutes, lanes 17 to 35, the FD bench 3 to 4.5 and the logic bench 5.5, 365 CPU minutes in all. The last job was the ff_cold lane with doubled wire loads, which the scheduler starts eighth of the jobs queued behind the first eight and which runs at 2 ps (26 CPU minutes, from 32 to 54 minutes), as does the ff_cold lane (35 CPU minutes). At ff_cold the 4 ps run stops at 0.79 ns when a data converter's output swings 0.39 V within one step into the D pin of a kit flop of the deserialiser; with 1 fF of route on both converter outputs it ran on to 8.47 ns, where it stopped on the internal nodes of the second flops, which a bench cannot load, so the route capacitors were not kept (lane deck at ff_cold, outside CI). The run on a5c820f, which adds only the FD output's unit to that design, gave every figure of the run on 3d98311 again and took 55.0 minutes (benches 50, faults 4.0, 339 CPU minutes in the benches).
- **CI time, third attempt.** The clean-clone run on fb1fe1e took 83.9 minutes (benches 77.6 minutes, faults 5.1 minutes). The locked rows put the five mismatch jobs right behind the five lanes, so the blocks benches started 8 to 30 minutes into the run instead of at its start, and the lanes with doubled wire loads after them. Each mismatch job costs 5.0 to 7.9 CPU minutes, the slow corners' blocks benches take the sampler draws again for the bathtub (about 4 CPU minutes each), and the new EPD fault reruns the FD bench at five corners. The benches took 504 CPU minutes against 339 in the run on a5c820f, and the lanes cost 28 to 46 CPU minutes where they took 21 to 33, with the same figures, so most of the rise is the jobs' own CPU time on a machine that ran 10 to 13 processes at once, which this run does not explain further. A first run that ran the fit's benches, the slow corners' sampler draws and the mismatch decks side by side inside their jobs was stopped after 40 minutes, because its lanes cost 34 CPU minutes. The FD bench and the doubled-wire-load PD sweep now take their ring drive from single ring points, which saves the ring table's 3.9 CPU minutes in each. Open: under 60 minutes needs less CPU ahead of the doubled-wire-load lanes, for example in the lanes' own model fits, which repeat most of the runs of the blocks bench at the same corner, or a cheaper sampler deck for the draws.
- **CI time, fourth attempt.** signoff runs one job a core, and inside those jobs the lane, the fit, the ring table, the sampler sweeps and the detector ran two or three ngspice decks side by side, so up to 14 ngspice processes shared 8 cores. A bench now asks `sim.simulations()` how many decks it may run at once: one inside signoff (where signoff has set `SIGNOFF_HEADER` or `SIGNOFF_NETLIST`), else what the call asks for, capped by the machine's cores and by `KOKRING_SIMULATIONS`. Every thread pool and the detector's semaphore take their size from it. Each ngspice run's own CPU is now read from its process, so the lane prints the CPU of its parts and the blocks bench that of each block bench. The tt lane run by hand with two decks at a time on a machine shared with other runs took 18.8 CPU minutes, and the same lane under `signoff sim` one deck at a time took 15.1, with all 44 of its figures the same to the last digit (12157 time points in the lane run and 4522 in the pull-in in both; lane bench at tt on c5eac99, schematic and model, the first run still with the phase-noise run in its fit). In CPU minutes:

  | part of the tt lane | two decks at a time, shared machine | one at a time, inside signoff |
  |---|---|---|
  | model fit | 8.59 | 7.63 |
  | of which the detector's traffic curve and FD runs | 5.43 | 4.86 |
  | of which the ring table | 1.49 | 1.37 |
  | of which the samplers' instants | 0.77 | 0.64 |
  | of which the DAC sweep | 0.57 | 0.49 |
  | model runs | 0.39 | 0.30 |
  | ring snapshot | 0.07 | 0.06 |
  | lane run (352 bits) | 6.72 | 4.99 |
  | free-running ring | 0.36 | 0.29 |
  | pull-in run (128 bits) | 2.61 | 1.84 |
  | whole lane | 18.8 | 15.1 |

  The lane run costs 0.85 CPU seconds a bit at 4 ps when the machine is not oversubscribed. The ss_hot lane, one deck at a time by hand, took 12.1 CPU minutes (fit 6.0, lane run 5.4) and gave the ss_hot figures of the README's lane tables again to the digits shown. The blocks bench at tt, one deck at a time by hand, took 12.5 CPU minutes: the detector 8.0 (its fixed-phase points with the pattern zeros 6.0), the ring 1.8, the model rows 1.0, the loop 0.9 and the samplers 0.7. Two cuts were measured and not kept. A 5 ps step limit stops the tt lane run on a time step at 17.8 ns. At ff_cold, where the 4 ps run stops at 0.79 ns, a 4 ps run went on to 3.54 ns with `itl4=100`, to 8.30 ns with `itl4=100` and `gmin=1e-11` or with reltol 1e-4 and 1 Gohm shunts, not past 0.79 ns with 1 Gohm shunts and `itl4=100` or with `cshunt=1e-18`, and only to 0.21 ns with `trtol=1` (ff_cold lane deck to 12 ns, outside CI). With `itl4=100`, `gmin=1e-11` and `cshunt=1e-17` together the whole ff_cold lane ran at 4 ps (12158 time points against 23208 at 2 ps), but its loop figures moved: 0.053 against 0.110 UIpp of jitter, 0.006 against 0.072 UI of settling error, -0.030 against -0.047 UI of mean phase and a DAC offset of -0.0103 against +0.0060 UI, with the eye (238.6 against 237.9 mV) and the energy (2.22 pJ/bit) nearly where they were. The step limit moves them far more than the options do: at 2 ps with the same options the ff_cold deck gives 0.099 UIpp, 0.066 UI, -0.044 UI and +0.0031 UI, and the tt lane deck run at 2 ps instead of 4 ps gives 0.101 against 0.034 UIpp of jitter, 0.064 against 0.013 UI of settling error, +0.004 against +0.022 UI of mean phase and +0.0058 against -0.0126 UI of DAC offset, with an eye of 280.9 against 279.5 mV (lane decks of the runs above rerun at the other step limit, outside CI, schematic). So both ff_cold lanes still run at 2 ps, and the entry under Lane records the dependence. The lane's fit no longer runs the ring's phase noise, which no lane figure reads, though it cost under a second. What is left lies in the fit that every lane repeats from the blocks bench's runs (7.6 CPU minutes of the tt lane's 15.1, 6.0 of ss_hot's 12.1). In it, the fixed-phase PD points 1 and 6 stop on a time step at 5 ps and run again at 2 ps at tt and ff_cold, though not at ss_hot (49 and 42 CPU seconds at tt against 18 for each other point), about 0.9 CPU minutes in each detector run where it happens, and the DAC sweep takes 30 CPU seconds of operating points at tt (9 at ss_hot). The ff_cold lane, one deck at a time by hand, took 21.0 CPU minutes: fit 9.8 (the detector 5.8 with four runs repeated at 2 ps, the DAC sweep 1.1) and the lane run 10.6 at 2 ps (23208 time points, 1.81 CPU seconds a bit), and the tt lane with doubled wire loads under `signoff sim` took 10.8 (fit 7.3, lane run 2.8 over 177 bits), both with the figures of the README's lane tables to the digits shown. From these runs we expect about 240 CPU minutes in the benches of one CI run, one deck at a time: lanes about 130 (tt 15, ss_hot 12, ss_cold and ff_hot about 13, ff_cold 21, with doubled wire loads tt 11, the slow corners and ff_hot about 10 and ff_cold about 16), blocks about 85 with the five at doubled wire loads, mismatch about 14, FD 7 and logic 4. That is over the 200 that a 2-core machine needs, and the fit repeated in every lane is about 70 of it. Open: the clean-clone run that states the CI time has not been made.

- **CI time, fifth attempt.** The clean-clone run on e868205, the first with the linear phase sum and the new PD latch and with every bench running its decks one after another inside signoff, took 45.0 minutes on 8 cores, with eight ngspice processes at a time, but 284 CPU minutes in the benches: the ten lanes 168 (11.2 to 26.6 each, ff_cold the most at its 2 ps step), the blocks benches 89 (14.0 to 21.2 at the nominal wire loads, 21 at the slow corners with the sampler draws and at ff_cold), mismatch 17, fd 6.5 and logic 4. That is over the 200 CPU minutes that a 2-core machine can run inside 120 minutes. The tt lane took 18.8 CPU minutes against 15.1 with the old detector (fit 9.0, lane run 5.6, pull-in 2.4), so the four summing stages and the larger PD latches cost about 10% a lane. The model's fit that every lane repeats is still the largest share. Not mended. The clean-clone run on 9634f4c, with the two repairs above, took 46.1 minutes and 284 CPU minutes again (lanes 175, blocks 84, mismatch 15, fd 6.5, logic 3.4), with every figure of the run on e868205 the same where both ran.
- **CI time, sixth attempt.** In the clean-clone run on e66c8e0 (267.8 CPU minutes) the five lanes with doubled wire loads spent 7.3 to 11.5 CPU minutes each on the model's whole fit, though no row judged there reads the model, and 30 detector runs stopped on a time step at 5 ps and ran again at 2 ps, nine of them the fixed-phase point at +36 ps. At doubled wire loads the lane now starts from `lock_start`: the codes nearest 4 GHz at the middle vctrl and the vctrl that puts them on it, read from the ring table by the model's own functions, and the PD's zero in PRBS7 traffic from the fewest fixed-phase points that bracket it (two to four), with no model run and no free-running ring (`--model` fits and runs the model there too). The tt lane with doubled wire loads took 5.9 CPU minutes against 12.8, with 0 errors in 127 bits, 279 mV and 0.89 UI of eye, 0.045 UIpp of jitter, 1.60 pJ/bit and +0.005 UI of mean phase as in the run on e66c8e0, started from band 6 and code 22 at -0.0036 UI where the model's training gave band 6, code 20 and +0.0024 UI (three fixed-phase points, lane bench at tt with doubled wire loads, schematic, outside CI). A detector run that stops on a time step now runs again at its own step limit with a charge tolerance of 1e-15 C before it drops to 2 ps. The +36 ps point at tt, which stopped on the bias pin at 4.17 ns, then ran through in 24 CPU seconds against about 50 at 2 ps. The curve is the same at either setting, because the points move along it: at tt the point aimed at +2 ps gave +0.74 ps and 2.43 uA at 5 ps, and the one aimed at 0 ps gave +0.63 ps and 2.44 uA at 1 ps (decks of the run on e66c8e0, outside CI). A 10 ps step limit stopped three of four points on a time step, and the ff_cold lane deck at 4 ps with the tighter charge tolerance stopped at 6.94 ns, so neither was kept. The DAC's 64 operating points at the cold corners fail Newton, gmin and source stepping and fall to ngspice's transient operating point (84 CPU seconds at ss_cold against 10 at ss_hot). 100 Gohm and 10 Tohm node shunts and `itl1=1000` did not mend it, and that is still open.
- **CI time, seventh attempt.** We measured where the CPU goes with one ngspice run at a time (`KOKRING_SIMULATIONS=1`) on 3633766, schematic, on a machine that other runs shared at a load of 5 to 7, which inflates every CPU figure by up to a third between runs of the same deck (the tt lane run took 4.34 CPU minutes in one run and 5.79 in the next, with the same 50 figures). The blocks bench at ss_cold took 16.2 CPU minutes: the detector 7.9, the loop 3.4, the model 2.7 (of which the sampler draws for the bathtub 1.3), the ring 1.5 and the samplers 0.6. Its costliest decks were the DAC sweep (79.5 CPU seconds), the sampler draws (74.6), the ideal-source PD sweep (53.2, rerun after a time-step stop), the fixed-phase point at +36 ps (44.5, rerun), the loop's PD latch draws (64.2 in two decks), the 32 dies' code-zero DAC decks (42.6) and the two PRBS31 points (70.1). The tt lane took 14.1 CPU minutes: the fit 7.5 (the detector's two feed runs, eleven fixed-phase points and four FD runs 4.7, the ring table 1.5, the samplers' instants 0.7, the DAC sweep 0.5), the lane run 4.3, the pull-in 1.6, the model 0.3 and the free-running ring 0.25. The tt lane with doubled wire loads took 6.4, of which the ring table 1.8 and the lane run 3.1. Three cuts were kept: The clean-clone run on a2a7b9a, with these cuts and the ring's range pair, took 37.4 minutes on 8 cores and 203.0 CPU minutes in the benches: lanes 105.3 (4.0 to 7.7 each with doubled wire loads, 11.8 to 20.8 at the nominal loads), blocks 73.8, mismatch 13.7, logic 5.1 and fd 5.0, still over the 200. Its blocks bench at ss_hot stopped at its end on a loop die, after its runs.
- **CI time, eighth attempt.** The clean-clone run on 77f7545 took 36.2 minutes and 191.1 CPU minutes in the benches (lanes 95.3, blocks 72.2, mismatch 12.6, logic 5.6, fd 5.4), under the 200, mostly because the ss_hot lane ran at the 4 ps step once the range pair's nodes were bled (11.4 against 18.8 CPU minutes). Every lane then fits its model from decks that the blocks bench runs to the letter at the same corner (the ring table, the detector's feed, fixed-phase and FD decks, the samplers' instants), and the mismatch and fd benches repeat some of the blocks bench's draws and FD runs. A passed ngspice run is now kept under the hash of every file it reads, comment lines left out, and a bench that asks for the same deck waits on the first run's lock and takes its output. The clean-clone run on 50cc5ec took 25.2 minutes on 8 cores and 149.6 CPU minutes (lanes 99.2, blocks 34.2, mismatch 9.9, logic 5.1, fd 1.3), ended SIGNOFF OPEN, and printed every lane figure of the run on 77f7545 to the last digit. signoff starts the lanes first, so the lanes run the shared decks and the other benches take them. A run on 060fc42 with only documents changed took 29.1 minutes and 172.5 CPU minutes with the same figures, the lanes at 1.08 CPU seconds a bit at tt against 0.82, so the margin to the 200 is about a sixth of the benches' CPU.

  | cut | run that shows it | figures | CPU saved |
  |---|---|---|---|
  | the lane's fit runs the FD at ±6% only, because the model reads the FD's sign at 6% and the 3% runs only checked it (the blocks bench still judges the FD at 3%) | lane bench at tt with this cut alone and on 561a971 with both, against 3633766 | all 50 the same in both | the two 3% runs, 22 CPU seconds at tt and 25 at ss_cold, in each of the five lanes at nominal wire loads |
  | the DAC sweep probes its first code with source stepping at once and sweeps so where the probe converges, else as before | blocks and lane benches at tt on 561a971 against 3633766, and the sweep alone at every corner | the lane's 50 the same; of the blocks bench's, 288 the same and 5 moved: the full scales move in the sixth digit (-5.75762 to -5.75763 uA), INL 0.0268815 to 0.0268734 LSB and DNL 0.000907 to 0.000960 LSB; `dac_to_pd_ratio` and `dac_phase_reach_ui` unchanged | 34.5 to 5.8 CPU s at tt, 10.7 to 3.9 at ss_hot, 6.9 to 4.3 at ff_hot; 0.5 and 1.3 s more at ss_cold and ff_cold for the probe; the blocks bench at ss_cold on 561a971 gave all 298 figures of the run on 3633766 again |
  | a lane with doubled wire loads runs the ring table's points near 4 GHz alone (`ring.near_table`): the pair of bands that brackets 4 GHz, the centring and vctrl sweeps at the nearer, and each next band down or up until no band beyond could come nearer at any centring code (`lane.nearest_codes`), which holds because the bands rise with their code | lane bench with doubled wire loads at tt, ff_hot and ss_cold on 650e51d against 3633766 | all 27 the same at tt (band 6, code 22, -0.0036 UI) from bands 5 to 7, all 26 at ff_hot (band 3, code 21, +0.0079 UI) from bands 2 to 6, walked down from band 6, and all 26 at ss_cold (band 8, code 3, +0.0115 UI) from bands 6 to 9 | ring points 107.1 to 56.9 CPU s at tt, 84.0 to 50.2 at ff_hot and 96.1 to 52.0 at ss_cold |

  A ring point's figures do not depend on the other points in its deck: bands 6 and 8 at tt run alone gave the table's frequency and stage drive to every digit. In the tt lane on 561a971 the FD runs took 19.9 CPU seconds against 38.7 and the DAC sweep 6.6 against 29.2, while its unchanged lane run took 290.5 against 260.3 on the busier machine. Every operating point of the DAC fails its first Newton iteration at every corner, because the OSDI devices leave singular rows (internal drain and thermal nodes, and vbn) at the zero start. At tt 25 of the 64 points then also fail gmin stepping after a long search before source stepping converges. The INL and DNL moves are 10 pA on a code's current, which is the spread between two converged paths. At ss_cold 57 points (ff_cold 33) fail gmin and source stepping and take ngspice's transient operating point, whose end state depends on the steps that failed before it, so no other start gives the cold corners' currents again. With source stepping at once the ss_cold sweep took 35.4 instead of 78.8 CPU seconds but moved 61 of 64 currents by up to 3.1e-4 (code -27: -3.91739 to -3.91616 uA), and `.nodeset v(vbn)=0.35` moved 44 by up to 2.1e-4 with no gain. These were measured and not kept at ss_cold (DAC sweep alone, 561a971 or 3633766): a `.dc` sweep of the code through behavioural bit sources stopped at code 2 on a transient operating point that failed at vbn; one operating point of a deck with all 64 copies side by side, each with its own bias, ran past 600 CPU seconds with Sparse and past 200 with 10 Gohm node shunts, and at tt with KLU it took 112 CPU seconds, fell to the transient operating point and moved every current by 4.5e-4; a start from every node voltage of a 10 Gohm-shunted solution still failed Newton; 10 Gohm shunts converge in 0.1 to 0.2 CPU seconds a point but move code -3 from -435.26 to -436.09 nA; gshunt from 1e-15 to 1e-12, rshunt 1e11 and 1e12, gmin 1e-15 and 1e-10, KLU, gear and itl1=500 all still fell to the transient operating point. KLU in a fixed-phase detector deck at tt kept its 4048 time points and took 10% less CPU, but moved the point's mean summer current by 4e-6 of its value and the PD output's mean by 1.2e-5, which reaches the last digits of the PD zero and the model's start, so it was not kept. Together the three cuts save about 7 CPU minutes of a CI run (the FD runs 2, the DAC sweeps 1, the band points 3.5), which leaves the estimate at 208 to 218 CPU minutes, still over 200. What is left is work that benches may not share (the lanes' fits repeat the blocks bench's ring table and fixed-phase points at the same corner) and transient operating points whose figures hang on their path. Open: the clean-clone run that states the total has not been made.
