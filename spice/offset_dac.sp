.subckt offset_dac s d4 d3 d2 d1 d0 vctrl ibias vdd vss

* REFERENCES
Nref vbp ibias vss vss nmos_lvt l=20n nfin=1           $ 10 uA from vbn
Nrp1 vbp vbp xrp vdd pmos_lvt l=20n nfin=1 nf=58       $ 58 units, so code 31 stays under 0.8 of the PD's weaker reach in traffic less 3 sigma of offset
Nrp2 xrp vbp trp vdd pmos_lvt l=20n nfin=1 nf=58
Nwrp trp vss vdd vdd pmos_rvt l=20n nfin=1 nf=58        $ always-on copy of the bit switches
Ncp1 vbq vbp xcp vdd pmos_lvt l=20n nfin=1 nf=23       $ 23 units into the 25 of Nrn trim the sink unit to 0.92 of the source unit
Ncp2 xcp vbp tcp vdd pmos_lvt l=20n nfin=1 nf=23
Nwcp tcp vss vdd vdd pmos_rvt l=20n nfin=1 nf=23
Nrn1 vbq vbq xrn vss nmos_lvt l=20n nfin=1 nf=25
Nrn2 xrn vbq trn vss nmos_lvt l=20n nfin=1 nf=25
Nwrn trn vdd vss vss nmos_rvt l=20n nfin=1 nf=25

* BIT ENABLES
* A bit drives the source bank when its d and s are high, and the sink bank
* when d is high and s low. Static controls, smallest devices.
Ni4p d4b d4 vdd vdd pmos_lvt l=20n nfin=1
Ni4n d4b d4 vss vss nmos_lvt l=20n nfin=1
Na4p1 ep4 d4 vdd vdd pmos_lvt l=20n nfin=1
Na4p2 ep4 s vdd vdd pmos_lvt l=20n nfin=1
Na4n1 ep4 d4 ya4 vss nmos_lvt l=20n nfin=1
Na4n2 ya4 s vss vss nmos_lvt l=20n nfin=1
No4p1 yo4 d4b vdd vdd pmos_lvt l=20n nfin=1
No4p2 en4 s yo4 vdd pmos_lvt l=20n nfin=1
No4n1 en4 d4b vss vss nmos_lvt l=20n nfin=1
No4n2 en4 s vss vss nmos_lvt l=20n nfin=1
Ni3p d3b d3 vdd vdd pmos_lvt l=20n nfin=1
Ni3n d3b d3 vss vss nmos_lvt l=20n nfin=1
Na3p1 ep3 d3 vdd vdd pmos_lvt l=20n nfin=1
Na3p2 ep3 s vdd vdd pmos_lvt l=20n nfin=1
Na3n1 ep3 d3 ya3 vss nmos_lvt l=20n nfin=1
Na3n2 ya3 s vss vss nmos_lvt l=20n nfin=1
No3p1 yo3 d3b vdd vdd pmos_lvt l=20n nfin=1
No3p2 en3 s yo3 vdd pmos_lvt l=20n nfin=1
No3n1 en3 d3b vss vss nmos_lvt l=20n nfin=1
No3n2 en3 s vss vss nmos_lvt l=20n nfin=1
Ni2p d2b d2 vdd vdd pmos_lvt l=20n nfin=1
Ni2n d2b d2 vss vss nmos_lvt l=20n nfin=1
Na2p1 ep2 d2 vdd vdd pmos_lvt l=20n nfin=1
Na2p2 ep2 s vdd vdd pmos_lvt l=20n nfin=1
Na2n1 ep2 d2 ya2 vss nmos_lvt l=20n nfin=1
Na2n2 ya2 s vss vss nmos_lvt l=20n nfin=1
No2p1 yo2 d2b vdd vdd pmos_lvt l=20n nfin=1
No2p2 en2 s yo2 vdd pmos_lvt l=20n nfin=1
No2n1 en2 d2b vss vss nmos_lvt l=20n nfin=1
No2n2 en2 s vss vss nmos_lvt l=20n nfin=1
Ni1p d1b d1 vdd vdd pmos_lvt l=20n nfin=1
Ni1n d1b d1 vss vss nmos_lvt l=20n nfin=1
Na1p1 ep1 d1 vdd vdd pmos_lvt l=20n nfin=1
Na1p2 ep1 s vdd vdd pmos_lvt l=20n nfin=1
Na1n1 ep1 d1 ya1 vss nmos_lvt l=20n nfin=1
Na1n2 ya1 s vss vss nmos_lvt l=20n nfin=1
No1p1 yo1 d1b vdd vdd pmos_lvt l=20n nfin=1
No1p2 en1 s yo1 vdd pmos_lvt l=20n nfin=1
No1n1 en1 d1b vss vss nmos_lvt l=20n nfin=1
No1n2 en1 s vss vss nmos_lvt l=20n nfin=1
Ni0p d0b d0 vdd vdd pmos_lvt l=20n nfin=1
Ni0n d0b d0 vss vss nmos_lvt l=20n nfin=1
Na0p1 ep0 d0 vdd vdd pmos_lvt l=20n nfin=1
Na0p2 ep0 s vdd vdd pmos_lvt l=20n nfin=1
Na0n1 ep0 d0 ya0 vss nmos_lvt l=20n nfin=1
Na0n2 ya0 s vss vss nmos_lvt l=20n nfin=1
No0p1 yo0 d0b vdd vdd pmos_lvt l=20n nfin=1
No0p2 en0 s yo0 vdd pmos_lvt l=20n nfin=1
No0n1 en0 d0b vss vss nmos_lvt l=20n nfin=1
No0n2 en0 s vss vss nmos_lvt l=20n nfin=1

* SOURCE BANK
* Each switch sits at a rail, where it sees the full gate drive. Its few mV of
* drop would degenerate a source in weak inversion by several percent, so every
* switch has one finger per unit, like the always-on copy in the reference.
Nps4 tp4 ep4 vdd vdd pmos_rvt l=20n nfin=1 nf=16          $ 16 units
Npa4 vctrl vbp xp4 vdd pmos_lvt l=20n nfin=1 nf=16
Npb4 xp4 vbp tp4 vdd pmos_lvt l=20n nfin=1 nf=16
Nps3 tp3 ep3 vdd vdd pmos_rvt l=20n nfin=1 nf=8
Npa3 vctrl vbp xp3 vdd pmos_lvt l=20n nfin=1 nf=8
Npb3 xp3 vbp tp3 vdd pmos_lvt l=20n nfin=1 nf=8
Nps2 tp2 ep2 vdd vdd pmos_rvt l=20n nfin=1 nf=4
Npa2 vctrl vbp xp2 vdd pmos_lvt l=20n nfin=1 nf=4
Npb2 xp2 vbp tp2 vdd pmos_lvt l=20n nfin=1 nf=4
Nps1 tp1 ep1 vdd vdd pmos_rvt l=20n nfin=1 nf=2
Npa1 vctrl vbp xp1 vdd pmos_lvt l=20n nfin=1 nf=2
Npb1 xp1 vbp tp1 vdd pmos_lvt l=20n nfin=1 nf=2
Nps0 tp0 ep0 vdd vdd pmos_rvt l=20n nfin=1 nf=1
Npa0 vctrl vbp xp0 vdd pmos_lvt l=20n nfin=1 nf=1
Npb0 xp0 vbp tp0 vdd pmos_lvt l=20n nfin=1 nf=1

* SINK BANK
Nna4 vctrl vbq xn4 vss nmos_lvt l=20n nfin=1 nf=16
Nnb4 xn4 vbq tn4 vss nmos_lvt l=20n nfin=1 nf=16
Nns4 tn4 en4 vss vss nmos_rvt l=20n nfin=1 nf=16
Nna3 vctrl vbq xn3 vss nmos_lvt l=20n nfin=1 nf=8
Nnb3 xn3 vbq tn3 vss nmos_lvt l=20n nfin=1 nf=8
Nns3 tn3 en3 vss vss nmos_rvt l=20n nfin=1 nf=8
Nna2 vctrl vbq xn2 vss nmos_lvt l=20n nfin=1 nf=4
Nnb2 xn2 vbq tn2 vss nmos_lvt l=20n nfin=1 nf=4
Nns2 tn2 en2 vss vss nmos_rvt l=20n nfin=1 nf=4
Nna1 vctrl vbq xn1 vss nmos_lvt l=20n nfin=1 nf=2
Nnb1 xn1 vbq tn1 vss nmos_lvt l=20n nfin=1 nf=2
Nns1 tn1 en1 vss vss nmos_rvt l=20n nfin=1 nf=2
Nna0 vctrl vbq xn0 vss nmos_lvt l=20n nfin=1 nf=1
Nnb0 xn0 vbq tn0 vss nmos_lvt l=20n nfin=1 nf=1
Nns0 tn0 en0 vss vss nmos_rvt l=20n nfin=1 nf=1

* WIRE LOAD
Cw_vbp vbp vss {0.15f*wire_scale}
Cw_xrp xrp vss {0.15f*wire_scale}
Cw_trp trp vss {0.15f*wire_scale}
Cw_xcp xcp vss {0.15f*wire_scale}
Cw_tcp tcp vss {0.15f*wire_scale}
Cw_vbq vbq vss {0.15f*wire_scale}
Cw_xrn xrn vss {0.15f*wire_scale}
Cw_trn trn vss {0.15f*wire_scale}
Cw_d4b d4b vss {0.15f*wire_scale}
Cw_ep4 ep4 vss {0.15f*wire_scale}
Cw_ya4 ya4 vss {0.15f*wire_scale}
Cw_yo4 yo4 vss {0.15f*wire_scale}
Cw_en4 en4 vss {0.15f*wire_scale}
Cw_d3b d3b vss {0.15f*wire_scale}
Cw_ep3 ep3 vss {0.15f*wire_scale}
Cw_ya3 ya3 vss {0.15f*wire_scale}
Cw_yo3 yo3 vss {0.15f*wire_scale}
Cw_en3 en3 vss {0.15f*wire_scale}
Cw_d2b d2b vss {0.15f*wire_scale}
Cw_ep2 ep2 vss {0.15f*wire_scale}
Cw_ya2 ya2 vss {0.15f*wire_scale}
Cw_yo2 yo2 vss {0.15f*wire_scale}
Cw_en2 en2 vss {0.15f*wire_scale}
Cw_d1b d1b vss {0.15f*wire_scale}
Cw_ep1 ep1 vss {0.15f*wire_scale}
Cw_ya1 ya1 vss {0.15f*wire_scale}
Cw_yo1 yo1 vss {0.15f*wire_scale}
Cw_en1 en1 vss {0.15f*wire_scale}
Cw_d0b d0b vss {0.15f*wire_scale}
Cw_ep0 ep0 vss {0.15f*wire_scale}
Cw_ya0 ya0 vss {0.15f*wire_scale}
Cw_yo0 yo0 vss {0.15f*wire_scale}
Cw_en0 en0 vss {0.15f*wire_scale}
Cw_tp4 tp4 vss {0.15f*wire_scale}
Cw_xp4 xp4 vss {0.15f*wire_scale}
Cw_xn4 xn4 vss {0.15f*wire_scale}
Cw_tn4 tn4 vss {0.15f*wire_scale}
Cw_tp3 tp3 vss {0.15f*wire_scale}
Cw_xp3 xp3 vss {0.15f*wire_scale}
Cw_xn3 xn3 vss {0.15f*wire_scale}
Cw_tn3 tn3 vss {0.15f*wire_scale}
Cw_tp2 tp2 vss {0.15f*wire_scale}
Cw_xp2 xp2 vss {0.15f*wire_scale}
Cw_xn2 xn2 vss {0.15f*wire_scale}
Cw_tn2 tn2 vss {0.15f*wire_scale}
Cw_tp1 tp1 vss {0.15f*wire_scale}
Cw_xp1 xp1 vss {0.15f*wire_scale}
Cw_xn1 xn1 vss {0.15f*wire_scale}
Cw_tn1 tn1 vss {0.15f*wire_scale}
Cw_tp0 tp0 vss {0.15f*wire_scale}
Cw_xp0 xp0 vss {0.15f*wire_scale}
Cw_xn0 xn0 vss {0.15f*wire_scale}
Cw_tn0 tn0 vss {0.15f*wire_scale}
Cw_vctrl vctrl vss {0.15f*wire_scale}
.ends
