.subckt phase_sum inp inn outp outn ibias vdd vss weight=1 rdeg=6000 rload=5000 rin=4000 cin=1e-15 cfilt=3e-15
* INPUT FILTER
* Every part scales with the weight, so the stages on the shared outputs are copies of one
* unit and the sum follows their weights. The weights cancel the third and fifth harmonics
* of the limited ring phases, and this pole and the load pole take out most of the seventh,
* at a delay of 18 to 37 ps.
Rip inp gp {rin*res_scale/weight}
Rin inn gn {rin*res_scale/weight}
Cin gp gn {cin*weight*cap_scale}  $ differential, so the common mode reaches the gates unfiltered

* LOADS
R1 vdd outn {rload*res_scale/weight}  $ 0.1 V at 20 uA a unit, the PD latches' common mode
R2 vdd outp {rload*res_scale/weight}
Cfn outn vss {cfilt*weight*cap_scale}  $ load pole, with the PD latches' input
Cfp outp vss {cfilt*weight*cap_scale}

* INPUT PAIR
* Each side has its own tail and rdeg joins the sources, which widens the linear range
* without a DC drop.
Nip outn gp sp vss nmos_slvt l=20n nfin=4 nf={weight}  $ 4 fins a unit, a light load on the ring
Nin outp gn sn vss nmos_slvt l=20n nfin=4 nf={weight}
Rdeg sp sn {rdeg*res_scale/weight}  $ 0.12 V at the unit's 20 uA

* TAILS
Ntp sp ibias vss vss nmos_lvt l=20n nfin=2 nf={weight}  $ 20 uA a unit at tt
Ntn sn ibias vss vss nmos_lvt l=20n nfin=2 nf={weight}

* WIRE LOAD
Cw_gp gp vss {0.15f*wire_scale}
Cw_gn gn vss {0.15f*wire_scale}
Cw_outp outp vss {0.15f*wire_scale}
Cw_outn outn vss {0.15f*wire_scale}
Cw_sp sp vss {0.15f*wire_scale}
Cw_sn sn vss {0.15f*wire_scale}
.ends phase_sum
