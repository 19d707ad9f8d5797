# kokringcdr

kokringcdr is an 8 GBd NRZ receiver slice on ASAP7 at 0.7 V for the host link of an accelerator. A 100 ohm termination feeds one source-degenerated CML CTLE. The CTLE data goes to half-rate CML samplers and to a dynamic phase and frequency detector in which the data edges themselves clock the latches that sample the phases of a four-stage ring at 4 GHz. The detector and a phase-offset DAC drive an R-C loop filter whose voltage tunes the ring, and a CMOS 1:4 deserialiser hands 4-bit words at 2 GHz to the logic. Circuits are hand-written SPICE for ngspice on the kit's BSIM-CMG models.

## Block diagram

```
 driver -> pads, channel -> rx_term -> ctle -+-> samplers (c0, c180) -> cml2cmos -> deser_1to4 -> dout[3:0], clk2g
                                             |
                                             +-> data_shift -> detector: EPD (c0), PD (c90), QPD (c45), QPOL (c135), FD
                                                                   |
                                    offset_dac -> summer <---------+
                                                     |
                              ring (4 x ring_cell, bands, range, centre_dac) <- vctrl <- loop_filter
                                |
                              phase_buf x5 -> c0, c45, c90, c135 to the detector, s0 to the samplers
```

Every leaf block is one subcircuit in `spice/`, and `spice/detector.sp`, `spice/ring.sp` and `spice/kokringcdr_rx.sp` are the levels above them. The levels, bias lines, signs and node names that the blocks share are in `doc/interfaces.md`.

## Loop and clock

The ring's stage delay is its load resistance times the gate capacitance of an nmos_lvt pair in inversion on each output. Sixteen bands steer each stage's tail between a main and an auxiliary pair, a 5-bit centring DAC trims the tail line, and varactors on vctrl tune the ring within a band. The range pin selects the low range (band codes 16 to 31): it closes 32-fin switches that hold the channels of a further 256-fin pair on each output at vss. Band 0 then runs 1.22 to 1.25 times slower and band 15 1.19 to 1.22 times (ring points at tt, ss_hot, ff_hot and ff_cold). This serves slow transistors with fast passives, where normal band 0 runs at 4.40 GHz. With the switches open the pair's channels sit on nodes of their own, which 100 kohm bleed resistors hold at vss on average. Left to leakage those nodes crept through a lane and slowed the ring by 0.15% over 20 ns at ss_hot. Against the ring without the range pair the normal bands first moved by -0.12% to +0.09%, and the wider switches, with 3 fins fewer on the fixed pair, move the band nearest 4 GHz by a further -0.13% (ss_cold) to +0.03% (ff_hot) (ring points at the five locked corners). rx_logic on the model fitted at each corner finds the same band as without the range pair at every locked corner. The centring code it finds is 17 at tt as before, 13 at ss_hot (12 without the range pair), 10 at ff_hot (11), 5 at ss_cold (4), and 24 at ff_cold (21), where the middle point of the new table's centring sweep fell to the 2 ps step limit, which by itself moves it by about 0.34%. In the clean-clone run on a2a7b9a every lane on the new ring carried 127 bits with no error, at every corner and with doubled wire loads, and at ff_cold, with the table's sweeps at one setting, rx_logic took code 21 as before. The bleed resistors speed the ring by about 0.8% and the fixed pair went back to 552 fins, which leaves band 7 at ss_hot 0.12% and band 6 at tt 0.03% from the ring before them (ring points on 01631d9), and rx_logic then takes code 12 at ss_hot (blocks at ss_hot on 72db9ae). No locked corner runs the ring in the low range, because normal band 0 runs below 4 GHz at all five.

Each phase buffer limits: two low-current gain stages sit ahead of the CML output stage, so every detector phase and the samplers' clock reach at least 0.54 Vppd at every corner and every band, although the ring stage itself swings as little as 0.11 Vppd at the top band at ss_hot (0.546 Vppd at ss_hot, blocks in the run on 50cc5ec; the ring stage from ring decks over 20 ns with the bleed resistors). Every detector latch pair (EPD, PD, QPD, QPOL) takes the data through its own two-high CML buffer (`det_buf`) at 0.57 to 0.75 Vppd, which steers the latches' clock pairs hard enough that at most 0.61% of a tail leaks through the tracking side 1 ns into a hold (the PD latch at ff_hot), and the full-regeneration and FD latches sit on vbn, which does not rise when hot as the constant-gm line does. The PD's phase is an interpolated one: four linear `phase_sum` stages (degenerated pairs with split tails) add c0, c45, c90 and c135 on shared loads, 2:10:12:7 by their tail currents, which lie near cos(psi - phase) for psi about 7 ps before c90. These weights cancel the third and fifth harmonics of the limited ring phases, and a pole of gate capacitance on the loads takes out most of the seventh, so the sum crosses where the weights put it and its delay (8.3 to 9.2 ps) follows the devices, not the passives. The PD latches (`pd_latch`) sit on vbn. Each has an lvt 180-fin sample pair and a 54-fin regeneration pair whose sources carry 1200 ohm each, so that the hold gain stays at 0.77 to 0.92 over the corners and the held level is set by the sampled phase, not by the regeneration pair's threshold mismatch. The summer averages the PD output over about two UI, amplifies it in a gain stage and steers a 19 uA pair with it; its degenerated FD pair has a tail 1.5 times the PD pair's, because in PRBS7 traffic at ss_cold the PD's mean over a beat nearly cancelled the FD with the ring 6% slow. The offset DAC's full scale (58 reference units from vbn) is held under 0.8 of the weaker side of the PD's reach in PRBS7 traffic less 3 sigma of the summer's estimated offset current. The loop's PD gain is the slope of the summer current against phase at fixed phases in PRBS7 traffic, and the natural frequency, damping and phase margin follow from it, the ring gain, the filter (Rz 360 ohm, Cz 40 pF, Cr 0.2 pF) and the summer's measured lag, taken as a pole.

## Results at the typical corner

The figures below are from the `blocks`, `fd`, `mismatch`, `lane` and `logic` benches of `signoff run signoff/kokringcdr.toml` in one run of `.ci/run` on a clean clone of commit 50cc5ec (25.2 minutes on 8 cores, with no other simulation on the machine, and 149.6 CPU minutes in the benches), which ended SIGNOFF OPEN. Each row says where it comes from: the schematic (transistors; no layout is drawn on this kit), the model fitted at the corner in the same bench run, or rx_logic's RTL on the model. Limits are the specification's, except the FD, phase-swing, DAC, damping, phase-margin, leak, pattern, phase-sum, centring, lock-phase, tail, mean-phase, static-phase-offset and pull-in rows, which are the project's own.

| figure | value at tt | limit | source, bench |
|---|---|---|---|
| PRBS7 errors through the channel, from the logic's codes | 0 in 127 bits checked | 0 | schematic, lane |
| eye height at the sampler input | 279 mVppd | at least 80 (slow corners) | schematic, lane |
| eye width at the sampler input | 0.89 UI | at least 0.55 (slow corners) | schematic, lane |
| recovered-clock jitter over the checked bits | 0.044 UIpp | at most 0.15 (slow corners) | schematic, lane |
| phase error left after 32 settling bits | 0.004 UI | at most 0.05 | schematic, lane |
| energy, every block on vdd and the bias current | 1.59 pJ/bit | at most 5 | schematic, lane |
| channel loss at 4 GHz, pads excluded | 7.15 dB | 7.0 to 7.3 | schematic, blocks |
| PD linear region, 0.25 Vppd with 30 ps edges, alternating data; points within 10% of the saturated output of a line fitted within 2 ps of the zero | 10.6 ps | at least 4 (slow corners) | schematic, blocks |
| largest hold leak of the detector latches | 0.048% | at most 1% | schematic, blocks |
| PD zero spread over alternating, PRBS7 and PRBS31 data | 1.27 ps | at most 2 | schematic, blocks |
| summed phase's crossing against the same weighted sum of sines | 2.85 ps | at most 3 | schematic, blocks |
| samplers' distance from the eye centre at DAC code zero | 0.029 UI | at most 0.03 | model from schematic benches, blocks |
| smallest tail Vds - Vdsat, every cell and state | 52.2 mV | at least 20 | schematic, blocks |
| smallest Vds - Vdsat of the stacked devices | -163 mV | at least 20 | schematic, blocks |
| DAC full scale over the PD's weaker reach in traffic less 3 sigma of offset | 0.41 | at most 0.8 | schematic, blocks |
| loop damping (natural frequency), phase margin | 1.96 (44 MHz), 62 deg | at least 0.7, at least 45 | schematic, blocks |
| static phase offset of the loop's and PD latches' draws, 3 sigma | 0.014 UI | at most 0.05 | schematic, blocks |
| input offset of the samplers / detector latches, 3 sigma | 7.8 / 9.6 mV with the latches clocked at 4 GHz; the PD latch under PRBS7 holds is unmet (`pd_offset_in_traffic`) | at most 15 | schematic, mismatch |
| FD pull through the summer at +/-3% and +/-6% | 1, 1 (-4.2 / +7.0 uA at +/-6%) | 1 | schematic, fd |
| mean phase of the data edges from the c90 crossings | 0.005 UI | at most 0.05 | schematic, lane |
| lock time from hold release, ring 6% fast / 6% slow | 0.26 / 0.34 us | at most 3 | model, blocks |
| horizontal margin to the 1e-12 bathtub (estimate) | 0.322 UI | at least 0.20 | model, blocks |
| sinusoidal jitter tolerated at 20 MHz (estimate, stretch) | 0.70 UIpp | at least 0.15 | model, blocks |
| pull-in from 0.15 UI to within 0.05 UI of the settled phase | 3.62 ns | at most 20 | model, blocks |
| model's mean phase at code zero against the lane's | 0.008 UI | at most 0.02 | schematic and model, lane |
| ring frequency in the slice against the model, at the handed codes | 0.002% | at most 0.5% | schematic and model, lane |
| eye height, model against transistors, same bits | 0.3% | at most 20% | schematic and model, lane |
| phase offset at DAC code +31, model against transistors | 20.3% (-0.0116 / -0.0146 UI) | at most 20% | schematic and model, lane |
| pull-in time, model against transistors | 32% (3.62 / 2.75 ns) | at most 20% | schematic and model, lane |
| failed checks of the logic bench, cases run | 0, 19 | 0, at least 6 | RTL on the model, logic |
| outputs unknown after reset, every input but clock and reset at X | 0 | 0 | RTL in Icarus, logic |

The margin and the jitter tolerance are estimates from the model, not error rates that a run has shown. The margin takes the eye of the pulse response at the sampler input, 0.01 UI rms random jitter on the data, the ring's phase noise from the delay cell's `.noise` output shaped by the loop, the model's own sampling instants over 4096 bits with the loop running, and each sampler's sampling instant measured on transistors at DAC code zero, and is the smaller of the even and odd samplers' distances to the bathtub at a Q of 7.03. The samplers' distance from the eye centre is taken against the midpoint of the two 1e-12 points of that bathtub. The jitter tolerance is the largest sinusoidal jitter at 20 MHz under which the model, with the same random jitter, makes no error in 8192 bits. The lock time runs from hold release with the centring code overridden 6% off, until the loop's phase stays within 0.1 UI of where it settles and the frequency within 0.1% for the rest of a 5 us run.

The block figures at every corner, schematic:

| corner | PD linear (ps) | PD zero in PRBS7 / alternating (ps) | pattern spread (ps) | phase sum error (ps) | hold leak (%) | DAC/PD | damping (MHz), margin (deg) | FD at lock (mV) | tail / stack headroom (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 10.6 | +0.2 / -1.0 | 1.27 | 2.85 | 0.048 | 0.41 | 1.96 (44), 62 | 0.00 | 52.2 / -163 |
| ss_hot | 18.7 | +2.7 / +2.5 | 0.38 | 2.34 | 0.453 | 0.53 | 1.23 (19), 71 | 0.14 | 25.9 / -160 |
| ss_cold | 9.0 | +1.4 / +0.2 | 1.12 | 2.60 | 0.011 | 0.44 | 2.14 (33), 61 | 0.00 | 30.2 / -164 |
| ff_hot | 15.5 | +0.9 / +1.2 | 0.33 | 2.56 | 0.615 | 0.48 | 1.06 (37), 68 | 0.07 | 43.8 / -150 |
| ff_cold | 7.2 | -0.8 / -2.0 | 1.13 | 2.77 | 0.013 | 0.39 | 2.04 (71), 59 | 0.00 | 61.2 / -174 |

PD linear: 0.25 Vppd with 30 ps edges, alternating data; points within 10% of the saturated output of a line fitted within 2 ps of the zero.

The model's rows at every corner, each from the model fitted in that corner's `blocks` run:

| corner | lock from +6% / -6% (us) | margin (UI) | samplers from the eye centre (UI) | static phase offset, 3 sigma (UI) | jitter tolerance at 20 MHz (UIpp) | pull-in (ns) | band, code |
|---|---|---|---|---|---|---|---|
| tt | 0.26 / 0.34 | 0.322 | 0.029 | 0.014 | 0.70 | 3.62 | 6, 17 |
| ss_hot | 0.35 / 0.60 | 0.240 | 0.029 | 0.038 | 0.70 | 4.62 | 7, 12 |
| ss_cold | 2.68 / 0.51 | 0.266 | 0.033 | 0.016 | 0.70 | 3.62 | 8, 5 |
| ff_hot | 0.18 / 0.25 | 0.375 | 0.009 | 0.025 | 0.70 | 4.00 | 3, 10 |
| ff_cold | 0.17 / 0.21 | 0.346 | 0.025 | 0.010 | 0.70 | 3.12 | 4, 21 |

The lane at every corner, schematic, each started from the codes that rx_logic found on the model fitted in that corner's own run:

| corner | errors | eye height (mV) | eye width (UI) | jitter (UIpp) | settling error (UI) | mean phase (UI) | model's mean phase less the lane's (UI) | energy (pJ/bit) | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 in 127 | 279 | 0.89 | 0.044 | 0.004 | +0.005 | -0.008 | 1.59 | 14 |
| ss_hot | 0 in 127 | 299 | 0.85 | 0.047 | 0.040 | +0.025 | -0.005 | 1.18 | 12 |
| ss_cold | 0 in 127 | 324 | 0.84 | 0.053 | 0.024 | +0.011 | -0.001 | 1.15 | 14 |
| ff_hot | 0 in 127 | 220 | 0.92 | 0.029 | 0.013 | +0.016 | -0.015 | 2.24 | 11 |
| ff_cold | 0 in 127 | 239 | 0.93 | 0.040 | 0.017 | -0.007 | -0.007 | 2.23 | 21 |
| tt, wire loads doubled | 0 in 127 | 279 | 0.89 | 0.054 | 0.032 | +0.000 | not run | 1.57 | 5 |
| ss_hot, wire loads doubled | 0 in 127 | 299 | 0.85 | 0.045 | 0.042 | +0.032 | not run | 1.18 | 5 |
| ss_cold, wire loads doubled | 0 in 127 | 323 | 0.84 | 0.052 | 0.016 | +0.016 | not run | 1.15 | 5 |
| ff_hot, wire loads doubled | 0 in 127 | 219 | 0.92 | 0.031 | 0.021 | +0.012 | not run | 2.23 | 4 |
| ff_cold, wire loads doubled | 0 in 127 | 239 | 0.93 | 0.040 | 0.001 | -0.005 | not run | 2.22 | 8 |

and against the model over the same bits:

| corner | ring against the model (%) | eye height, model against transistors (%) | DAC +31 offset, transistors / model (UI) | error (%) |
|---|---|---|---|---|
| tt | +0.002 | +0.3 | -0.0146 / -0.0116 | 20.3 |
| ss_hot | +0.023 | -1.6 | -0.0344 / -0.0363 | 5 |
| ss_cold | +0.050 | -3.8 | -0.0109 / -0.0134 | 23 |
| ff_hot | -0.014 | +4.9 | -0.0339 / -0.0257 | 24 |
| ff_cold | +0.020 | +4.3 | -0.0073 / -0.0053 | 26 |

Every lane, at every corner and with the wire loads doubled, carries the 127 checked bits with no error from the logic's codes. With the linear phase sum and the PD latches on vbn, the PD's zero in PRBS7 traffic lies between -0.8 and +2.7 ps of the c90 crossing at every corner (it moved from -6.5 to +11.6 ps before). The lane's mean phase lies within 0.025 UI of the c90 crossings at the nominal wire loads and within 0.032 UI with them doubled, both at ss_hot (0.092 UI at ss_cold before), and the model's mean phase comes within 0.015 UI of the lane's, at ff_hot the farthest. The samplers sit 0.009 to 0.029 UI from the eye centre, except at ss_cold, where they sit 0.033 UI from it against 0.03. The model locks from 6% fast in 2.68 us at ss_cold, against 0.17 to 0.35 us at the other corners, inside the 3 us of the row but with little to spare, which has not been traced. From 6% slow it takes 0.21 to 0.60 us, the longest at ss_hot. Every lane leaves less than 0.05 UI of phase error after its 32 settling bits, and the ss_hot lanes leave the most (0.040 UI, and 0.042 UI with doubled wire loads). The DAC still moves the phase only 0.007 to 0.034 UI at code +31 on transistors, so 0.01 UI between two 127-bit means decides the model's agreement, which misses at tt (20.3%), ss_cold, ff_hot and ff_cold and is met only at ss_hot (5%). From the fixed-phase PRBS7 curves and the DAC sweeps the end codes move the lock point 0.006 UI (ff_cold) to 0.040 UI (ss_hot), against the 0.20 UI that the margin scan needs. These rows, the samplers' distance from the eye centre at ss_cold, the stack headroom, the pull-in agreement and the parts not built yet stand in `signoff/pending` with their figures and attempts. The phase sum's error, 3.20 ps at ff_cold in the runs on e868205 and 9634f4c, is 2.34 to 2.85 ps at every corner in the run on 50cc5ec and has left the list. Runs of the tt lane deck at 4, 2, 1 and 0.5 ps settle to phases within about 0.01 UI of each other after about 96 bits, so the loop figures that once moved with the transient's step limit moved with the start: the ring table, taken at a 4 ps step, runs about 0.4% slow at a given vctrl against a finer step, about 7 mV of vctrl. A lane that falls to a finer step therefore first runs the free ring at that step and corrects vctrl (`vctrl_retune_mv`), which took the ff_cold lane's settling error from 0.062 to 0.018 UI (lane bench at ff_cold on 3633766, outside CI, schematic). In the run on 50cc5ec the ff_cold lanes, at 2 ps, retune vctrl by -5.9 mV (-5.0 mV with doubled wire loads) and leave 0.017 UI (0.001 UI) after the settling bits.

The clean-clone run on 77f7545, with the bleed resistors on the ring's range pair, took 36.2 minutes on 8 cores and 191.1 CPU minutes in the benches (lanes 95.3, blocks 72.2, mismatch 12.6, logic 5.6, fd 5.4). Every lane carried 127 bits with no error at every corner and with doubled wire loads, with 0.000 to 0.032 UI of mean phase, 0.001 to 0.015 UI between the model's mean phase and the lane's, and every lane but those at ff_cold at the 4 ps step. It ended SIGNOFF FAIL on one row outside the pending list: at ff_cold the sampler's hold operating point ran off the rails and tail_headroom read -2.4e35 mV (design failure 'Hold point off the rails'). The run before it, on a2a7b9a, took 37.4 minutes and 203.0 CPU minutes. Since then the sampler's headroom deck carries 1e12 ohm node shunts, and a passed ngspice run is kept under the hash of the files it reads (`sim.run_key`, `build/kept_runs`), so a bench that asks for the same deck takes its output. The lane's fit does this for the ring table, fixed-phase and sampler decks that the blocks bench runs at the same corner. The key covers the deck, its header and cells and every file they include, comment lines left out, but not the ngspice binary or the kit's OSDI model, so `make clean` must clear `build/` after either changes.

The tables above are from the clean-clone run on 50cc5ec, with kept runs. It took 25.2 minutes on 8 cores and 149.6 CPU minutes in the benches: the ten lanes 99.2, the blocks benches 34.2, mismatch 9.9, logic 5.1 and fd 1.3. It ended SIGNOFF OPEN, with every row it missed in `signoff/pending`. signoff starts the lanes first, so the lanes run the shared decks and the blocks benches take them, and the blocks benches took 34.2 CPU minutes against 72.2 in the run on 77f7545, the lanes 99.2 against 95.3. Every lane printed the same figures as in the run on 77f7545. The sampler's tail headroom at ff_cold is 37.1 mV, and the tail row is met at every corner, 25.9 mV at ss_hot the least. The model's fit takes 6.0 to 10.8 CPU minutes of each lane at the nominal wire loads, and the ff_cold lanes run at a 2 ps step, because at 4 ps they stop on a kit flop of the deserialiser. The run on 9634f4c, whose figures these tables held before, took 46.1 minutes on 8 cores and 284 CPU minutes (the ten lanes 175, the blocks benches 84, mismatch 15, fd 6.5 and logic 3), over the 200 CPU minutes that would let a run finish inside 120 minutes on a 2-core machine. The runs on 77f7545 and 50cc5ec are under that budget, and `bench_cpu_budget` is no longer in the pending list. A further clean-clone run on 060fc42, whose changes since 50cc5ec touch only the README, the design failures and the pending reasons, took 29.1 minutes and 172.5 CPU minutes (lanes 115.1, blocks 39.5, mismatch 10.7, logic 5.6, fd 1.5), ended SIGNOFF OPEN and printed the same figures. The lane runs took 1.08 CPU seconds a bit at tt against 0.82 on 50cc5ec, so the CPU figures of one set of decks move by about a sixth between runs on this machine.

`doc/eye_tt.png` and `doc/lane_trace_tt.png` are drawn by `scripts/plot_lane.py` from the tt lane of the clean-clone run on a5c820f, before the PD latch and the phase sum changed, `doc/channel_loss.png` and `doc/channel_pulse.png` by `scripts/plot_channel.py` from the channel bench, and `doc/training_tt.png` by `scripts/plot_training.py` from the model on the typical case in `tests/cases/model_tt.json`.

## Training

`rtl/` holds rx_logic, the synthesisable SystemVerilog that trains the slice, one module a file. On the reference clock the sequencer (`sequencer.sv`) runs BAND, CENTRE, TRACK and LOCKED. A frequency meter counts clk2g through a 2-bit prescaler over 256 reference cycles, 1024 counts on rate. The band search rises from band 0, stops at the first band above the rate and keeps the nearer of the bracketing pair in ratio. Where normal band 0 runs above the rate or would be kept, which would leave no band to spare below it, the search starts again from band 0 of the low range. Low band 0 and normal band 15 have no band to spare on one side, so keeping either sets the no-spare bit of BAND, and the bring-up goes on. The centring code is found by a 5-bit successive approximation. TRACK releases hold and enables the FD, and two windows within one count of the target with 1024 error-free checked bits make LOCKED. Only two consecutive windows more than 8 counts off end a lock, never checker errors, and the DAC register is then cleared. The DAC is forced to zero outside LOCKED. FAIL carries a cause: NO_BAND (1, every band of the range searched on one side of the rate), NO_REF (2, from a watchdog in the word domain), and the band, centring and tracking time-outs (3, 4, 5). In the word domain the 4:16 step aligns words, a self-synchronising PRBS7/31 checker counts errors and bits and takes an all-zero or stuck state as loss of sync, and the margin scan steps the DAC over a code range and finds the edges where errors start, or reports in SCAN_EDGES (bits 7 and 15) that a side ran out of codes with no error (`doc/margin_scan.md`). A loss of lock aborts a scan and flags it. Counts cross between the domains Gray-coded or by toggle handshakes, and the registers (CTRL, STATUS, BAND, CENTRE, DAC, ERRORS, BITS, SCAN_CFG, SCAN_EDGES, SCAN_COUNT) sit on the reference clock. BAND (0x08) holds the band search's result and the override:

| bits | field | access |
|---|---|---|
| 3:0 | band found | read |
| 7:4 | band override | read and write |
| 8 | override enable | read and write |
| 12 | range found, 1 for the low range | read |
| 13 | range override | read and write |
| 14 | no spare band: low band 0 or normal band 15 was kept | read |

rx_logic's band output carries the 5-bit band code, whose bit 4 drives the ring's range pin.

`model/` is the real-number model of the slice in SystemVerilog, stepped once a UI: the pulse response at the sampler input, each data edge's crossing from it, the samplers' decisions with an offset at their own sampling instants, the detector (the PD's output voltage against the phase at the pins, and the EPD, QPD and QPOL signs at each data edge that form the FD state), the summer as it is built (its input R-C on the PD voltage, its static transfer to current, and the rest of its measured lag), the DAC current, the Rz-Cz-Cr filter, the ring's band table, centring and vctrl curves, and the 1:4 deserialiser. It hands words to rx_logic and takes its codes back, and it asserts on lock, band and the sign of the frequency error. `scripts/kokring/fit.py` fits every parameter from the block benches at the corner in use, in the same command run: the pulse response from the transistor driver, channel, termination and CTLE, the PD curve from fixed-phase points, each averaged over a whole PRBS7 period of the lane's own data through driver, channel and front end, the FD and DAC currents, the summer's transfer and lag from the loop benches, the filter from its scaled R and C, the ring table from the loaded ring (the low range's bands only where normal band 0 runs above 4 GHz or would be kept, so the locked corners run no more points than before), and the samplers' sampling instants at DAC code zero from the sampler chain.

The simulator for the logic and the model is Icarus Verilog (`iverilog -g2012`); Verilator lints rx_logic with `-Wall` in the unit tests. The `logic` bench (`scripts/logic.py`, `tb/logic_tb.sv`) closes rx_logic's loops around the model on the tt parameter set in `tests/cases/model_tt.json`, which `scripts/model_case.py` writes from a fit at tt with both ranges measured. Its cases: lock from +6% and -6%, a full bring-up, no band that brackets the rate (from below and above), normal band 0 scaled to 3% above the rate so that the search must lock in the low range, low band 0 scaled to 0.5% below the rate so that it is kept with the no-spare bit set, the reference stopped in LOCKED and in TRACK, a deserialiser stuck at zero before and after lock, PRBS31, payload data after lock, a scan with errors at its end codes, a scan on the model's own open eye judged against the model's samplers and its bathtub (once as fitted and once with the model's DAC LSB scaled up after lock as a bench stimulus), a loss of lock during a scan, DAC code +31 written before start, and a forced loss of lock at -31. The reset test (`tb/reset_test.sv`) drives every input but clock and reset to X in Icarus and counts the outputs left unknown. `doc/training_tt.png`, drawn by `scripts/plot_training.py` on the same parameter set, shows the band search, centring, vctrl and phase to lock.

## How the lane runs

The lane bench (`scripts/lane.py`) first fits the model at its corner from fresh block bench runs (the detector's traffic curve and its FD runs at ±6%, without the ideal-source sweep, the lock run and the FD runs at ±3% that only blocks rows read) and runs rx_logic on it through the whole bring-up. The band, centring code and filter voltage that the logic leaves in LOCKED start the transistor lane, and the model's lock phase places its first data edge: the ring nodes and varactor gates start from a snapshot of the running ring at those codes, the edge's arrival at the detector is predicted from the pulse response, and the driver's start is shifted so that the edge meets a c90 crossing at that phase. A free-running run of the ring in the slice at the same codes gives `ring_freq_model_error_pct` and is a measurement only; nothing in it corrects the start. The lane run carries 32 settling bits, one PRBS7 period and 16 more bits through the driver, pads, channel and the whole transistor slice, and the bits read at the deserialiser's outputs are compared with the bits sent, with the latency found by search. The model runs the same bits from the same start, which gives `eye_height_model_error_pct` over the same bits at the sampler input. After the checked bits and the deserialiser's 16-bit tail the DAC steps to +31 on the transistors and on the model, and after 48 more bits the mean phase over one PRBS7 period, less that at code zero, gives `dac_offset_model_error_pct`. The model's mean phase over the checked bits at code zero, against the lane's, gives `lock_phase_model_error_ui`. At tt a pull-in run follows, started 0.15 UI from the lane run's own mean phase, and is timed against the model started 0.15 UI from its own. With the wire loads doubled no row reads the model, the DAC segment, the pull-in or the free-running ring, so the lane there starts without the model's fit, from the codes nearest 4 GHz at the middle vctrl and the vctrl that puts them on it (read by the model's own functions from the ring table's points near 4 GHz: the two bands that bracket it, the centring and vctrl sweeps at the nearer one, and each next band down or up until no band beyond could come nearer at any centring code, since the bands rise with their code) and from the PD's zero in PRBS7 traffic, found with the two to four fixed-phase points that bracket it, and it stops after the deserialiser's tail (`--model` fits and runs the model there too, and `--dac-segment` adds the DAC segment). The deserialiser's kit flops need `.options rshunt=1e10` for the operating point and start on a stored word (every flop holding zero), because left free they sent the operating point away from the ring snapshot at ss_cold with doubled wire loads, and the transient uses gear integration with a 4 ps step limit. Where a run stops on a time step it is repeated at 2 ps, then at a relative tolerance of 1e-4 with 1 Gohm node shunts at 4, 2 and 1 ps, because at ff_hot the default tolerance can find an operating point that draws megaamperes and at ff_cold the tighter one finds none with the weaker shunts.

## Mismatch

The `mismatch` bench (`scripts/mismatch.py`) draws every device of the latches that make decisions: the sampler's samp_latch, the PD latch and the full-regeneration det_latch as the EPD uses it (the QPD, QPOL and FD latches are the same variant). Each device's `delvtrand` is a normal draw of 15 mV over the square root of its fins (nfin times nf), seeded from a readable name such as `sampler/die07/evenm`, so a draw is the same die at every corner. Note that a positive `delvtrand` lowers the threshold in BSIM-CMG. Thirty draws of a kind run in one deck, each latch in its place with its clock at 4 GHz:

- the sampler with its own phase_buf driven by sines of the ring stage through the stage's load resistance, all five samp_latch and the clock converter, with the even and odd masters fed from the CTLE stand-in of the sampler benches (300 ohm);
- a detector pair with the data through data_shift and the pair's own det_buf, the pair's mux as load, and each latch's phase input fed from the Thevenin source of its driver (the ring stage for c0, the summing buffers for the PD's c90).

The decision input of a detector latch is its phase input. The data edge is its clock, and the latch takes the sign (EPD, QPD, QPOL, FD) or the level (PD) of the phase at that edge, so an offset there moves the detector's zero. Mismatch of the clock pair is drawn too and shows up referred to that input.

A latch at 4 GHz keeps part of its last decision, about 5 mV in the sampler and 0.7 mV in the full-regeneration latch, so a binary latch is tested after a known decision. Windows of four cycles hold a 40 mV high preset, a test, a low preset and a test, and two binary searches of eight steps find the threshold after a high and after a low decision. The offset is their midpoint. The PD latch passes its held level to the mux, so each draw's balance point, the input at which the mean held output over a hold is zero, is found by ten steps of bisection from +-256 mV to a 0.25 mV bracket, each step read after one settling hold. A draw whose mean held output does not change sign in that range fails the bench and is counted (`pd_unbalanced_draws`). The bench also prints the lock-phase offset that the PD latch's |mean| + 3 sigma gives through the summed phase's slope at the latch input (`pd_latch_phase_offset_3sigma_ps`). The rows take |mean| + 3 sigma, untrimmed. The latches are clocked at 4 GHz here. Under the PRBS7 holds of traffic the PD latch's regeneration pair weighs 1.6 to 1.9 times more, and one-device sensitivities then give 14.9 to 17.8 mV for the PD latch, which stands in the pending list (`pd_offset_in_traffic`).

Figures of the `mismatch` bench in the clean-clone run of `.ci/run` on 50cc5ec (schematic, 30 draws a kind, |mean| + 3 sigma):

| corner | sampler (mV) | sampler memory, largest (mV) | full-regeneration latch (mV) | PD latch (mV) | PD latch as a lock phase (UI) | CPU (min) |
|---|---|---|---|---|---|---|
| tt | 7.80 | 5.7 | 9.57 | 8.66 | 0.0097 | 2.4 |
| ss_hot | 9.13 | 7.0 | 10.21 | 9.64 | 0.0151 | 0.8 |
| ss_cold | 7.97 | 6.0 | 9.39 | 7.66 | 0.0097 | 0.9 |
| ff_hot | 8.87 | 6.1 | 9.66 | 11.52 | 0.0128 | 2.4 |
| ff_cold | 7.39 | 4.7 | 9.46 | 8.54 | 0.0079 | 3.3 |

The sampler, the full-regeneration and the PD latches meet 15 mV at every corner with their clocks at 4 GHz, and every PD draw has a balance point inside the bisection's range; the PD latch under PRBS7 holds is unmet (`pd_offset_in_traffic`). Through the summed phase's slope the PD latch's offset is 0.008 to 0.015 UI of lock phase.

The loop is drawn in the blocks bench, because its static phase offset needs the PD gain in traffic that the bench measures at the same corner. Thirty-two seeded dies of the summer, the FD mux and the offset DAC at lock give the offset current into vctrl, over the PD gain a phase, and each die's two PD latches, drawn under the mismatch bench's seed names and bisected as there, add their mean offset over the summed phase's slope. `loop_phase_offset_3sigma_ui` is |mean| + 3 sigma of that sum, held to 0.05 UI at every corner, and a die whose PD latch has no balance point fails the blocks bench. At ss_hot and ss_cold the blocks bench also runs the sampler draws, and the bathtub takes the 3-sigma sampler offset as the samplers' threshold and the 3-sigma static phase offset as a shift of both samplers, each with either sign, and `model_margin_ui` is the worst of the four. Each die's own even and odd thresholds give `model_margin_worst_draw_ui`.

In the run on 50cc5ec the static phase offset at 3 sigma, with each die's summer, FD mux, DAC and PD latches together, is 0.0139 UI at tt, 0.0377 UI at ss_hot, 0.0161 UI at ss_cold, 0.0249 UI at ff_hot and 0.0100 UI at ff_cold, and the margin at the slow corners with both offsets is 0.240 UI at ss_hot and 0.266 UI at ss_cold, model from schematic benches, against at least 0.20.

## Running it

Two commands do all the set-up on a fresh machine with the kit, ngspice and `signoff` installed (Python packages come from PyPI):

| command | what it does |
|---|---|
| `make lane` | fits the model at tt, runs rx_logic on it and the transistor lane from its codes (about 20 CPU minutes), and prints the figures |
| `make test` | runs the unit tests of the measurement code, prints the open items and runs `signoff run signoff/kokringcdr.toml` |

`make lane CORNER=ss_hot` runs another corner (`scripts/lane.py --wire-scale 2` doubles the wire loads), `make blocks` runs the block benches and the model rows, `make fd` runs the FD bench, `make mismatch` runs the mismatch bench, `make pd-ratio` sweeps the PD's regeneration ratio at the slow corners into `doc/pd_ratio.md`, `make crossed` runs the shortest bench of every block at the six crossings of process, supply and passives that the locked corners do not hold and records them in `doc/corners.md` (`CROSSING=name` runs one), `make logic` runs the logic bench (Icarus Verilog and Verilator come from apt in `.ci/run`), and `make plots` redraws the PNGs in `doc/` from the last runs and the training trace from `tests/cases/model_tt.json`.

Run by hand, a bench runs up to two or three of its simulations side by side, never more than the machine has cores, and `KOKRING_SIMULATIONS=1` (or any count) caps that further. Inside signoff it runs them one after another, because signoff already gives every bench job its own core.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. It runs the `blocks`, `fd`, `mismatch` and `lane` benches of `signoff/kokringcdr.toml` at every corner of the locked limits and the `logic` bench once, holds each figure to the specification, and applies each fault patch in `tests/faults/` to a copy and reruns the row it must fail: the DAC applied in TRACK fails the logic bench, and the summer's FD inputs crossed and the EPD latches' c0 inputs crossed each fail the FD bench's pull row. Every bench prints its CPU minutes (`cpu_min`), the blocks bench those of each block bench (`blocks_part_*_cpu_min`), and the lane those of its parts: the model's fit with each of its benches (`lane_part_fit_cpu_min`, `lane_fit_*_cpu_min`), the model runs, the ring snapshot, the lane run, the free-running ring and the pull-in (`lane_part_*_cpu_min`), with the time points that ngspice kept in each transient (`lane_run_timepoints`) and the lane run's CPU seconds a bit. `.ci/run` prints its wall time at the end. At doubled wire loads the blocks bench runs only the PD sweep, with its ring drive from single ring points at the band nearest 4 GHz, because only `pd_linear` is judged there. The FD bench takes its drive and the ring gain the same way. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which also names every row, bench and fault that is not built yet, with the reason. CI runs `.ci/run`, which calls `make test`.

## Repository

| path | contents |
|---|---|
| `spice/` | leaf subcircuits and the detector, ring and slice levels |
| `bench/channel.sp` | channel (RLGC ladder with skin and dielectric branches, bump, via, ball) and pads |
| `rtl/` | rx_logic, synthesisable SystemVerilog |
| `model/` | the real-number model of the slice |
| `tb/` | the logic bench, the model's scenario harness, the reset test and the test of the margin scan's edge search |
| `scripts/blocks.py`, `scripts/lane.py`, `scripts/logic.py` | the `blocks`, `lane` and `logic` benches |
| `scripts/kokring/` | block benches, driver, channel, lane measurements, the model's fit and its jitter budget |
| `scripts/model_case.py` | writes `tests/cases/model_tt.json`, the model fitted at tt for the logic bench and the tests |
| `tests/` | unit tests of the measurement code, the model and the logic |
| `tests/faults/` | deliberate test bugs, applied to a copy by the sign-off |
| `signoff/` | the configuration, the locked limits and the open items |
| `doc/` | interfaces, design review, design failures and plots |
