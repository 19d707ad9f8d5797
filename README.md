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
                              ring (4 x ring_cell, bands, centre_dac) <- vctrl <- loop_filter
                                |
                              phase_buf x5 -> c0, c45, c90, c135 to the detector, s0 to the samplers
```

Every leaf block is one subcircuit in `spice/`, and `spice/detector.sp`, `spice/ring.sp` and `spice/kokringcdr_rx.sp` are the levels above them. The levels, bias lines, signs and node names that the blocks share are in `doc/interfaces.md`.

## Loop and clock

Each phase buffer limits: two low-current gain stages sit ahead of the CML output stage, so every detector phase and the samplers' clock reach at least 0.55 Vppd at every corner and every band, although the ring stage itself swings as little as 0.13 Vppd at the top band at ss_hot. Every detector latch pair (EPD, PD, QPD, QPOL) takes the data through its own two-high CML buffer (`det_buf`) at 0.57 to 0.75 Vppd, which steers the latches' clock pairs hard enough that at most 0.5% of a tail leaks through the tracking side 1 ns into a hold, and the full-regeneration and FD latches sit on vbn, which does not rise when hot as the constant-gm line does. The PD's phase is c90 and c135 summed 3:4 by the tail currents of four `det_buf` stages on shared loads, so both paths into the PD latches are delayed by transistors alone and the lock point sits a fixed share of the period after the c90 crossing, placed so that the samplers sit near the eye centre. The summer averages the PD output over about two UI, amplifies it in a gain stage and steers a 19 uA pair with it. The offset DAC's full scale (58 reference units from vbn) is held under 0.8 of the weaker side of the PD's reach in PRBS7 traffic less 3 sigma of the summer's estimated offset current. The loop's PD gain is the slope of the summer current against phase at fixed phases in PRBS7 traffic, and the natural frequency, damping and phase margin follow from it, the ring gain, the filter (Rz 360 ohm, Cz 40 pF, Cr 0.2 pF) and the summer's measured lag, taken as a pole.

## Results at the typical corner

The figures below are from the `lane`, `blocks` and `logic` benches of `signoff run signoff/kokringcdr.toml` in one run of `.ci/run` on a clean clone of commit a14d1d0 (88 minutes on 8 cores), which ended SIGNOFF OPEN: every failing row stands in `signoff/pending`, and both faults were caught. After that run only this README, its eye and lane-trace plots (redrawn from that run's tt lane) and one reason in `signoff/pending` changed. The benches are the same scripts that `make lane`, `make blocks` and `make logic` run. Each row says where it comes from: the schematic (transistors; no layout is drawn on this kit), the model fitted at the corner in the same bench run, or rx_logic's RTL on the model. Limits are the specification's, except the FD, phase-swing, DAC, damping, mean-phase and pull-in rows, which are the project's own. Rows judged only at the slow corners are marked.

| figure | value at tt | limit | source, bench |
|---|---|---|---|
| PRBS7 errors through the channel, from the logic's codes | 0 in 127 bits checked | 0 | schematic, lane |
| eye height at the sampler input | 278 mVppd | at least 80 (slow corners) | schematic, lane |
| eye width at the sampler input | 0.89 UI | at least 0.55 (slow corners) | schematic, lane |
| recovered-clock jitter over the checked bits | 0.065 UIpp | at most 0.15 (slow corners) | schematic, lane |
| phase error left after 32 settling bits | 0.045 UI | at most 0.05 | schematic, lane |
| energy, every block on vdd and the bias current | 1.43 pJ/bit | at most 5 | schematic, lane |
| channel loss at 4 GHz, pads excluded | 7.15 dB | 7.0 to 7.3 | schematic, blocks |
| channel pulse response against the IFFT of S21 | 0.023% of the peak | at most 5% | schematic, blocks |
| PD linear region, 0.25 Vppd with 30 ps edges | 8.3 ps | at least 4 (slow corners) | schematic, blocks |
| FD output at +3% / -3% ring frequency | -113 / +114 mV | opposite signs | schematic, blocks |
| FD output at +6% / -6% ring frequency | -85 / +100 mV | opposite signs | schematic, blocks |
| FD output in lock | 0.02 mV | at most 10 | schematic, blocks |
| spare bands beside the band that brackets 4 GHz | 6 | at least 1 | schematic, blocks |
| smallest Vds - Vdsat of the stacked devices | -138 mV | at least 20 | schematic, blocks |
| smallest differential swing of the five phases | 0.61 Vppd | at least 0.5 | schematic, blocks |
| DAC full scale over the summer current at the PD's saturated output | 0.67 | at most 0.8 | schematic, blocks |
| loop damping (natural frequency) | 1.78 (73 MHz) | at least 0.7 | schematic, blocks |
| mean phase of the data edges from the c90 crossings | -0.016 UI | at most 0.05 | schematic, lane |
| lock time from hold release, ring 6% fast / 6% slow | 0.22 / 0.19 us | at most 3 | model, blocks |
| horizontal margin to the 1e-12 bathtub (estimate) | 0.278 UI | at least 0.20 | model, blocks |
| sinusoidal jitter tolerated at 20 MHz (estimate, stretch) | 0.62 UIpp | at least 0.15 | model, blocks |
| pull-in from 0.15 UI to within 0.05 UI of the settled phase | 3.75 ns | at most 20 | model, blocks |
| ring frequency in the slice against the model, at the handed codes | 0.006% | at most 0.5% | schematic and model, lane |
| eye height, model against transistors, same bits | 0.2% | at most 20% | schematic and model, lane |
| phase offset at DAC code +31, model against transistors | 9% (-0.069 / -0.063 UI) | at most 20% | schematic and model, lane |
| pull-in time, model against transistors | 76% (3.75 / 2.13 ns) | at most 20% | schematic and model, lane |
| failed checks of the logic bench, cases run | 0, 15 | 0, at least 6 | RTL on the model, logic |
| outputs unknown after reset, every input but clock and reset at X | 0 | 0 | RTL in Icarus, logic |

The margin and the jitter tolerance are estimates from the model, not error rates that a run has shown. The margin takes the eye of the pulse response at the sampler input, 0.01 UI rms random jitter on the data, the ring's phase noise from the delay cell's `.noise` output shaped by the loop (0.005 UI rms at tt), the model's own sampling instants over 4096 bits with the loop running (0.015 UI rms), and each sampler's sampling instant measured on transistors at DAC code zero, and is the smaller of the even and odd samplers' distances to the bathtub at a Q of 7.03. The jitter tolerance is the largest sinusoidal jitter at 20 MHz under which the model, with the same random jitter, makes no error in 8192 bits. The lock time runs from hold release with the centring code overridden 6% off, until the loop's phase stays within 0.1 UI of where it settles and the frequency within 0.1% for the rest of a 5 us run; the phase at an edge is a 16-edge mean with each edge's delay through the channel taken out. The logic's own bring-up on the model at tt, band search and centring included, declares LOCKED 8.2 us after start.

The other figures printed at tt are a PD gain of 5.2 uA/ps at the summer output with alternating data and 3.3 uA/ps with PRBS7 data (the model takes the latter), a DAC LSB of 0.0006 UI of static offset, a proportional step of 0.47% of the ring frequency, and an estimated summer offset current of 1.6 uA sigma (0.087 of the PD current, from each device's threshold sensitivity and 15 mV over the root of its fin count). The block figures at every corner, schematic:

| corner | PD linear (ps) | PD zero at the pins (ps) | phase swing (Vppd) | DAC/PD | damping (MHz) | FD at lock (mV) | headroom (mV) |
|---|---|---|---|---|---|---|---|
| tt | 8.3 | -5.4 | 0.609 | 0.67 | 1.78 (73) | 0.02 | -138 |
| ss_hot | 19.6 | +4.6 | 0.548 | 0.71 | 1.13 (32) | 2.12 | -148 |
| ss_cold | 9.9 | -12.0 | 0.565 | 0.65 | 1.64 (46) | 0.01 | -122 |
| ff_hot | 10.1 | +12.3 | 0.634 | 0.75 | 0.93 (59) | 5.72 | -188 |
| ff_cold | 5.1 | -2.5 | 0.657 | 0.68 | 1.90 (122) | 0.01 | -160 |

The model's rows at every corner, each from the model fitted in that corner's `blocks` run:

| corner | lock from +6% / -6% (us) | margin (UI) | even / odd margin (UI) | jitter tolerance at 20 MHz (UIpp) | pull-in (ns) | band, code | PD gain in PRBS7 / alternating data (uA/ps) |
|---|---|---|---|---|---|---|---|
| tt | 0.22 / 0.19 | 0.278 | 0.278 / 0.303 | 0.62 | 3.75 | 6, 16 | 3.33 / 5.18 |
| ss_hot | 0.40 / 0.31 | 0.254 | 0.254 / 0.297 | 0.54 | 30.00 | 7, 12 | 2.02 / 1.43 |
| ss_cold | 0.42 / 0.25 | 0.179 | 0.179 / 0.223 | 0.54 | 4.25 | 8, 4 | 1.09 / 2.74 |
| ff_hot | 0.14 / 0.18 | 0.346 | 0.361 / 0.346 | 0.62 | 4.25 | 3, 10 | 1.53 / 3.39 |
| ff_cold | 0.10 / 0.14 | 0.333 | 0.333 / 0.345 | 0.91 | 8.25 | 4, 20 | 5.73 / 10.50 |

The lane at every corner, schematic, each started from the codes that rx_logic found on the model fitted in that corner's own run:

| corner | errors | eye height (mV) | eye width (UI) | jitter (UIpp) | settling error (UI) | mean phase (UI) | even/odd (UI) | energy (pJ/bit) |
|---|---|---|---|---|---|---|---|---|
| tt | 0 in 127 | 278 | 0.89 | 0.065 | 0.045 | -0.016 | +0.018 | 1.43 |
| ss_hot | 0 in 127 | 299 | 0.85 | 0.104 | 0.084 | -0.025 | +0.014 | 1.09 |
| ss_cold | 0 in 127 | 328 | 0.84 | 0.099 | 0.087 | -0.070 | +0.018 | 1.02 |
| ff_hot | 0 in 127 | 216 | 0.92 | 0.050 | 0.042 | +0.045 | +0.008 | 2.09 |
| ff_cold | 0 in 127 | 234 | 0.92 | 0.078 | 0.072 | -0.002 | +0.008 | 1.98 |
| tt, wire loads doubled | 0 in 127 | 277 | 0.89 | 0.065 | 0.045 | -0.014 | +0.018 | 1.44 |
| ss_hot, wire loads doubled | 0 in 127 | 299 | 0.85 | 0.104 | 0.084 | -0.024 | +0.014 | 1.10 |
| ss_cold, wire loads doubled | 0 in 127 | 329 | 0.84 | 0.131 | 0.097 | -0.083 | +0.016 | 1.02 |
| ff_hot, wire loads doubled | 0 in 127 | 216 | 0.92 | 0.050 | 0.045 | +0.045 | +0.008 | 2.10 |
| ff_cold, wire loads doubled | 0 in 127 | 233 | 0.92 | 0.104 | 0.089 | -0.004 | +0.008 | 1.98 |

and against the model over the same bits:

| corner | ring against the model (%) | eye height, model against transistors (%) | DAC +31 offset, transistors / model (UI) | error (%) | first edge from the model's lock phase (UI) |
|---|---|---|---|---|---|
| tt | -0.006 | +0.2 | -0.063 / -0.069 | 9 | -0.017 |
| ss_hot | +0.029 | -9.5 | -0.148 / -0.233 | 57 | -0.011 |
| ss_cold | +0.042 | -8.1 | -0.078 / -0.093 | 20 | -0.009 |
| ff_hot | -0.014 | +6.5 | -0.225 / -0.255 | 13 | -0.023 |
| ff_cold | -0.033 | +4.8 | -0.032 / -0.068 | 111 | -0.043 |
| tt, wire loads doubled | -0.004 | -0.6 | -0.063 / -0.068 | 7 | -0.018 |
| ss_hot, wire loads doubled | +0.028 | -9.1 | -0.146 / -0.250 | 71 | -0.014 |
| ss_cold, wire loads doubled | -0.018 | -9.8 | -0.061 / -0.097 | 59 | -0.008 |
| ff_hot, wire loads doubled | -0.014 | +5.5 | -0.225 / -0.251 | 12 | -0.027 |
| ff_cold, wire loads doubled | +0.026 | +2.6 | -0.028 / -0.062 | 123 | -0.047 |

Every lane, at every corner and with the wire loads doubled, carries the 127 checked bits with no error from the logic's codes, and the ring in the slice sits within 0.05% of the model at the handed codes. The ring table had read the ring up to 0.7% slow at ss_cold, and the lane there had slipped cycles (24 errors), because each table point started the ring's outputs on a fixed common mode and the varactor coupling capacitors carried the error onto the varactor gates for a few nanoseconds. Each point now starts on the common mode of the ring's balanced operating point, and the table's fixture loads the clock converter as the deserialiser does, so that every ff_cold point runs at the lane's 4 ps step. The ss_cold and ff_cold lanes with doubled wire loads still stop on a time step at their first setting and run at a later one (4 ps at a tighter tolerance, and 2 ps). The model's phase offset at DAC code +31 agrees with the transistors within 9% at tt, 13% at ff_hot and 20% at ss_cold, but not at ss_hot (57%), where the DAC's full scale comes to 0.92 of the saturated PD current of the PRBS7 sweep and the model settles near the knee of that curve, or at ff_cold (111%). The pull-in times differ by 76%, although the small-signal loop agrees, and the model's own pull-in at ss_hot takes 30 ns against 20, where the PRBS7 PD curve that it takes has a kink near -15 ps. The phase left after the settling bits misses 0.05 UI at ss_hot, ss_cold and ff_cold (0.084, 0.087 and 0.072 UI), because the lane starts on the model's lock phase and the transistor loop settles elsewhere. At ss_cold the mean phase (0.070 UI) and the horizontal margin (0.179 UI) are both set by the PD's zero 12.8 ps from the c90 crossing there. These rows, the stack headroom and the parts not built yet stand in `signoff/pending` with their figures and attempts.

The even/odd figure is the mean phase of the edges that meet a rising c90 crossing less that of the edges that meet a falling one, over the checked bits. It is set by the data, not the clock: the two halves of c90 differ by under 0.01 ps, and the data edges at even and odd positions of the checked PRBS7 period sit about 2 ps apart on the bit grid through the channel's ISI.

`doc/eye_tt.png` and `doc/lane_trace_tt.png` are drawn by `scripts/plot_lane.py` from the tt lane of that run, `doc/channel_loss.png` and `doc/channel_pulse.png` by `scripts/plot_channel.py` from the channel bench, and `doc/training_tt.png` by `scripts/plot_training.py` from the model at tt.

## Training

`rtl/` holds rx_logic, the synthesisable SystemVerilog that trains the slice, one module a file. On the reference clock the sequencer (`sequencer.sv`) runs BAND, CENTRE, TRACK and LOCKED. A frequency meter counts clk2g through a 2-bit prescaler over 256 reference cycles, 1024 counts on rate. The band search rises from band 0, stops at the first band above the rate and keeps the nearer of the bracketing pair in ratio. The centring code is found by a 5-bit successive approximation. TRACK releases hold and enables the FD, and two windows within one count of the target with 1024 error-free checked bits make LOCKED. Only two consecutive windows more than 8 counts off end a lock, never checker errors, and the DAC register is then cleared. The DAC is forced to zero outside LOCKED. FAIL carries a cause: NO_BAND (1), NO_REF (2, from a watchdog in the word domain), and the band, centring and tracking time-outs (3, 4, 5). In the word domain the 4:16 step aligns words, a self-synchronising PRBS7/31 checker counts errors and bits and takes an all-zero or stuck state as loss of sync, and the margin scan steps the DAC over a code range and finds the edges where errors start. A loss of lock aborts a scan and flags it. Counts cross between the domains Gray-coded or by toggle handshakes, and the registers (CTRL, STATUS, BAND, CENTRE, DAC, ERRORS, BITS, SCAN_CFG, SCAN_EDGES, SCAN_COUNT) sit on the reference clock.

`model/` is the real-number model of the slice in SystemVerilog, stepped once a UI: the pulse response at the sampler input, each data edge's crossing from it, the samplers' decisions with an offset at their own sampling instants, the detector (the PD's output voltage against the phase at the pins, and the EPD, QPD and QPOL signs at each data edge that form the FD state), the summer as it is built (its input R-C on the PD voltage, its static transfer to current, and the rest of its measured lag), the DAC current, the Rz-Cz-Cr filter, the ring's band table, centring and vctrl curves, and the 1:4 deserialiser. It hands words to rx_logic and takes its codes back, and it asserts on lock, band and the sign of the frequency error. `scripts/kokring/fit.py` fits every parameter from the block benches at the corner in use, in the same command run: the pulse response from the transistor driver, channel, termination and CTLE, the PD curve from fixed-phase points, each averaged over a whole PRBS7 period of the lane's own data through driver, channel and front end, the FD and DAC currents, the summer's transfer and lag from the loop benches, the filter from its scaled R and C, the ring table from the loaded ring, and the samplers' sampling instants at DAC code zero from the sampler chain.

The simulator for the logic and the model is Icarus Verilog (`iverilog -g2012`); Verilator lints rx_logic with `-Wall` in the unit tests. The `logic` bench (`scripts/logic.py`, `tb/logic_tb.sv`) closes rx_logic's loops around the model on the tt parameter set in `tests/cases/model_tt.json`, which `scripts/model_case.py` writes from a fit at tt. Its cases: lock from +6% and -6%, a full bring-up, no band that brackets the rate (from below and above), the reference stopped in LOCKED and in TRACK, a deserialiser stuck at zero before and after lock, PRBS31, payload data after lock, a scan with errors at its end codes, a loss of lock during a scan, DAC code +31 written before start, and a forced loss of lock at -31. The reset test (`tb/reset_test.sv`) drives every input but clock and reset to X in Icarus and counts the outputs left unknown. `doc/training_tt.png`, drawn by `scripts/plot_training.py` on the same parameter set, shows the band search, centring, vctrl and phase to lock.

## How the lane runs

The lane bench (`scripts/lane.py`) first fits the model at its corner from fresh block bench runs (the detector's traffic curve and FD runs, without the ideal-source sweep and the lock run that only blocks rows read) and runs rx_logic on it through the whole bring-up. The band, centring code and filter voltage that the logic leaves in LOCKED start the transistor lane, and the model's lock phase places its first data edge: the ring nodes and varactor gates start from a snapshot of the running ring at those codes, the edge's arrival at the detector is predicted from the pulse response, and the driver's start is shifted so that the edge meets a c90 crossing at that phase. A free-running run of the ring in the slice at the same codes gives `ring_freq_model_error_pct` and is a measurement only; nothing in it corrects the start. The lane run carries 32 settling bits, one PRBS7 period and 16 more bits through the driver, pads, channel and the whole transistor slice, and the bits read at the deserialiser's outputs are compared with the bits sent, with the latency found by search. The model runs the same bits from the same start, which gives `eye_height_model_error_pct` over the same bits at the sampler input. After the checked bits and the deserialiser's 16-bit tail the DAC steps to +31 on the transistors and on the model, and after 48 more bits the mean phase over one PRBS7 period, less that at code zero, gives `dac_offset_model_error_pct`. The model's mean phase over the checked bits at code zero, against the lane's, gives `lock_phase_model_error_ui`. At tt a pull-in run follows, started 0.15 UI from the lane run's own mean phase, and is timed against the model started 0.15 UI from its own. With the wire loads doubled no row reads the DAC segment or the pull-in, so the lane stops after the deserialiser's tail there (`--dac-segment` runs it all the same). The deserialiser's kit flops need `.options rshunt=1e10` for the operating point and start on a stored word (every flop holding zero), because left free they sent the operating point away from the ring snapshot at ss_cold with doubled wire loads, and the transient uses gear integration with a 4 ps step limit. Where a run stops on a time step it is repeated at 2 ps, then at a relative tolerance of 1e-4 with 1 Gohm node shunts at 4, 2 and 1 ps, because at ff_hot the default tolerance can find an operating point that draws megaamperes and at ff_cold the tighter one finds none with the weaker shunts.

## Running it

Two commands do all the set-up on a fresh machine with the kit, ngspice and `signoff` installed (Python packages come from PyPI):

| command | what it does |
|---|---|
| `make lane` | fits the model at tt, runs rx_logic on it and the transistor lane from its codes (about 35 CPU minutes), and prints the figures |
| `make test` | runs the unit tests of the measurement code, prints the open items and runs `signoff run signoff/kokringcdr.toml` |

`make lane CORNER=ss_hot` runs another corner (`scripts/lane.py --wire-scale 2` doubles the wire loads), `make blocks` runs the block benches and the model rows, `make fd` runs the FD bench, `make pd-ratio` sweeps the PD's regeneration ratio at the slow corners into `doc/pd_ratio.md`, `make logic` runs the logic bench (Icarus Verilog and Verilator come from apt in `.ci/run`), and `make plots` redraws the PNGs in `doc/` from the last runs and the training trace from `tests/cases/model_tt.json`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. It runs the `blocks`, `fd` and `lane` benches of `signoff/kokringcdr.toml` at every corner of the locked limits and the `logic` bench once, holds each figure to the specification, and applies each fault patch in `tests/faults/` to a copy and reruns the row it must fail: the DAC applied in TRACK fails the logic bench, and the summer's FD inputs crossed fail the FD bench's pull row. Every bench prints its CPU minutes (`cpu_min`), and `.ci/run` prints its wall time at the end. At doubled wire loads the blocks bench runs only the ring and the PD sweep, because only `pd_linear` is judged there. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which also names every row, bench and fault that is not built yet, with the reason. CI runs `.ci/run`, which calls `make test`.

## Repository

| path | contents |
|---|---|
| `spice/` | leaf subcircuits and the detector, ring and slice levels |
| `bench/channel.sp` | channel (RLGC ladder with skin and dielectric branches, bump, via, ball) and pads |
| `rtl/` | rx_logic, synthesisable SystemVerilog |
| `model/` | the real-number model of the slice |
| `tb/` | the logic bench, the model's scenario harness and the reset test |
| `scripts/blocks.py`, `scripts/lane.py`, `scripts/logic.py` | the `blocks`, `lane` and `logic` benches |
| `scripts/kokring/` | block benches, driver, channel, lane measurements, the model's fit and its jitter budget |
| `scripts/model_case.py` | writes `tests/cases/model_tt.json`, the model fitted at tt for the logic bench and the tests |
| `tests/` | unit tests of the measurement code, the model and the logic |
| `tests/faults/` | deliberate test bugs, applied to a copy by the sign-off |
| `signoff/` | the configuration, the locked limits and the open items |
| `doc/` | interfaces, design review, design failures and plots |
