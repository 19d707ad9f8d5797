.subckt pd_latch dp dn ckp ckn qp qn ibias vdd vss rload=1800 sample=45 ratio=0.3 track=8 hold=8 ntail=4 rdeg=3000 rsrc=1200 cfins=20
* LOADS
R1 vdd qn {rload*res_scale}  $ 0.29 V at the 0.16 mA tail
R2 vdd qp {rload*res_scale}

* SAMPLE PAIR
* The pair is lvt, so that its source sits low enough to keep it saturated under the
* 0.29 V swing at ss_hot with the phase's common mode at up to 0.62 V.
Nsp qn dp s vss nmos_lvt l=20n nfin=4 nf={sample}  $ 180 fins, for offset
Nsn qp dn s vss nmos_lvt l=20n nfin=4 nf={sample}

* REGENERATION PAIR
* Rsp and Rsn hold the hold gain at 0.77 to 0.92 over the corners.
* The clock halves run in triode and would bypass Rdeg alone, and a hold gain near 1 lets
* the pair's threshold mismatch build up in the held level through the hold.
Nrp qn qp rp vss nmos_slvt l=20n nfin=2 nf={floor(2*sample*ratio+0.5)}  $ ratio of the sample pair's fins
Nrn qp qn rq vss nmos_slvt l=20n nfin=2 nf={floor(2*sample*ratio+0.5)}
Rsp rp r {rsrc*res_scale}  $ 96 mV drop at the tt tail
Rsn rq rn {rsrc*res_scale}
Rdeg r rn {rdeg*res_scale}

* CLOCK PAIR AND TAIL
Nckp s ckp t vss nmos_slvt l=20n nfin=4 nf={track}  $ narrow, so that it leaks under 1% of the tail in hold at ff_hot
Nckn r ckn t vss nmos_slvt l=20n nfin=4 nf={hold}  $ wide, so the tail node stays high and Nckp is off in hold
Nckm rn ckn t vss nmos_slvt l=20n nfin=4 nf={hold}
Ntail t ibias vss vss nmos_lvt l=20n nfin=4 nf={ntail}  $ 0.16 mA on vbn, the same at every temperature

* OUTPUT CAPACITANCE
* Gate capacitance slows the drift of the held level under the pair's mismatch current, and
* it follows the devices rather than the passives, so the sampling delay stays within a
* few ps over the corners.
Ncqp vss qp vss vss nmos_lvt l=20n nfin=2 nf={cfins}
Ncqn vss qn vss vss nmos_lvt l=20n nfin=2 nf={cfins}

Cw_qp qp vss {0.15f*wire_scale}
Cw_qn qn vss {0.15f*wire_scale}
Cw_s s vss {0.15f*wire_scale}
Cw_r r vss {0.15f*wire_scale}
Cw_rn rn vss {0.15f*wire_scale}
Cw_t t vss {0.15f*wire_scale}
.ends pd_latch
