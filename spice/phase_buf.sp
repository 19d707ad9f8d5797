.subckt phase_buf inp inn outp outn ibias vdd vss lower=0
* FIRST STAGE
* The ring stages swing as little as 0.13 Vppd (top band at ss_hot), so two low-current
* gain stages limit the phase ahead of the output stage. The s0 buffer has the same two
* stages as the detector ones, which keeps the delays equal up to the output stage.
Rap vdd an {3300*res_scale}  ; 0.36 V at the 0.11 mA tail, a gain near 3 in weak inversion
Ran vdd ap {3300*res_scale}
Nap an inp sa vss nmos_slvt l=20n nfin=4 nf=12  ; 48 fins at about 1 uA a fin, and the ring sees the load it was tuned with
Nan ap inn sa vss nmos_slvt l=20n nfin=4 nf=12
Nat sa ibias vss vss nmos_lvt l=20n nfin=4 nf=3  ; 12 fins, about 0.11 mA at tt

* SECOND STAGE
Rbp vdd bn {3900*res_scale}  ; 0.43 V, so the output pair switches fully and its common mode stays high enough for the tail
Rbn vdd bp {3900*res_scale}
Nbp bn ap sb vss nmos_slvt l=20n nfin=4 nf=6  ; 24 fins load the first stage lightly
Nbn bp an sb vss nmos_slvt l=20n nfin=4 nf=6
Nbt sb ibias vss vss nmos_lvt l=20n nfin=4 nf=3  ; 12 fins, about 0.11 mA at tt

* OUTPUT LOADS
* lower=1 puts a drop resistor in series with both loads and moves the common mode down by
* about 0.1 V for the samplers' clock pairs. The s0 loads are 40 ohm larger, which puts the
* clock high level near 0.565 V at 0.665 V, where the sampler tail and clock pair have about
* equal headroom.
Rcm vdd top {(1+lower*177)*res_scale}  ; 0.1 V at 0.58 mA, 1 ohm when lower=0
R1 top outn {(480+lower*40)*res_scale}  ; 0.28 V at the 0.58 mA tail keeps the upper level above 0.52 V at 0.665 V
R2 top outp {(480+lower*40)*res_scale}

* OUTPUT PAIR
* With lower=1 the on side runs in triode near the low level, and the 96 fins and the
* 0.43 V drive still pull it close to the full I*R.
Nip outn bp s vss nmos_slvt l=20n nfin=4 nf=24
Nin outp bn s vss nmos_slvt l=20n nfin=4 nf=24

* OUTPUT TAIL
Ntail s ibias vss vss nmos_lvt l=20n nfin=4 nf=16  ; 64 fins, about 0.58 mA at tt

* WIRE LOAD
Cw_an an vss {0.15f*wire_scale}
Cw_ap ap vss {0.15f*wire_scale}
Cw_sa sa vss {0.15f*wire_scale}
Cw_bn bn vss {0.15f*wire_scale}
Cw_bp bp vss {0.15f*wire_scale}
Cw_sb sb vss {0.15f*wire_scale}
Cw_top top vss {0.15f*wire_scale}
Cw_outp outp vss {0.15f*wire_scale}
Cw_outn outn vss {0.15f*wire_scale}
Cw_s s vss {0.15f*wire_scale}
.ends phase_buf
