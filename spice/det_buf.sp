.subckt det_buf inp inn outp outn ibias vdd vss drop=1 rload=1150 cload=0 pair_fingers=8 tail_fingers=7
* LOADS
* Rdrop lowers the output common mode in the lower-level variants.
Rdrop vdd top {drop*res_scale}
R1 top outn {rload*res_scale}
R2 top outp {rload*res_scale}

* INPUT PAIR
* The pair width sets the tail node and so shares the headroom between the tail and the on
* side of the pair. A wider pair lifts the tail node, which the small lower-level data needs,
* and a narrower one lowers it, which keeps the on side saturated under a full-swing input.
Nip outn inp s vss nmos_slvt l=20n nfin=4 nf={pair_fingers}
Nin outp inn s vss nmos_slvt l=20n nfin=4 nf={pair_fingers}

* TAIL
Ntail s ibias vss vss nmos_lvt l=20n nfin=4 nf={tail_fingers}  $ 7 give about 0.26 mA at tt, as the other detector cells

* DELAY LOAD
Cl_outp outp vss {cload*cap_scale}
Cl_outn outn vss {cload*cap_scale}

* WIRE LOAD
Cw_top top vss {0.15f*wire_scale}
Cw_outp outp vss {0.15f*wire_scale}
Cw_outn outn vss {0.15f*wire_scale}
Cw_s s vss {0.15f*wire_scale}
.ends det_buf
