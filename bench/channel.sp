* CHANNEL SECTION
* One millimetre of 50 ohm package trace, 6.4 ps/mm. The six parallel R-L
* pairs give a resistance rising as the square root of frequency from 0.2 to
* 30 GHz, scaled for 7.15 dB of insertion loss at 4 GHz over 25 mm. The three
* series R-C branches give a loss tangent near 0.02 from 1 to 30 GHz. Lext and
* Cline are set so the line is 50 ohm at 4 GHz with the internal inductance
* and the dielectric branches included. None of these scale with the corner.
.subckt channel_section a b
Rdc a s0 0.16
Lext s0 s1 223.1p

* skin effect
Rskin1 s1 s2 0.6861
Lskin1 s1 s2 1.092n
Rskin2 s2 s3 0.2493
Lskin2 s2 s3 132.3p
Rskin3 s3 s4 0.7531
Lskin3 s3 s4 133.2p
Rskin4 s4 s5 1.297
Lskin4 s4 s5 76.46p
Rskin5 s5 s6 1.739
Lskin5 s5 s6 34.16p
Rskin6 s6 b 5.902
Lskin6 s6 b 38.65p

* dielectric loss
Cline b 0 122.3f
Rdiel1 b d1 107.7k
Cdiel1 d1 0 4.928f
Rdiel2 b d2 15.70k
Cdiel2 d2 0 3.379f
Rdiel3 b d3 1177
Cdiel3 d3 0 4.506f
.ends channel_section

* CHANNEL LINE
* Ball and via on the board side, bump on the die side.
.subckt channel_line in out
Lball in ball 250p
Cball ball 0 120f
Lvia ball via 150p
Cvia via 0 50f

X1 via t1 channel_section
X2 t1 t2 channel_section
X3 t2 t3 channel_section
X4 t3 t4 channel_section
X5 t4 t5 channel_section
X6 t5 t6 channel_section
X7 t6 t7 channel_section
X8 t7 t8 channel_section
X9 t8 t9 channel_section
X10 t9 t10 channel_section
X11 t10 t11 channel_section
X12 t11 t12 channel_section
X13 t12 t13 channel_section
X14 t13 t14 channel_section
X15 t14 t15 channel_section
X16 t15 t16 channel_section
X17 t16 t17 channel_section
X18 t17 t18 channel_section
X19 t18 t19 channel_section
X20 t19 t20 channel_section
X21 t20 t21 channel_section
X22 t21 t22 channel_section
X23 t22 t23 channel_section
X24 t23 t24 channel_section
X25 t24 bump channel_section

Cbump bump 0 20f
Lbump bump out 50p
.ends channel_line

* CHANNEL
* Two uncoupled lines returned to the global ground.
.subckt channel inp inn outp outn
Xp inp outp channel_line
Xn inn outn channel_line
.ends channel

* PAD
* Pad and ESD capacitance, one at each end of each line.
.subckt pad p vss
Cpad p vss 150f
.ends pad
