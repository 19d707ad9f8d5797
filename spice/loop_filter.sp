.subckt loop_filter vctrl hold vdd vss

* FILTER
Rz vctrl cap {400*res_scale}
Cz cap vss {20p*cap_scale}
Cr vctrl vss {0.4p*cap_scale}

* HOLD
Nhbp holdb hold vdd vdd pmos_lvt l=20n nfin=1          $ static control
Nhbn holdb hold vss vss nmos_lvt l=20n nfin=1
* The divider is switched off with hold, so it draws nothing while the loop runs
* and the gate below leaks into a floating node.
Ndt dtop holdb vdd vdd pmos_lvt l=20n nfin=4 nf=3      $ 12 fins against 8 of the nmos put mid at vdd/2
Rdt dtop mid {2k*res_scale}
Rdb mid dbot {2k*res_scale}
Ndb dbot hold vss vss nmos_lvt l=20n nfin=4 nf=2       $ a few hundred ohms against 2k
Ngn vctrl hold mid vss nmos_lvt l=20n nfin=4 nf=4      $ both halves are weakest at mid-rail, where they settle
Ngp vctrl holdb mid vdd pmos_lvt l=20n nfin=4 nf=4

* WIRE LOAD
Cw_cap cap vss {0.15f*wire_scale}
Cw_holdb holdb vss {0.15f*wire_scale}
Cw_dtop dtop vss {0.15f*wire_scale}
Cw_mid mid vss {0.15f*wire_scale}
Cw_dbot dbot vss {0.15f*wire_scale}
Cw_vctrl vctrl vss {0.15f*wire_scale}
.ends
