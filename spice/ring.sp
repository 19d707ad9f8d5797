.subckt ring vctrl range b3 b2 b1 b0 cen4 cen3 cen2 cen1 cen0 vbn c0p c0n c45p c45n c90p c90n
+ c135p c135n s0p s0n vdd vss

* CENTRING DAC AND TAIL LINE
xcen cen4 cen3 cen2 cen1 cen0 rbias vbn vdd vss centre_dac

* STAGES
* Stage k gives phase 45k degrees. Stage 0 closes the ring with its inputs crossed,
* and every auxiliary input comes from two stages back, crossed when it wraps round.
xs0 n3 p3 n2 p2 p0 n0 vctrl range b3 b2 b1 b0 rbias vdd vss ring_cell
xs1 p0 n0 n3 p3 p1 n1 vctrl range b3 b2 b1 b0 rbias vdd vss ring_cell
xs2 p1 n1 p0 n0 p2 n2 vctrl range b3 b2 b1 b0 rbias vdd vss ring_cell
xs3 p2 n2 p1 n1 p3 n3 vctrl range b3 b2 b1 b0 rbias vdd vss ring_cell

* PHASE BUFFERS
xb0 p0 n0 c0p c0n vbn vdd vss phase_buf
xb45 p1 n1 c45p c45n vbn vdd vss phase_buf
xb90 p2 n2 c90p c90n vbn vdd vss phase_buf
xb135 p3 n3 c135p c135n vbn vdd vss phase_buf
xbs0 p0 n0 s0p s0n vbn vdd vss phase_buf lower=1

* DUMMY BUFFERS
* Stage 0 drives two buffers, so stages 1 to 3 each carry a second one with open outputs.
xd45 p1 n1 d45p d45n vbn vdd vss phase_buf
xd90 p2 n2 d90p d90n vbn vdd vss phase_buf
xd135 p3 n3 d135p d135n vbn vdd vss phase_buf
.ends ring
