.subckt rx_term inp inn vdd vss
Rp inp cm {50*res_scale} $ 50 ohm a side
Rn inn cm {50*res_scale}
Rtop vdd cm {14k*res_scale} $ 0.45 V at 0.7 V, 18 uA in the divider
Rbot cm vss {25k*res_scale}
Ccm cm vss {2p*cap_scale} $ common-mode return, 20 ohm at 4 GHz
Cw_cm cm vss {0.15f*wire_scale}
.ends
