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

## Loop

- **Summer output resistance.** With single-device mirrors the PD current fell from 22 to 11 uA over vctrl 0.15 to 0.55 V, so the mirrors became two-high stacks with 32 pmos fins, which hold 17.6 to 21.6 uA (summer bench at tt).
- **DAC series switches.** Code 16 gave 6.7 uA against 8.9 uA, because a few mV across each bit switch degenerated the weak-inversion sources. Each unit now has its own switch finger and the reference has an always-on copy (DAC bench at tt).
- **DAC sign steering.** One pmos bank steered into an nmos diode for sinking compressed code 31 by 11% with s = 0. Separate source and sink banks now drive vctrl, and INL is 0.02 LSB (DAC bench at tt).
- **Step bench start-up.** At the cold corners the step bench started with vctrl at 0.034 V, because the `.ic` on a node without a DC path was lost when gmin stepping failed. A large inductor from a 0.35 V source now pins the operating point (summer step bench at ss_cold).
- **PD latches did not hold at ss_hot.** The PD had no zero crossing and the latch outputs followed c90 while holding. With 0.25 Vppd data the hold-side clock device sat in triode, because the ratio-0.3 regeneration pair pulled its drain low, so over 10% of the tail leaked through the sample pair and a hold with gm·R near 1 amplified the leak. A data buffer (a det_mux with fixed inputs) now raises the PD clock swing to about 0.36 Vppd (PD sweep at ss_hot, second attempt).
- **Regeneration differed between the slow corners.** ss_cold regenerated to full swing within about 60 ps while ss_hot decayed. The PD latch's regeneration pair is now degenerated by a resistor between its two sources, which sets gm·R in hold just below 1 by a resistor ratio (PD sweep at ss_cold and ss_hot, second attempt).
- **The linear PD broke the FD at ss_cold.** After the PD change the FD gave the wrong sign with the ring 3% and 6% fast at ss_cold (+113.6 and +9.5 mV). The PD's added latency is suspected of skewing its quadrature with the QPD. Open (fd_dc bench at ss_cold).
- **The lock point moved late.** The PD's zero moved from 13 to 24 ps after the c90 crossing at tt (26 to 32 ps at the slow corners), which moves the samplers off the eye centre by up to 0.26 UI. Open (pd_linear bench at tt, ss_hot, ss_cold).

## Lane

- **Operating point stalled.** The lane's operating point ran for over 10 minutes without converging and the transient stopped with "Timestep too small" on the bias pin. Bisection showed that the kit flops of the deserialiser stall gmin and source stepping. A shunt of 10 Gohm on every node (`.options rshunt=1e10`) lets it converge in about a minute, and draws at most 70 pA a node (lane operating point at tt).
- **Lane too slow at a 1 ps step.** With a 1 ps maximum step the lane cost about 2 CPU minutes a simulated ns. A 4 ps maximum step costs about 27 s a ns, which the sampler chain had already shown to give the same bits (lane alignment run at tt).
