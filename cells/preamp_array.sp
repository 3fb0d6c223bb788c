* -----------------------------------------------------------------------------
* preamp_array.sp  Twelve channels on one bias, the test chip's array
* -----------------------------------------------------------------------------
* Each channel is an explicit core and bandwidth block. rstb, bw0, bw1, lvl and
* paref are shared, as on the test chip. vbp and vbpc are the bias lines'
* pins, for the board's filter capacitors, and reach the tiles through
* xrisp and xrispc.
.subckt preamp_array in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11
+ rstb bw0 bw1 lvl paref rset vbp vbpc vdd vss

* channel 0
xcore0  in0   out0   rstb lvl  paref vbpt vbpct vbnc vdd  vss  preamp_core
xbw0    out0   bw0  bw1  vdd  vss  preamp_bw

* channel 1
xcore1  in1   out1   rstb lvl  paref vbpt vbpct vbnc vdd  vss  preamp_core
xbw1    out1   bw0  bw1  vdd  vss  preamp_bw

* channel 2
xcore2  in2   out2   rstb lvl  paref vbpt vbpct vbnc vdd  vss  preamp_core
xbw2    out2   bw0  bw1  vdd  vss  preamp_bw

* channel 3
xcore3  in3   out3   rstb lvl  paref vbpt vbpct vbnc vdd  vss  preamp_core
xbw3    out3   bw0  bw1  vdd  vss  preamp_bw

* channel 4
xcore4  in4   out4   rstb lvl  paref vbpt vbpct vbnc vdd  vss  preamp_core
xbw4    out4   bw0  bw1  vdd  vss  preamp_bw

* channel 5
xcore5  in5   out5   rstb lvl  paref vbpt vbpct vbnc vdd  vss  preamp_core
xbw5    out5   bw0  bw1  vdd  vss  preamp_bw

* channel 6
xcore6  in6   out6   rstb lvl  paref vbpt vbpct vbnc vdd  vss  preamp_core
xbw6    out6   bw0  bw1  vdd  vss  preamp_bw

* channel 7
xcore7  in7   out7   rstb lvl  paref vbpt vbpct vbnc vdd  vss  preamp_core
xbw7    out7   bw0  bw1  vdd  vss  preamp_bw

* channel 8
xcore8  in8   out8   rstb lvl  paref vbpt vbpct vbnc vdd  vss  preamp_core
xbw8    out8   bw0  bw1  vdd  vss  preamp_bw

* channel 9
xcore9  in9   out9   rstb lvl  paref vbpt vbpct vbnc vdd  vss  preamp_core
xbw9    out9   bw0  bw1  vdd  vss  preamp_bw

* channel 10
xcore10 in10  out10  rstb lvl  paref vbpt vbpct vbnc vdd  vss  preamp_core
xbw10   out10  bw0  bw1  vdd  vss  preamp_bw

* channel 11
xcore11 in11  out11  rstb lvl  paref vbpt vbpct vbnc vdd  vss  preamp_core
xbw11   out11  bw0  bw1  vdd  vss  preamp_bw

* one bias for the twelve
xbias  rset vbp  vbpc vbnc vdd  vss  preamp_bias

* isolation of the tiles' load and cascode lines from their pins
* Without it the bond wire's 2 nH in the gates of twelve loads and cascodes
* rang after reset opened, vbpc 1.2 V peak to peak. A clipping channel's
* charge crosses this resistor into the board capacitor, and the integral of
* the line's excursion, which every other channel integrates, grows with it.
* About 60 ohm holds the crosstalk near 0.4 fC and still damps the bond wire,
* which needs more than 41 ohm on vbpc (design notes, section 49).
xrisp  vbp  vbpt  vss  rppd w=10u l=2u
xrispc vbpc vbpct vss  rppd w=10u l=2u

.ends preamp_array
