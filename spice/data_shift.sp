.subckt data_shift inp inn outp outn vdd vss

* COUPLING
Ccp inp outp {600f*cap_scale} $ far above the 384 fins of detector data buffers a side
Ccn inn outn {600f*cap_scale}

* LOWER LEVEL
Rbp outp mid {33k*res_scale} $ 20 ns with the coupling cap, far beyond a 875 ps run
Rbn outn mid {33k*res_scale}
Rtop vdd mid {24k*res_scale} $ 0.625 of vdd, 0.416 V at 0.665 V
Rbot mid vss {40k*res_scale}
Cmid mid vss {1p*cap_scale} $ holds mid against the common-mode kick of the data

Cw_outp outp vss {0.15f*wire_scale}
Cw_outn outn vss {0.15f*wire_scale}
Cw_mid mid vss {0.15f*wire_scale}
.ends
