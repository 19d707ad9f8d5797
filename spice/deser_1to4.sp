.subckt deser_1to4 de do ck dout3 dout2 dout1 dout0 clk2g vdd vss
* DIVIDE BY TWO
* No reset, so the word phase is arbitrary and the logic finds it.
xdiv vss vdd ck half half DFFHQNx1_ASAP7_75t_R
xclk vss vdd half clk2g INVx2_ASAP7_75t_R                 ; clk2g feeds four flops and the logic

* EVEN STREAM
* The 4 GHz flops take the fall of ck, the middle of the bit, so they see a full half period of setup and hold.
xeven1 vss vdd ck de even1n DFFLQNx1_ASAP7_75t_R
xeven2 vss vdd ck even1n even2 DFFLQNx1_ASAP7_75t_R
xeven2n vss vdd even2 even2n INVx1_ASAP7_75t_R
xeven3 vss vdd clk2g even1n dout3 DFFHQNx1_ASAP7_75t_R
xeven4 vss vdd clk2g even2n dout1 DFFHQNx1_ASAP7_75t_R

* ODD STREAM
xodd1 vss vdd ck do odd1n DFFLQNx1_ASAP7_75t_R
xodd2 vss vdd ck odd1n odd2 DFFLQNx1_ASAP7_75t_R
xodd2n vss vdd odd2 odd2n INVx1_ASAP7_75t_R
xodd3 vss vdd clk2g odd1n dout2 DFFHQNx1_ASAP7_75t_R
xodd4 vss vdd clk2g odd2n dout0 DFFHQNx1_ASAP7_75t_R

Cw_half half vss {0.15f*wire_scale}
Cw_clk2g clk2g vss {0.15f*wire_scale}
Cw_even1n even1n vss {0.15f*wire_scale}
Cw_even2 even2 vss {0.15f*wire_scale}
Cw_even2n even2n vss {0.15f*wire_scale}
Cw_odd1n odd1n vss {0.15f*wire_scale}
Cw_odd2 odd2 vss {0.15f*wire_scale}
Cw_odd2n odd2n vss {0.15f*wire_scale}
Cw_dout3 dout3 vss {0.15f*wire_scale}
Cw_dout2 dout2 vss {0.15f*wire_scale}
Cw_dout1 dout1 vss {0.15f*wire_scale}
Cw_dout0 dout0 vss {0.15f*wire_scale}
.ends
