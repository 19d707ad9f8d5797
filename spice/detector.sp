.subckt detector dp dn c0p c0n c45p c45n c90p c90n c135p c135n fd_en pdp pdn fdp fdn vbn vbgm vdd vss ratio=0.3 pdrdeg=1100
* EPD ON C0, LOWER-LEVEL OUTPUT
xepbuf dp dn epckp epckn vbn vdd vss det_buf drop=100 rload=1800 pair_fingers=24
xepda c0p c0n epckp epckn epap epan vbn vdd vss det_latch ratio=1.5
xepdb c0p c0n epckn epckp epbp epbn vbn vdd vss det_latch ratio=1.5
xepdm epbp epbn epap epan epckp epckn polp poln vbn vdd vss det_mux drop=540 rload=770

* PD DATA BUFFER
* The buffer raises the data to about 0.35 Vppd at the lower level. The PD latches hold for a
* whole UI with little regeneration, so the 0.25 Vppd data alone leaks enough ring phase
* through the clock pair to swamp the held level.
xpdbuf dp dn pdckp pdckn vbn vdd vss det_buf drop=100 rload=1800 pair_fingers=24

* PD PHASE DELAY
* The data buffer and the slow clock edge of the PD latches sample c90 about 20 ps late, which
* moved the lock point off the c90 crossing. A loaded buffer delays c90 by the same amount.
* Its swing is held near 0.3 Vppd so the on side of the pair stays saturated with c90 at vdd.
xc90buf c90p c90n pc90p pc90n vbn vdd vss det_buf rload=700 pair_fingers=24

* PD ON C90
* Half the usual tail current and a degenerated regeneration pair keep the held level
* proportional to the sampled phase.
xpda pc90p pc90n pdckp pdckn pdap pdan vbgm vdd vss det_latch ratio={ratio} ntail=4 rdeg={pdrdeg}
xpdb pc90p pc90n pdckn pdckp pdbp pdbn vbgm vdd vss det_latch ratio={ratio} ntail=4 rdeg={pdrdeg}
xpdm pdbp pdbn pdap pdan pdckp pdckn phip phin vbn vdd vss det_mux

* QPD ON C45
xqpbuf dp dn qpckp qpckn vbn vdd vss det_buf drop=100 rload=1800 pair_fingers=24
xqpda c45p c45n qpckp qpckn qpap qpan vbn vdd vss det_latch ratio=1.5
xqpdb c45p c45n qpckn qpckp qpbp qpbn vbn vdd vss det_latch ratio=1.5
xqpdm qpbp qpbn qpap qpan qpckp qpckn quap quan vbn vdd vss det_mux

* QPOL ON C135, LOWER-LEVEL OUTPUT
xqlbuf dp dn qlckp qlckn vbn vdd vss det_buf drop=100 rload=1800 pair_fingers=24
xqpla c135p c135n qlckp qlckn qlap qlan vbn vdd vss det_latch ratio=1.5
xqplb c135p c135n qlckn qlckp qlbp qlbn vbn vdd vss det_latch ratio=1.5
xqplm qlbp qlbn qlap qlan qlckp qlckn qpolp qpoln vbn vdd vss det_mux drop=540 rload=770

* POLARITY CORRECTION
* The PD product is taken with its sides swapped so that a late ring gives a positive output.
xpdmult phip phin polp poln pdn pdp vbn vdd vss pol_mult
xqmult quap quan qpolp qpoln qqp qqn vbn vdd vss pol_mult drop=470 rload=1000

* QUADRATURE BUFFERS
* The FD latches and the FD mux take the quadrature product two stages late, so that the PD
* product has settled after the same data edge when the FD samples it. The two stages also
* restore the product to a full swing, because the held QPOL level sags at ss_hot and a weak
* select let the FD state leak through the FD mux at lock. The on side of both stages runs in
* triode at this swing. Loads small enough to keep it saturated left -17.6 mV of FD output at
* lock at ss_hot.
xqqbuf qqp qqn qap qan vbn vdd vss det_buf drop=300 rload=1540 pair_fingers=4
xqdbuf qap qan qdp qdn vbn vdd vss det_buf drop=300 rload=1540 pair_fingers=8

* FREQUENCY DETECTOR
* Full regeneration in the FD latches, because they hold the state for half a beat.
xfdm pdp pdn qdn qdp fmp fmn vbn vdd vss det_latch ratio=1.5
xfds fmp fmn qdp qdn fsp fsn vbn vdd vss det_latch ratio=1.5
xfdmux pdp pdn qdp qdn fsp fsn fd_en fdp fdn vbn vdd vss fd_mux
.ends detector
