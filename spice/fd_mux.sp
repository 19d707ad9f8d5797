.subckt fd_mux qip qin qqp qqn fp fn en yp yn ibias vdd vss
* qip and qin are not used inside the cell, because the FD state already carries Qi.

* LOADS
R1 vdd yn {1150*res_scale}
R2 vdd yp {1150*res_scale}

* STATE PAIR
Nfp yn fp sa vss nmos_slvt l=20n nfin=4 nf=4  $ switch only, full-swing input
Nfn yp fn sa vss nmos_slvt l=20n nfin=4 nf=4

* ZERO PAIR
* Both gates at vdd split the tail equally, so the output is balanced at the normal common mode.
Nzp yn vdd sb vss nmos_slvt l=20n nfin=4 nf=4  $ matches the state pair
Nzn yp vdd sb vss nmos_slvt l=20n nfin=4 nf=4

* QUADRATURE SELECT AND TAIL
Nqp sa qqp t vss nmos_slvt l=20n nfin=4 nf=24  $ weak inversion, so Qq steers cleanly at lock
Nqn sb qqn t vss nmos_slvt l=20n nfin=4 nf=24
Ndis sb enb t vss nmos_slvt l=20n nfin=4 nf=32  $ full-rail gate takes the tail from Nqp, even against a full-swing select
Ntail t ibias vss vss nmos_lvt l=20n nfin=4 nf=7  $ about 0.26 mA at tt

* DISABLE SHORT
Nshort yp en yn vdd pmos_slvt l=20n nfin=4 nf=24 $ shorts the outputs while en is low, so leakage through Nqp cannot unbalance them

* ENABLE INVERTER
Nenp enb en vdd vdd pmos_lvt l=20n nfin=2 nf=1  $ static control
Nenn enb en vss vss nmos_lvt l=20n nfin=2 nf=1

Cw_yp yp vss {0.15f*wire_scale}
Cw_yn yn vss {0.15f*wire_scale}
Cw_sa sa vss {0.15f*wire_scale}
Cw_sb sb vss {0.15f*wire_scale}
Cw_t t vss {0.15f*wire_scale}
Cw_enb enb vss {0.15f*wire_scale}
.ends fd_mux
