.subckt ring_cell inp inn auxp auxn outp outn vctrl range b3 b2 b1 b0 ibias vdd vss
* LOADS
R1 vdd outp {1000*res_scale}  ; 0.34 V at the 0.34 mA cell current at tt
R2 vdd outn {1000*res_scale}

* DELAY CAPACITANCE
* Gate capacitance sets the stage delay, so the period follows R and hardly cap_scale.
Ncp vss outp vss vss nmos_lvt l=20n nfin=3 nf=184  ; 552 fins in inversion, about 20 fF, as before the range pair, whose node capacitance and bleed resistors about cancel in the normal range
Ncn vss outn vss vss nmos_lvt l=20n nfin=3 nf=184

* RANGE CAPACITANCE
* A high range pin closes Nsp and Nsn, which hold the channels of Nrp and Nrn at vss, so the pair
* inverts. Band 0 then runs 1.22 to 1.25 times slower and band 15 1.19 to 1.22 times, because the
* switches' resistance in series with the pair counts for more at the top bands. Open, they leave each
* channel on a node of its own, whose capacitance is all that the pair puts in series with the
* output. The node follows the output and dips up to 0.14 V under vss at ff_cold, where the open
* switch conducts a little.
* Rbp and Rbn hold the node's mean at vss. Left to leakage alone it crept by 70 mV over 20 ns at
* ss_hot and pulled the ring 0.15% slower as it went, so a ring measured in its first nanoseconds
* was not the ring that the loop later held. The node now settles to within 1 mV in 3 to 5 ns. Seen
* through the pair, each resistor loads its output like 100 kohm, which speeds the ring by about
* 0.8% and costs 1 to 2% of its swing near 4 GHz. At band 15 at ss_hot, where the stage has the
* least gain, it costs 5 to 7%, and the phase buffers still give 0.55 Vppd.
Nrp rsp outp rsp vss nmos_lvt l=20n nfin=4 nf=64  ; 256 fins
Nrn rsn outn rsn vss nmos_lvt l=20n nfin=4 nf=64
Nsp rsp range vss vss nmos_lvt l=20n nfin=4 nf=8  ; 32 fins, because 8 fins lose enough in series with the pair to stop the low range's top bands when hot
Nsn rsn range vss vss nmos_lvt l=20n nfin=4 nf=8
Rbp rsp vss {100k*res_scale}  ; fast enough to settle before the loop closes, light against the 1 kohm load
Rbn rsn vss {100k*res_scale}

* TUNING VARACTORS
* Source and drain sit on vctrl, so raising vctrl depletes the channel and speeds the ring.
* The gates are coupled to the outputs and biased at three levels, which spreads the tuning
* over 0.2 to 0.5 V and keeps two groups inside that range at every corner.
Rbt vdd vbm {3.6k*res_scale}  ; taps at 0.82 and 0.64 of vdd, stiff against the gate resistors
Rbm vbm vbl {3.6k*res_scale}
Rbb vbl vss {12.8k*res_scale}
Cchp outp ghp {50f*cap_scale}  ; over three times the largest varactor, so cap_scale moves the period little
Cchn outn ghn {50f*cap_scale}
Ccmp outp gmp {50f*cap_scale}
Ccmn outn gmn {50f*cap_scale}
Cclp outp glp {50f*cap_scale}
Ccln outn gln {50f*cap_scale}
Rghp ghp vdd {15k*res_scale}  ; about 1 ns with the coupling capacitor and varactor, so start-up offsets clear in a few periods
Rghn ghn vdd {15k*res_scale}
Rgmp gmp vbm {15k*res_scale}
Rgmn gmn vbm {15k*res_scale}
Rglp glp vbl {15k*res_scale}
Rgln gln vbl {15k*res_scale}
Nvhp vctrl ghp vctrl vss nmos_slvt l=20n nfin=4 nf=58  ; 232 fins, turns off near 0.45 V at tt and sets the top of the range at ss
Nvhn vctrl ghn vctrl vss nmos_slvt l=20n nfin=4 nf=58
Nvmp vctrl gmp vctrl vss nmos_slvt l=20n nfin=4 nf=26  ; 104 fins, a small middle group keeps the gain near 0.35 V down
Nvmn vctrl gmn vctrl vss nmos_slvt l=20n nfin=4 nf=26
Nvlp vctrl glp vctrl vss nmos_slvt l=20n nfin=4 nf=62  ; 248 fins, sets the bottom of the range at ff
Nvln vctrl gln vctrl vss nmos_slvt l=20n nfin=4 nf=62

* MAIN PAIR
Nm1 outn inp sm vss nmos_slvt l=20n nfin=4 nf=16  ; 64 fins keep the overdrive low, so the stage has gain to spare at ss_hot
Nm2 outp inn sm vss nmos_slvt l=20n nfin=4 nf=16

* AUXILIARY PAIR
Na1 outn auxp sa vss nmos_slvt l=20n nfin=4 nf=16  ; as the main pair, so the band code alone sets the weight
Na2 outp auxn sa vss nmos_slvt l=20n nfin=4 nf=16

* FIXED MAIN TAIL
Ntm sm ibias vss vss nmos_lvt l=20n nfin=4 nf=6  ; 24 fins hold the auxiliary share to 0.38, where the top band still has gain at ss_hot

* BAND SLICES
* Each slice steers its tail between the main and auxiliary pairs by switching the tail gates,
* so the cell current and swing stay fixed and no switch sits in the tail's headroom.
Nip0 bb0 b0 vdd vdd pmos_lvt l=20n nfin=2  ; minimum inverter
Nin0 bb0 b0 vss vss nmos_lvt l=20n nfin=2
Npa0 ga0 b0 ibias vss nmos_lvt l=20n nfin=2  ; gate pass, no DC current
Nda0 ga0 bb0 vss vss nmos_lvt l=20n nfin=2
Npm0 gm0 bb0 ibias vss nmos_lvt l=20n nfin=2
Ndm0 gm0 b0 vss vss nmos_lvt l=20n nfin=2
Nta0 sa ga0 vss vss nmos_lvt l=20n nfin=1 nf=1  ; weight 1
Ntm0 sm gm0 vss vss nmos_lvt l=20n nfin=1 nf=1

Nip1 bb1 b1 vdd vdd pmos_lvt l=20n nfin=2  ; minimum inverter
Nin1 bb1 b1 vss vss nmos_lvt l=20n nfin=2
Npa1 ga1 b1 ibias vss nmos_lvt l=20n nfin=2  ; gate pass, no DC current
Nda1 ga1 bb1 vss vss nmos_lvt l=20n nfin=2
Npm1 gm1 bb1 ibias vss nmos_lvt l=20n nfin=2
Ndm1 gm1 b1 vss vss nmos_lvt l=20n nfin=2
Nta1 sa ga1 vss vss nmos_lvt l=20n nfin=1 nf=2  ; weight 2
Ntm1 sm gm1 vss vss nmos_lvt l=20n nfin=1 nf=2

Nip2 bb2 b2 vdd vdd pmos_lvt l=20n nfin=2  ; minimum inverter
Nin2 bb2 b2 vss vss nmos_lvt l=20n nfin=2
Npa2 ga2 b2 ibias vss nmos_lvt l=20n nfin=2  ; gate pass, no DC current
Nda2 ga2 bb2 vss vss nmos_lvt l=20n nfin=2
Npm2 gm2 bb2 ibias vss nmos_lvt l=20n nfin=2
Ndm2 gm2 b2 vss vss nmos_lvt l=20n nfin=2
Nta2 sa ga2 vss vss nmos_lvt l=20n nfin=1 nf=4  ; weight 4
Ntm2 sm gm2 vss vss nmos_lvt l=20n nfin=1 nf=4

Nip3 bb3 b3 vdd vdd pmos_lvt l=20n nfin=2  ; minimum inverter
Nin3 bb3 b3 vss vss nmos_lvt l=20n nfin=2
Npa3 ga3 b3 ibias vss nmos_lvt l=20n nfin=2  ; gate pass, no DC current
Nda3 ga3 bb3 vss vss nmos_lvt l=20n nfin=2
Npm3 gm3 bb3 ibias vss nmos_lvt l=20n nfin=2
Ndm3 gm3 b3 vss vss nmos_lvt l=20n nfin=2
Nta3 sa ga3 vss vss nmos_lvt l=20n nfin=1 nf=8  ; weight 8
Ntm3 sm gm3 vss vss nmos_lvt l=20n nfin=1 nf=8

* WIRE LOAD
Cw_outp outp vss {0.15f*wire_scale}
Cw_outn outn vss {0.15f*wire_scale}
Cw_vbl vbl vss {0.15f*wire_scale}
Cw_vbm vbm vss {0.15f*wire_scale}
Cw_gmp gmp vss {0.15f*wire_scale}
Cw_gmn gmn vss {0.15f*wire_scale}
Cw_glp glp vss {0.15f*wire_scale}
Cw_gln gln vss {0.15f*wire_scale}
Cw_ghp ghp vss {0.15f*wire_scale}
Cw_ghn ghn vss {0.15f*wire_scale}
Cw_sm sm vss {0.15f*wire_scale}
Cw_sa sa vss {0.15f*wire_scale}
Cw_rsp rsp vss {0.15f*wire_scale}
Cw_rsn rsn vss {0.15f*wire_scale}
Cw_bb0 bb0 vss {0.15f*wire_scale}
Cw_ga0 ga0 vss {0.15f*wire_scale}
Cw_gm0 gm0 vss {0.15f*wire_scale}
Cw_bb1 bb1 vss {0.15f*wire_scale}
Cw_ga1 ga1 vss {0.15f*wire_scale}
Cw_gm1 gm1 vss {0.15f*wire_scale}
Cw_bb2 bb2 vss {0.15f*wire_scale}
Cw_ga2 ga2 vss {0.15f*wire_scale}
Cw_gm2 gm2 vss {0.15f*wire_scale}
Cw_bb3 bb3 vss {0.15f*wire_scale}
Cw_ga3 ga3 vss {0.15f*wire_scale}
Cw_gm3 gm3 vss {0.15f*wire_scale}
.ends ring_cell
