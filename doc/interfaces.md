# Interfaces between blocks

This note fixes the levels, bias lines, signs and names that the leaf blocks share, so that each block can be designed and benched on its own and still drop into the slice. Figures are at 0.665 V (ss) unless a corner is named.

## Subcircuit rules

- One leaf block a file, `spice/<block>.sp`, holding `.subckt <block>` with the ports of the table below, in that order.
- Devices are BSIM-CMG instances named with an N prefix (`Nin1 d g s b nmos_lvt l=20n nfin=8 nf=2`). The gate length is always 20 nm. The bulk of an nmos goes to vss and of a pmos to vdd.
- Resistors are written `{value*res_scale}` and capacitors `{value*cap_scale}`.
- Every net that a leaf drives (its internal nets and its output ports) carries `Cw_<net> <net> vss {0.15f*wire_scale}`. Input ports, vdd and vss carry none, because the driving block or the bench already loads them.
- Each device has a short comment on the reason for its size.
- Levels above the leaves (`detector.sp`, `ring.sp`, `kokringcdr_rx.sp`) only instantiate leaves and add no devices or wire loads of their own.

## Signal levels

CML stages use resistive loads to vdd with a tail swing of I·R = 0.30 V, so a full-swing output reaches 0.6 Vppd differential.

| level | common mode at 0.665 V | drives |
|---|---|---|
| upper | 0.52 to 0.56 V | upper (data) pairs of stacked stages |
| lower | 0.40 to 0.43 V | lower (clock, select, polarity) pairs of stacked stages |

| signal | level | source |
|---|---|---|
| CTLE output | upper, 0.25 to 0.4 Vppd | ctle |
| detector data | lower | data_shift |
| ring phases to the detector (c0, c45, c90, c135) | upper, full swing, at least 0.5 Vppd at every band | phase_buf |
| sampler clock (s0) | lower, full swing, high level near 0.565 V at 0.665 V | phase_buf with its common-mode drop |
| latch and mux outputs | upper, full swing | CML loads |
| polarity and select inputs inside the detector | lower | a stage with a common-mode drop |

Controls (band, range, centring, DAC, hold, fd_en) are CMOS levels, 0 or vdd.

## Bias lines

The bias block turns the bench current (50 uA into `ibias_in`) into two gate-voltage lines, and every leaf `ibias` port takes one of them. A line is the gate voltage at which a diode-connected `nmos_lvt nfin=4` carries 40 uA/res_scale, so a tail device of N fins carries about N times 10 uA/res_scale when its drain sits at the gate voltage, and less at the low drain voltage of a CML tail. Block designers size tails by simulation against this line. In a block bench the line is made by a current source of `{40u/res_scale}` into such a diode.

| line | kind | feeds |
|---|---|---|
| vbn | R-referenced, so I·R of the loads holds over res_scale | ctle, phase_buf, samp_latch, det_buf, det_mux, phase_sum, pol_mult, fd_mux, every detector latch (pd_latch and det_latch), summer, offset_dac, centre_dac and the ring |
| vbgm | constant-gm, same nominal current at tt | nothing inside the slice since the PD latches moved to vbn; the detector keeps the port |

## Signs and phases

- The data path does not invert: padp high gives ctle outp high, data_shift outp high and a sampled 1.
- The ring's phases are c0, c45, c90 and c135, each differential, with c45 lagging c0 by an eighth of the ring period (31.25 ps at 4 GHz). s0 is in phase with c0, and c180 is s0 with its sides swapped.
- Raising vctrl raises the ring frequency.
- In lock the data edges at the detector sit on the zero crossings of c90. The sampler clocked by the rise of s0 then sits at the eye centre.
- The PD output (pdp minus pdn) is positive when the ring is late, that is when the nearest c90 zero crossing comes after the data edge, and negative when it is early.
- The FD output (fdp minus fdn) is positive when the ring is slower than half the data rate, negative when faster, and a balanced zero (fdp equal to fdn within 10 mV) while the quadrature product sign(c45)·sign(c135) is low, which includes the lock point, and while fd_en is low.
- The summer sources current into vctrl for a positive PD or FD output. The offset DAC sources current for s = 1 and sinks for s = 0.

## Loop

| quantity | target at tt |
|---|---|
| ring centre | 4 GHz at vctrl = 0.35 V with a middle band and centring code |
| ring gain | about 2 GHz/V, so that 0.20 to 0.50 V covers at least +/-8% |
| bands | 16, at most 6% apart, the band that brackets 4 GHz near the middle |
| range | low with `range` high: a switched delay pair runs band 0 about 1.23 times and band 15 about 1.19 times slower, for corners where normal band 0 runs above 4 GHz |
| centring | 5 bits, LSB at most 0.5%, range wider than one band step |
| PD current into vctrl | +/-19 uA, reached at the PD's saturated output through the summer's gain stage |
| FD current into vctrl | about +/-19 uA while gated on, from a tail 1.5 times the PD pair's |
| DAC full scale | about 6 uA at tt, 58 reference units from vbn (under 0.8 of the PD's weaker reach in PRBS7 traffic less 3 sigma of summer offset), 5-bit magnitude and a sign |
| loop filter | 360 ohm in series with 40 pF to vss, 0.2 pF from vctrl to vss |
| hold | vctrl tied to vdd/2 through a switch while hold is high |

The proportional step is 19 uA x 360 ohm = 6.8 mV, under 0.5% of the ring frequency.

## Slice instance and node names

The lane reaches these by name, so they stay fixed.

| name | what |
|---|---|
| `xrx` | the slice `kokringcdr_rx` in every bench |
| `xrx.xfilter` | loop_filter, with its capacitor's top plate named `cap` |
| `xrx.xring` | ring level, with stage outputs `p0 n0 p1 n1 p2 n2 p3 n3` (stage k gives c(45k)) |
| `xrx.ctp`, `xrx.ctn` | CTLE output, the sampler input |
| `xrx.dsp`, `xrx.dsn` | data_shift output, the detector data input |
| `xrx.c0p` ... `xrx.c135n` | phase_buf outputs to the detector |
| `xrx.s0p`, `xrx.s0n` | phase_buf output to the samplers |
