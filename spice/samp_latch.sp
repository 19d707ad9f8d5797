.subckt samp_latch dp dn ckp ckn qp qn ibias vdd vss
* LOADS
Rp vdd qp {1300*res_scale}                                  ; 0.3 V swing at the R-referenced tail current
Rn vdd qn {1300*res_scale}

* TAIL AND CLOCK PAIR
Ntail tail ibias vss vss nmos_lvt l=20n nfin=4 nf=6        ; 24 fins on vbn give about 0.23 mA at tt
* The clock pair is rvt at low current density, so its source stays low enough for the
* tail and its own Vdsat stays under 0.12 V. The lower-level clock sets its gate.
Ncks xs ckp tail vss nmos_rvt l=20n nfin=4 nf=18
Nckh xh ckn tail vss nmos_rvt l=20n nfin=4 nf=18

* DATA PAIR
* 96 slvt fins a side keep Vgs near 0.2 V, which lifts xs clear of the clock pair's Vdsat.
* The size also puts the estimated offset near 7 mV at 3 sigma (15 mV over the root of the fins).
Ndp qn dp xs vss nmos_slvt l=20n nfin=4 nf=24
Ndn qp dn xs vss nmos_slvt l=20n nfin=4 nf=24

* REGENERATION PAIR
Nrp qn qp xh vss nmos_slvt l=20n nfin=4 nf=22             ; wide so the triode drop in hold keeps xh above the clock pair's Vdsat
Nrn qp qn xh vss nmos_slvt l=20n nfin=4 nf=22

Cw_qp qp vss {0.15f*wire_scale}
Cw_qn qn vss {0.15f*wire_scale}
Cw_tail tail vss {0.15f*wire_scale}
Cw_xs xs vss {0.15f*wire_scale}
Cw_xh xh vss {0.15f*wire_scale}
.ends
