.subckt data_shift inp inn outp outn vdd vss level=0.625 couple=600f attenuate=1a
* The detector's clock couplers take level=0.55 and the default coupling. The c90 coupler adds
* attenuate to bring the ring phase down to the data swing, as a capacitive divider.

* COUPLING
Ccp inp outp {couple*cap_scale} $ about 20 times the detector gates that one output drives
Ccn inn outn {couple*cap_scale}
Cap outp mid {attenuate*cap_scale}
Can outn mid {attenuate*cap_scale}

* LOWER LEVEL
Rbp outp mid {33k*res_scale} $ 20 ns with the coupling cap, far beyond a 875 ps run
Rbn outn mid {33k*res_scale}
Rtop vdd mid {64k*(1-level)*res_scale} $ 24 kohm and 40 kohm at the default level, 0.416 V at 0.665 V
Rbot mid vss {64k*level*res_scale}
Cmid mid vss {1p*cap_scale} $ holds mid against the common-mode kick of the data

Cw_outp outp vss {0.15f*wire_scale}
Cw_outn outn vss {0.15f*wire_scale}
Cw_mid mid vss {0.15f*wire_scale}
.ends
