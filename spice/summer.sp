.subckt summer pdp pdn fdp fdn vctrl ibias vdd vss

* PD PAIR
Ntpd tpd ibias vss vss nmos_lvt l=20n nfin=2           $ 20 uA from vbn, same flavour as the bias diode
Npd1 srca pdp tpd vss nmos_slvt l=20n nfin=4           $ low Vgs holds the tail in saturation at the 0.515 V common mode
Npd2 srcb pdn tpd vss nmos_slvt l=20n nfin=4

* FD PAIR
Ntfd tfd ibias vss vss nmos_lvt l=20n nfin=2           $ 20 uA, so a full FD output weighs as much as the PD
Nfd1 srca fdp tfd vss nmos_slvt l=20n nfin=4
Nfd2 srcb fdn tfd vss nmos_slvt l=20n nfin=4

* SOURCE MIRROR
* Every mirror device is two in series, which doubles the length for output
* resistance, with 32 fins each so that the stack still saturates at vctrl 0.55 V.
Npa1 srca srca xpa vdd pmos_slvt l=20n nfin=4 nf=8     $ low Vsg lifts the pair drains
Npa2 xpa srca vdd vdd pmos_slvt l=20n nfin=4 nf=8
Nps1 vctrl srca xps vdd pmos_slvt l=20n nfin=4 nf=8    $ 1:1 copy of the srca side
Nps2 xps srca vdd vdd pmos_slvt l=20n nfin=4 nf=8

* SINK MIRROR
Npb1 srcb srcb xpb vdd pmos_slvt l=20n nfin=4 nf=8
Npb2 xpb srcb vdd vdd pmos_slvt l=20n nfin=4 nf=8
Npf1 snk srcb xpf vdd pmos_slvt l=20n nfin=4 nf=8
Npf2 xpf srcb vdd vdd pmos_slvt l=20n nfin=4 nf=8
Nnd1 snk snk xnd vss nmos_lvt l=20n nfin=4 nf=2        $ lvt puts snk near mid-rail, so source and sink errors cancel at vctrl 0.35 V
Nnd2 xnd snk vss vss nmos_lvt l=20n nfin=4 nf=2
Nns1 vctrl snk xns vss nmos_lvt l=20n nfin=4 nf=2
Nns2 xns snk vss vss nmos_lvt l=20n nfin=4 nf=2

* WIRE LOAD
Cw_tpd tpd vss {0.15f*wire_scale}
Cw_tfd tfd vss {0.15f*wire_scale}
Cw_srca srca vss {0.15f*wire_scale}
Cw_srcb srcb vss {0.15f*wire_scale}
Cw_snk snk vss {0.15f*wire_scale}
Cw_xpa xpa vss {0.15f*wire_scale}
Cw_xps xps vss {0.15f*wire_scale}
Cw_xpb xpb vss {0.15f*wire_scale}
Cw_xpf xpf vss {0.15f*wire_scale}
Cw_xnd xnd vss {0.15f*wire_scale}
Cw_xns xns vss {0.15f*wire_scale}
Cw_vctrl vctrl vss {0.15f*wire_scale}
.ends
