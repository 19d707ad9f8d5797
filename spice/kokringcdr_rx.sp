.subckt kokringcdr_rx padp padn ibias range b3 b2 b1 b0 cen4 cen3 cen2 cen1 cen0
+ dac_s dac4 dac3 dac2 dac1 dac0 hold fd_en dout3 dout2 dout1 dout0 clk2g vdd vss

* BIAS
xbias ibias vbn vbgm vdd vss bias

* FRONT END
xterm padp padn vdd vss rx_term
xctle padp padn ctp ctn vbn vdd vss ctle
xshift ctp ctn dsp dsn vdd vss data_shift

* DETECTOR AND LOOP
xdet dsp dsn c0p c0n c45p c45n c90p c90n c135p c135n fd_en pdp pdn fdp fdn vbn vbgm vdd vss detector
xsum pdp pdn fdp fdn vctrl vbn vdd vss summer
xdac dac_s dac4 dac3 dac2 dac1 dac0 vctrl vbn vdd vss offset_dac
xfilter vctrl hold vdd vss loop_filter

* RING AND PHASE BUFFERS
xring vctrl range b3 b2 b1 b0 cen4 cen3 cen2 cen1 cen0 vbn c0p c0n c45p c45n c90p c90n c135p c135n
+ s0p s0n vdd vss ring

* SAMPLERS
* even bit on the rise of c0, odd bit on the rise of c180, odd retimed while c0 is high
xevenm ctp ctn s0n s0p evmp evmn vbn vdd vss samp_latch
xevens evmp evmn s0p s0n evp evn vbn vdd vss samp_latch
xoddm ctp ctn s0p s0n odmp odmn vbn vdd vss samp_latch
xodds odmp odmn s0n s0p odsp odsn vbn vdd vss samp_latch
xoddr odsp odsn s0p s0n odp odn vbn vdd vss samp_latch

* DESERIALISER
xcmoseven evp evn de vdd vss cml2cmos
xcmosodd odp odn do vdd vss cml2cmos
xcmosclk s0p s0n ck vdd vss cml2cmos
xdeser de do ck dout3 dout2 dout1 dout0 clk2g vdd vss deser_1to4
.ends
