.subckt bias ibias_in vbn vbgm vdd vss

* BENCH CURRENT
Nin ibias_in ibias_in vss vss nmos_lvt l=20n nfin=5 $ 50 uA at 10 uA a fin
Ntail tail ibias_in vss vss nmos_lvt l=20n nfin=1 $ 10 uA amplifier tail

* REFERENCE VOLTAGE
Rref1 vdd ref {300k*res_scale} $ 4/7 of vdd, near the vbn diode voltage so that the two mirror drains match
Rref2 ref vss {400k*res_scale}
Cref ref vss {0.3p*cap_scale}

* AMPLIFIER
Nref oa ref tail vss nmos_slvt l=20n nfin=2 $ slvt leaves the tail 0.2 V at a 0.4 V input
Nfb ob set tail vss nmos_slvt l=20n nfin=2
Npoa oa ob vdd vdd pmos_lvt l=20n nfin=2
Npob ob ob vdd vdd pmos_lvt l=20n nfin=2
Ccomp oa vdd {1p*cap_scale} $ dominant pole of the loop

* R-REFERENCED CURRENT
Npset set oa vdd vdd pmos_lvt l=20n nfin=4 $ 10 uA into Rset
Rset set vss {40k*res_scale} $ sets 10 uA/res_scale at 4/7 of vdd
Npbn vbn oa vdd vdd pmos_lvt l=20n nfin=4 nf=4 $ four times Npset
Nbn vbn vbn vss vss nmos_lvt l=20n nfin=4 $ the vbn line diode, 40 uA/res_scale
Cbn vbn vss {4p*cap_scale} $ holds vbn against tail kickback

* CONSTANT-GM CORE
Npgm1 vbgm pg vdd vdd pmos_lvt l=20n nfin=4 nf=4 $ 40 uA, four times Npgm2
Npgm2 pg pg vdd vdd pmos_lvt l=20n nfin=4 $ 10 uA
Ngm1 vbgm vbgm vss vss nmos_lvt l=20n nfin=4 $ the vbgm line diode
Ngm2 pg vbgm deg vss nmos_lvt l=20n nfin=4 nf=4 $ 16 times the current density of Ngm1 below it
Rgm deg vss {15.4k*res_scale} $ sets 40 uA at tt
Cgm vbgm vss {4p*cap_scale}

* START-UP
Rsu vdd kick {1Meg*res_scale} $ under 1 uA while running
Nsense kick vbgm vss vss nmos_lvt l=20n nfin=2
Nkick pg kick vss vss nmos_lvt l=20n nfin=1 $ pulls the mirror on while vbgm is low

Cw_tail tail vss {0.15f*wire_scale}
Cw_ref ref vss {0.15f*wire_scale}
Cw_oa oa vss {0.15f*wire_scale}
Cw_ob ob vss {0.15f*wire_scale}
Cw_set set vss {0.15f*wire_scale}
Cw_vbn vbn vss {0.15f*wire_scale}
Cw_vbgm vbgm vss {0.15f*wire_scale}
Cw_pg pg vss {0.15f*wire_scale}
Cw_deg deg vss {0.15f*wire_scale}
Cw_kick kick vss {0.15f*wire_scale}
.ends
