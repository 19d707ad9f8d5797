.subckt phase_buf inp inn outp outn ibias vdd vss lower=0
* LOADS
* lower=1 puts a drop resistor in series with both loads and moves the common mode down by
* about 0.12 V for the samplers' clock pairs, while the differential swing stays at I*R.
Rcm vdd top {(1+lower*205)*res_scale}  ; 0.12 V at 0.58 mA, 1 ohm when lower=0
R1 top outn {480*res_scale}  ; 0.28 V at the 0.58 mA tail keeps the upper level above 0.52 V at 0.665 V
R2 top outp {480*res_scale}

* INPUT PAIR
Nip outn inp s vss nmos_slvt l=20n nfin=4 nf=12  ; 48 fins switch the tail fully on the ring swing and keep the tail out of triode
Nin outp inn s vss nmos_slvt l=20n nfin=4 nf=12

* TAIL
Ntail s ibias vss vss nmos_lvt l=20n nfin=4 nf=16  ; 64 fins, about 0.58 mA at tt

* WIRE LOAD
Cw_top top vss {0.15f*wire_scale}
Cw_outp outp vss {0.15f*wire_scale}
Cw_outn outn vss {0.15f*wire_scale}
Cw_s s vss {0.15f*wire_scale}
.ends phase_buf
