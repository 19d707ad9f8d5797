.subckt ctle inp inn outp outn ibias vdd vss

* LOADS
Rlp outp vdd {600*res_scale} $ 0.21 mA x 600 ohm = 0.125 V drop, upper level at 0.665 V
Rln outn vdd {600*res_scale}

* INPUT PAIR
Nip outn inp sp vss nmos_slvt l=20n nfin=4 nf=24 $ slvt at 2 uA a fin keeps Vgs near 0.24 V, which leaves the tail its Vdsat
Nin outp inn sn vss nmos_slvt l=20n nfin=4 nf=24

* DEGENERATION
Rs sp sn {1150*res_scale} $ DC gain near 0.78
Cs sp sn {200f*cap_scale} $ zero near 0.7 GHz

* SPLIT TAILS
Ntp sp ibias vss vss nmos_lvt l=20n nfin=4 nf=6 $ 24 fins, 0.21 mA from vbn at tt
Ntn sn ibias vss vss nmos_lvt l=20n nfin=4 nf=6

Cw_outp outp vss {0.15f*wire_scale}
Cw_outn outn vss {0.15f*wire_scale}
Cw_sp sp vss {0.15f*wire_scale}
Cw_sn sn vss {0.15f*wire_scale}
.ends
