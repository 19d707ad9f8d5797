.subckt det_mux ap an bp bn sp sn yp yn ibias vdd vss drop=1 rload=1150 cload=0
* LOADS
* Rdrop lowers the output common mode in the lower-level variant, which also takes a smaller rload.
Rdrop vdd top {drop*res_scale}
R1 top yn {rload*res_scale}
R2 top yp {rload*res_scale}

* INPUT PAIRS
Nap yn ap sa vss nmos_slvt l=20n nfin=4 nf=4  $ switch only, full-swing input
Nan yp an sa vss nmos_slvt l=20n nfin=4 nf=4
Nbp yn bp sb vss nmos_slvt l=20n nfin=4 nf=4
Nbn yp bn sb vss nmos_slvt l=20n nfin=4 nf=4

* SELECT PAIR AND TAIL
Nsa sa sp t vss nmos_slvt l=20n nfin=4 nf=16  $ low overdrive, so 0.25 Vppd steers the tail
Nsb sb sn t vss nmos_slvt l=20n nfin=4 nf=16
Ntail t ibias vss vss nmos_lvt l=20n nfin=4 nf=7  $ about 0.26 mA at tt

* Cload slows the output on purpose where the mux serves as a delay stage.
Cl_yp yp vss {cload*cap_scale}
Cl_yn yn vss {cload*cap_scale}

Cw_top top vss {0.15f*wire_scale}
Cw_yp yp vss {0.15f*wire_scale}
Cw_yn yn vss {0.15f*wire_scale}
Cw_sa sa vss {0.15f*wire_scale}
Cw_sb sb vss {0.15f*wire_scale}
Cw_t t vss {0.15f*wire_scale}
.ends det_mux
