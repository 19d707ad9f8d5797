.subckt detector dp dn c0p c0n c45p c45n c90p c90n c135p c135n fd_en pdp pdn fdp fdn vbn vbgm vdd vss ratio=0.3 pdrdeg=3000
* EPD ON C0, LOWER-LEVEL OUTPUT
* Every latch pair takes the data through its own buffer, the same cell with the same load
* as the PD's. The 0.25 Vppd data alone left 10 to 18% of the tail in the tracking side while
* holding at 105 C, and the buffers give 0.57 to 0.75 Vppd, so under 0.5% is left 1 ns into
* a hold at every corner, and up to 1.2% after a long run at ss_hot. The full-regeneration
* latches sit on vbn, which does not rise 45% when hot as vbgm does.
xepbuf dp dn epckp epckn vbn vdd vss det_buf drop=100 rload=1800 pair_fingers=24
xepda c0p c0n epckp epckn epap epan vbn vdd vss det_latch ratio=1.5
xepdb c0p c0n epckn epckp epbp epbn vbn vdd vss det_latch ratio=1.5
xepdm epbp epbn epap epan epckp epckn polp poln vbn vdd vss det_mux drop=540 rload=770

* PD DATA BUFFER
xpdbuf dp dn pdckp pdckn vbn vdd vss det_buf drop=100 rload=1800 pair_fingers=24

* PD PHASE SUM
* Four phase_sum stages add c0, c45, c90 and c135 on shared loads, 2:10:12:7 by their tail
* currents. The weights lie near cos(psi - phase) for psi 7 ps before c90, so the third and
* fifth harmonics of the limited ring phases cancel, and a pole of gate capacitance takes
* out most of the seventh. The sum's delay (9 to 10 ps) then follows the devices rather than
* res_scale*cap_scale, so the lock point stays within about 3 ps over the corners.
xc0sum c0p c0n pc90p pc90n vbn vdd vss phase_sum weight=2
xc45sum c45p c45n pc90p pc90n vbn vdd vss phase_sum weight=10
xc90sum c90p c90n pc90p pc90n vbn vdd vss phase_sum weight=12
xc135sum c135p c135n pc90p pc90n vbn vdd vss phase_sum weight=7

* PD ON C90
* The PD latches hold the sampled phase with a hold gain under 1 at every corner, and sit on
* vbn, so that their gain and sampling delay do not follow the 45% hot rise of vbgm.
xpda pc90p pc90n pdckp pdckn pdap pdan vbn vdd vss pd_latch ratio={ratio} rdeg={pdrdeg}
xpdb pc90p pc90n pdckn pdckp pdbp pdbn vbn vdd vss pd_latch ratio={ratio} rdeg={pdrdeg}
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
* qmult's 350 ohm drop sets the product's common mode for qqbuf's pair; 470 ohm left qqbuf's
* tail node 15 mV lower at ss_hot.
xqmult quap quan qpolp qpoln qqp qqn vbn vdd vss pol_mult drop=350 rload=1000

* QUADRATURE BUFFERS
* The FD latches and the FD mux take the quadrature product two stages late, so that the PD
* product has settled after the same data edge when the FD samples it. The two stages also
* restore the product to a full swing, because the held QPOL level sags at ss_hot and a weak
* select let the FD state leak through the FD mux at lock. The on side of both stages runs in
* triode at this swing. Loads small enough to keep it saturated left -17.6 mV of FD output at
* lock at ss_hot. Their pairs are wide, 12 and 16 fingers, so that the tails keep 20 mV over
* Vdsat in every state: 4 and 8 fingers left qqbuf's tail 22 mV under it at ss_hot.
xqqbuf qqp qqn qap qan vbn vdd vss det_buf drop=300 rload=1540 pair_fingers=12
xqdbuf qap qan qdp qdn vbn vdd vss det_buf drop=300 rload=1540 pair_fingers=16

* FREQUENCY DETECTOR
* Full regeneration in the FD latches, because they hold the state for half a beat.
xfdm pdp pdn qdn qdp fmp fmn vbn vdd vss det_latch ratio=1.5
xfds fmp fmn qdp qdn fsp fsn vbn vdd vss det_latch ratio=1.5
xfdmux pdp pdn qdp qdn fsp fsn fd_en fdp fdn vbn vdd vss fd_mux
.ends detector
