.subckt centre_dac c4 c3 c2 c1 c0 iout ibias vdd vss
* The output is the ring's tail line: the summed current runs into the diode on iout,
* and every ring tail mirrors it at about 10 uA a fin.

* UNIT STACKS
* Four single-fin devices in series give a unit near 2.5 uA, a quarter of a line fin,
* so the LSB stays near 0.7% of the line current without a wide mirror ratio.
Nb1 sb1 ibias vss vss nmos_lvt l=20n nfin=4 nf=24  ; base of 96 units against 31 for the full code, so the code spans more than a band step
Nb2 sb2 ibias sb1 vss nmos_lvt l=20n nfin=4 nf=24
Nb3 sb3 ibias sb2 vss nmos_lvt l=20n nfin=4 nf=24
Nb4 pd ibias sb3 vss nmos_lvt l=20n nfin=4 nf=24

* BIT 0
Nu01 s01 ibias vss vss nmos_lvt l=20n nfin=1 nf=1  ; 1 unit
Nu02 s02 ibias s01 vss nmos_lvt l=20n nfin=1 nf=1
Nu03 s03 ibias s02 vss nmos_lvt l=20n nfin=1 nf=1
Nu04 s04 ibias s03 vss nmos_lvt l=20n nfin=1 nf=1
Nsw0 pd c0 s04 vss nmos_lvt l=20n nfin=4 nf=2  ; switch, small drop against the stack

* BIT 1
Nu11 s11 ibias vss vss nmos_lvt l=20n nfin=2 nf=1  ; 2 units
Nu12 s12 ibias s11 vss nmos_lvt l=20n nfin=2 nf=1
Nu13 s13 ibias s12 vss nmos_lvt l=20n nfin=2 nf=1
Nu14 s14 ibias s13 vss nmos_lvt l=20n nfin=2 nf=1
Nsw1 pd c1 s14 vss nmos_lvt l=20n nfin=4 nf=2  ; switch, small drop against the stack

* BIT 2
Nu21 s21 ibias vss vss nmos_lvt l=20n nfin=4 nf=1  ; 4 units
Nu22 s22 ibias s21 vss nmos_lvt l=20n nfin=4 nf=1
Nu23 s23 ibias s22 vss nmos_lvt l=20n nfin=4 nf=1
Nu24 s24 ibias s23 vss nmos_lvt l=20n nfin=4 nf=1
Nsw2 pd c2 s24 vss nmos_lvt l=20n nfin=4 nf=2  ; switch, small drop against the stack

* BIT 3
Nu31 s31 ibias vss vss nmos_lvt l=20n nfin=4 nf=2  ; 8 units
Nu32 s32 ibias s31 vss nmos_lvt l=20n nfin=4 nf=2
Nu33 s33 ibias s32 vss nmos_lvt l=20n nfin=4 nf=2
Nu34 s34 ibias s33 vss nmos_lvt l=20n nfin=4 nf=2
Nsw3 pd c3 s34 vss nmos_lvt l=20n nfin=4 nf=2  ; switch, small drop against the stack

* BIT 4
Nu41 s41 ibias vss vss nmos_lvt l=20n nfin=4 nf=4  ; 16 units
Nu42 s42 ibias s41 vss nmos_lvt l=20n nfin=4 nf=4
Nu43 s43 ibias s42 vss nmos_lvt l=20n nfin=4 nf=4
Nu44 s44 ibias s43 vss nmos_lvt l=20n nfin=4 nf=4
Nsw4 pd c4 s44 vss nmos_lvt l=20n nfin=4 nf=2  ; switch, small drop against the stack

* OUTPUT MIRROR AND LINE DIODE
Npd pd pd vdd vdd pmos_lvt l=20n nfin=4 nf=18  ; wide, so pd stays high enough for the unit stacks at the top code
Npo iout pd vdd vdd pmos_lvt l=20n nfin=4 nf=18  ; one-to-one copy into the line
Nd iout iout vss vss nmos_lvt l=20n nfin=3 nf=10  ; 30 fins, so the line sits at 10 uA a fin at mid code

* WIRE LOAD
Cw_pd pd vss {0.15f*wire_scale}
Cw_iout iout vss {0.15f*wire_scale}
Cw_sb1 sb1 vss {0.15f*wire_scale}
Cw_sb2 sb2 vss {0.15f*wire_scale}
Cw_sb3 sb3 vss {0.15f*wire_scale}
Cw_s01 s01 vss {0.15f*wire_scale}
Cw_s02 s02 vss {0.15f*wire_scale}
Cw_s03 s03 vss {0.15f*wire_scale}
Cw_s04 s04 vss {0.15f*wire_scale}
Cw_s11 s11 vss {0.15f*wire_scale}
Cw_s12 s12 vss {0.15f*wire_scale}
Cw_s13 s13 vss {0.15f*wire_scale}
Cw_s14 s14 vss {0.15f*wire_scale}
Cw_s21 s21 vss {0.15f*wire_scale}
Cw_s22 s22 vss {0.15f*wire_scale}
Cw_s23 s23 vss {0.15f*wire_scale}
Cw_s24 s24 vss {0.15f*wire_scale}
Cw_s31 s31 vss {0.15f*wire_scale}
Cw_s32 s32 vss {0.15f*wire_scale}
Cw_s33 s33 vss {0.15f*wire_scale}
Cw_s34 s34 vss {0.15f*wire_scale}
Cw_s41 s41 vss {0.15f*wire_scale}
Cw_s42 s42 vss {0.15f*wire_scale}
Cw_s43 s43 vss {0.15f*wire_scale}
Cw_s44 s44 vss {0.15f*wire_scale}
.ends centre_dac
