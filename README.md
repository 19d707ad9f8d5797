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

## Results at the typical corner

Every figure below comes from the schematic (no layout is drawn on this kit) at the typical corner, from the bench named. Limits are the specification's; rows judged only at the slow corner are marked.

| figure | value at tt | limit | bench |
|---|---|---|---|
| PRBS7 errors through the channel | 0 in 127 bits checked | 0 | lane |
| eye height at the sampler input | 277 mVppd | at least 80 (slow corners) | lane |
| eye width at the sampler input | 0.89 UI | at least 0.55 (slow corners) | lane |
| recovered-clock jitter over the checked bits | 0.085 UIpp | at most 0.15 (slow corners) | lane |
| phase error left after 32 settling bits | 0.029 UI | at most 0.05 | lane |
| energy, every block on vdd and the bias current | 1.25 pJ/bit | at most 5 | lane |
| channel loss at 4 GHz, pads excluded | 7.15 dB | 7.0 to 7.3 | blocks |
| channel pulse response against the IFFT of S21 | 0.023% of the peak | at most 5% | blocks |
| PD linear region, 0.25 Vppd with 30 ps edges | 6.1 ps | at least 4 (slow corners) | blocks |
| FD output at +3% / -3% ring frequency | -84 / +84 mV | opposite signs | blocks |
| FD output at +6% / -6% ring frequency | -134 / +120 mV | opposite signs | blocks |
| FD output in lock | 0.02 mV | at most 10 | blocks |
| spare bands beside the band that brackets 4 GHz | 6 | at least 1 | blocks |
| smallest Vds - Vdsat of the stacked devices | -215 mV | at least 20 | blocks |

The figures are from the `lane` and `blocks` benches of `signoff run signoff/kokringcdr.toml` on a clean clone of this design, the same scripts that `make lane` and `make blocks` run. At the other corners the lane carried the same 127 bits with no error:

| corner | eye height (mV) | eye width (UI) | jitter (UIpp) | settling error (UI) | energy (pJ/bit) |
|---|---|---|---|---|---|
| ss_hot | 297 | 0.84 | 0.024 | 0.026 | 0.95 |
| ss_cold | 325 | 0.84 | 0.082 | 0.027 | 0.90 |
| ff_hot | 216 | 0.92 | 0.089 | 0.014 | 1.85 |
| ff_cold | 232 | 0.92 | 0.069 | 0.008 | 1.71 |

With every wire load doubled the lane also carried the 127 bits without error at tt, ss_hot, ss_cold, ff_hot and ff_cold. The ff_cold lane with the nominal wire load stops on a time step at a 4 ps step limit and runs at 2 ps. That run ended with SIGNOFF OPEN: 21 of the 40 rows met, and every other row listed in `signoff/pending`. The PD linear region is 10.3 ps at ss_hot and 6.7 ps at ss_cold. The stack headroom is not met and stands in `signoff/pending` with its reason, as do the FD's zero at lock at ff_hot (10.9 mV) and the model, logic, flow and mismatch rows that are not built yet.

`doc/eye_tt.png` and `doc/lane_trace_tt.png` are drawn by `scripts/plot_lane.py` from the tt lane of that run, and `doc/channel_loss.png` and `doc/channel_pulse.png` by `scripts/plot_channel.py` from the channel bench. The trace shows the filter voltage still relaxing by about 3 mV after the retune and the phase drifting by about 0.1 UI over the checked bits.

## How the lane runs

The lane bench (`scripts/lane.py`) measures the ring's band table at its corner, picks the band and centring code nearest 4 GHz with vctrl interpolated to the target, and starts the loop-filter capacitor at that vctrl. Until the logic and the model exist, this nearest search stands in for the codes that the logic will find on the model. The ring nodes start from a snapshot of the running ring. A short alignment run lets the ring run free for 1.2 ns in the slice, which gives its real period and the phase that the first data edge meets. The filter capacitor is then retuned onto 4 GHz through the ring's gain, and the driver's start shifted so that the first edge arrives on the lock phase, which is the lane's own settled phase at that corner until the model gives it. The lane run itself carries 32 settling bits, one PRBS7 period and 16 more bits through the driver, pads, channel and the whole transistor slice, and the bits read at the deserialiser's outputs are compared with the bits sent, with the latency found by search. The deserialiser's kit flops need `.options rshunt=1e10` for the operating point, and the transient uses gear integration with a 4 ps step limit, or 2 ps and then 1 ps where a run stops on a time step.

## Running it

Two commands do all the set-up on a fresh machine with the kit, ngspice and `signoff` installed (Python packages come from PyPI):

| command | what it does |
|---|---|
| `make lane` | runs the transistor lane at tt (about 20 CPU minutes) and prints its figures |
| `make test` | runs the unit tests of the measurement code, prints the open items and runs `signoff run signoff/kokringcdr.toml` |

`make lane CORNER=ss_hot` runs another corner, `make blocks` runs the block benches, and `make plots` redraws the PNGs in `doc/` from the last runs.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. It runs the `blocks` and `lane` benches of `signoff/kokringcdr.toml` at every corner of the locked limits and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which also names every row, bench and fault that is not built yet, with the reason. CI runs `.ci/run`, which calls `make test`.

## Repository

| path | contents |
|---|---|
| `spice/` | leaf subcircuits and the detector, ring and slice levels |
| `bench/channel.sp` | channel (RLGC ladder with skin and dielectric branches, bump, via, ball) and pads |
| `scripts/blocks.py`, `scripts/lane.py` | the `blocks` and `lane` benches |
| `scripts/kokring/` | block benches, driver, channel and lane measurements |
| `tests/` | unit tests of the measurement code |
| `signoff/` | the configuration, the locked limits and the open items |
| `doc/` | interfaces, design review, design failures and plots |
