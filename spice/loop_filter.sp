.subckt loop_filter vctrl hold vdd vss

* FILTER
Rz vctrl cap {360*res_scale}
Cz cap vss {40p*cap_scale}
Cr vctrl vss {0.2p*cap_scale}

* HOLD
Nhbp holdb hold vdd vdd pmos_lvt l=20n nfin=1          $ static control
Nhbn holdb hold vss vss nmos_lvt l=20n nfin=1
* The divider is switched off with hold, so it draws nothing while the loop runs
* and the gate below leaks into a floating node.
Ndt dtop holdb vdd vdd pmos_lvt l=20n nfin=4 nf=6      $ 24 fins against 16 of the nmos put mid at vdd/2
Rdt dtop mid {1k*res_scale}
Rdb mid dbot {1k*res_scale}
Ndb dbot hold vss vss nmos_lvt l=20n nfin=4 nf=4       $ a few hundred ohms against 1k
Ngn vctrl hold mid vss nmos_lvt l=20n nfin=4 nf=8      $ both halves are weakest at mid-rail, where they settle; sized with the divider for Cz
Ngp vctrl holdb mid vdd pmos_lvt l=20n nfin=4 nf=8

* WIRE LOAD
Cw_cap cap vss {0.15f*wire_scale}
Cw_holdb holdb vss {0.15f*wire_scale}
Cw_dtop dtop vss {0.15f*wire_scale}
Cw_mid mid vss {0.15f*wire_scale}
Cw_dbot dbot vss {0.15f*wire_scale}
Cw_vctrl vctrl vss {0.15f*wire_scale}
.ends
