.subckt phase_sum inp inn outp outn ibias vdd vss weight=1 rdeg=6000 rload=5000 cfins=24
* LOADS
* Every part scales with the weight, so the stages on shared outputs are copies of one unit
* and the sum follows their weights.
R1 vdd outn {rload*res_scale/weight}  $ 0.1 V at 20 uA a unit, the PD latches' common mode
R2 vdd outp {rload*res_scale/weight}
Ncfn vss outn vss vss nmos_lvt l=20n nfin=2 nf={cfins*weight/2}  $ load pole of gate capacitance, so the delay follows the devices
Ncfp vss outp vss vss nmos_lvt l=20n nfin=2 nf={cfins*weight/2}

* INPUT PAIR
* Each side has its own tail and rdeg joins the sources, which widens the linear range
* without a DC drop.
Nip outn inp sp vss nmos_slvt l=20n nfin=4 nf={weight}  $ 4 fins a unit, a light load on the ring
Nin outp inn sn vss nmos_slvt l=20n nfin=4 nf={weight}
Rdeg sp sn {rdeg*res_scale/weight}  $ 0.12 V at the unit's 20 uA

* TAILS
Ntp sp ibias vss vss nmos_lvt l=20n nfin=2 nf={weight}  $ 20 uA a unit at tt
Ntn sn ibias vss vss nmos_lvt l=20n nfin=2 nf={weight}

* WIRE LOAD
Cw_outp outp vss {0.15f*wire_scale}
Cw_outn outn vss {0.15f*wire_scale}
Cw_sp sp vss {0.15f*wire_scale}
Cw_sn sn vss {0.15f*wire_scale}
.ends phase_sum
