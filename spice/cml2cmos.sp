.subckt cml2cmos inp inn out vdd vss
* INPUT STAGE
* A resistor sets the tail current, so no bias line is needed and the stage works from
* either common mode (latch outputs at the upper level, s0 at the lower level).
Rtail tail vss {1.5k*res_scale}
Ninp mir inp tail vss nmos_slvt l=20n nfin=4 nf=3        ; low Vgs keeps the tail node off the floor at the lower level
Ninn amp inn tail vss nmos_slvt l=20n nfin=4 nf=3
Nmird mir mir vdd vdd pmos_lvt l=20n nfin=4 nf=2        ; mirror load, pulls amp to vdd when inp is high
Nmiro amp mir vdd vdd pmos_lvt l=20n nfin=4 nf=2

* RESTORING INVERTERS
Ninv1p ampb amp vdd vdd pmos_slvt l=20n nfin=2          ; trip point raised toward the amp low level
Ninv1n ampb amp vss vss nmos_rvt l=20n nfin=3
Ninv2p out ampb vdd vdd pmos_lvt l=20n nfin=3           ; drives a few standard-cell clock pins
Ninv2n out ampb vss vss nmos_lvt l=20n nfin=3

Cw_tail tail vss {0.15f*wire_scale}
Cw_mir mir vss {0.15f*wire_scale}
Cw_amp amp vss {0.15f*wire_scale}
Cw_ampb ampb vss {0.15f*wire_scale}
Cw_out out vss {0.15f*wire_scale}
.ends
