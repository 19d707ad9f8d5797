.subckt det_latch dp dn ckp ckn qp qn ibias vdd vss ratio=0.3 rload=1150 ntail=7 rdeg=1
* LOADS
R1 vdd qn {rload*res_scale}  $ 0.30 V at the 0.26 mA tail
R2 vdd qp {rload*res_scale}

* SAMPLE PAIR
Nsp qn dp s vss nmos_slvt l=20n nfin=4 nf=15  $ 60 fins, for offset and a low Vgs in the stack
Nsn qp dn s vss nmos_slvt l=20n nfin=4 nf=15

* REGENERATION PAIR
* Each side has its own source and clock device, so rdeg degenerates the pair without a DC drop.
* The PD latches set gm*R of the pair just below 1 with it, so the held level decays slowly
* instead of regenerating, and the other latches keep rdeg at 1 ohm for full regeneration.
Nrp qn qp r vss nmos_slvt l=20n nfin=2 nf={floor(30*ratio+0.5)}  $ ratio of the sample pair's 60 fins
Nrn qp qn rn vss nmos_slvt l=20n nfin=2 nf={floor(30*ratio+0.5)}
Rdeg r rn {rdeg*res_scale}

* CLOCK PAIR AND TAIL
Nckp s ckp t vss nmos_slvt l=20n nfin=4 nf=16  $ low overdrive, so 0.25 Vppd data steers the tail
Nckn r ckn t vss nmos_slvt l=20n nfin=4 nf=8  $ half of the hold side each
Nckm rn ckn t vss nmos_slvt l=20n nfin=4 nf=8
Ntail t ibias vss vss nmos_lvt l=20n nfin=4 nf={ntail}  $ 7 fingers give about 0.26 mA at tt

Cw_qp qp vss {0.15f*wire_scale}
Cw_qn qn vss {0.15f*wire_scale}
Cw_s s vss {0.15f*wire_scale}
Cw_r r vss {0.15f*wire_scale}
Cw_rn rn vss {0.15f*wire_scale}
Cw_t t vss {0.15f*wire_scale}
.ends det_latch
