.subckt pol_mult ap an pp pn yp yn ibias vdd vss drop=1 rload=1150
* LOADS
Rdrop vdd top {drop*res_scale}
R1 top yn {rload*res_scale}
R2 top yp {rload*res_scale}

* SIGNAL QUAD
Nxp yn ap x vss nmos_slvt l=20n nfin=4 nf=4  $ switch only, full-swing input
Nxn yp an x vss nmos_slvt l=20n nfin=4 nf=4
Nwp yp ap w vss nmos_slvt l=20n nfin=4 nf=4
Nwn yn an w vss nmos_slvt l=20n nfin=4 nf=4

* POLARITY PAIR AND TAIL
Npp x pp t vss nmos_slvt l=20n nfin=4 nf=16  $ low overdrive, so 0.25 Vppd steers the tail
Npn w pn t vss nmos_slvt l=20n nfin=4 nf=16
Ntail t ibias vss vss nmos_lvt l=20n nfin=4 nf=7  $ about 0.26 mA at tt

Cw_top top vss {0.15f*wire_scale}
Cw_yp yp vss {0.15f*wire_scale}
Cw_yn yn vss {0.15f*wire_scale}
Cw_x x vss {0.15f*wire_scale}
Cw_w w vss {0.15f*wire_scale}
Cw_t t vss {0.15f*wire_scale}
.ends pol_mult
