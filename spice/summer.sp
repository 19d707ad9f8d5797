.subckt summer pdp pdn fdp fdn vctrl ibias vdd vss

* PD AVERAGING
* The PD output swings over 250 mV within each UI around a mean of a few tens of mV.
* The gain stage below saturates on such peaks, which moved the lock point and cut the
* loop gain at ff_hot, so the PD output is averaged over about two UI ahead of it.
Rinp pdp gp {5k*res_scale}                              $ with Cin, 250 ps at tt
Rinn pdn gn {5k*res_scale}
Cin gp gn {25f*cap_scale}

* PD PREAMP
* The PD output saturates at only 50 to 80 mV, so a gain stage brings it to a
* swing that steers the PD pair fully. Its tail is the sram flavour because that
* current rises with temperature, which holds the weak-inversion gain from
* -10 to 105 C and so keeps the offset low at the cold corners.
Ntpre tpre ibias vss vss nmos_sram l=20n nfin=4 nf=8   $ about 24 uA at tt, 33 to 50 uA at 105 C
Npre1 ym gp tpre vss nmos_rvt l=20n nfin=4 nf=64       $ 256 fins because its offset sees the full gain, rvt keeps it saturated at ff_hot
Npre2 yp gn tpre vss nmos_rvt l=20n nfin=4 nf=64
Rpre1 vdd ym {8.5k*res_scale}                           $ 0.34 V swing at 105 C, where the pair still saturates
Rpre2 vdd yp {8.5k*res_scale}

* PD PAIR
Ntpd tpd ibias vss vss nmos_lvt l=20n nfin=2           $ 19 uA at tt, so I x Rz stays near 7.5 mV
Npd1 srca yp tpd vss nmos_rvt l=20n nfin=4 nf=32       $ steers fully on the preamp swing, rvt lowers tpd for headroom when cold
Npd2 srcb ym tpd vss nmos_rvt l=20n nfin=4 nf=32

* FD PAIR
Ntfd tfd ibias vss vss nmos_lvt l=20n nfin=3           $ 1.5 times the PD tail, so the FD outweighs the PD's mean over a beat at ss_cold
Nfd1 srca fdp sf1 vss nmos_lvt l=20n nfin=4 nf=16      $ degenerated, so its offset gives little current
Nfd2 srcb fdn sf2 vss nmos_lvt l=20n nfin=4 nf=16
Rf1 sf1 tfd {6.8k*res_scale}                            $ 0.3 V steers about 85% of the tail, and the offset current stays small
Rf2 sf2 tfd {6.8k*res_scale}

* SOURCE MIRROR
Rsa vdd ra {4k*res_scale}                               $ 80 mV of degeneration, which still holds the current at vctrl 0.5 V
Rss vdd rs {4k*res_scale}
Npa srca srca ra vdd pmos_slvt l=20n nfin=4 nf=64      $ wide for matching, low Vsg lifts the pair drains
Nps vctrl srca rs vdd pmos_slvt l=20n nfin=4 nf=64

* SINK MIRROR
Rsb vdd rb {4k*res_scale}
Rsf vdd rf {4k*res_scale}
Npb srcb srcb rb vdd pmos_slvt l=20n nfin=4 nf=64
Npf snk srcb rf vdd pmos_slvt l=20n nfin=4 nf=64
Rnd nd vss {4k*res_scale}
Rns ns vss {4k*res_scale}
Nnd snk snk nd vss nmos_rvt l=20n nfin=4 nf=64         $ rvt lifts snk near vctrl, so Npf sees about the drain voltage of Nps
Nns vctrl snk ns vss nmos_rvt l=20n nfin=4 nf=64

* WIRE LOAD
Cw_gp gp vss {0.15f*wire_scale}
Cw_gn gn vss {0.15f*wire_scale}
Cw_tpre tpre vss {0.15f*wire_scale}
Cw_ym ym vss {0.15f*wire_scale}
Cw_yp yp vss {0.15f*wire_scale}
Cw_tpd tpd vss {0.15f*wire_scale}
Cw_tfd tfd vss {0.15f*wire_scale}
Cw_sf1 sf1 vss {0.15f*wire_scale}
Cw_sf2 sf2 vss {0.15f*wire_scale}
Cw_srca srca vss {0.15f*wire_scale}
Cw_srcb srcb vss {0.15f*wire_scale}
Cw_snk snk vss {0.15f*wire_scale}
Cw_ra ra vss {0.15f*wire_scale}
Cw_rs rs vss {0.15f*wire_scale}
Cw_rb rb vss {0.15f*wire_scale}
Cw_rf rf vss {0.15f*wire_scale}
Cw_nd nd vss {0.15f*wire_scale}
Cw_ns ns vss {0.15f*wire_scale}
Cw_vctrl vctrl vss {0.15f*wire_scale}
.ends
