.subckt ctle inp inn outp outn ibias vdd vss
R1 outp vdd 1k
R2 outn vdd 1k
.ends
