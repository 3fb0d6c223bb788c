blocks_ac: baseline, supply current and two-port admittances of the channel
* -----------------------------------------------------------------------------
* blocks_ac.sp  Small-signal block simulation for the model
* -----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include board.sp
.param cbp=33n cbpc=33n cbpcg=3.9n
.param paref=0.46

* channel, no load on Out
vdd   vdd  0    {vdd}
xdut  in   out  rstb bw0  bw1  lvl  paref rset vbp  vbpc vdd  0    preamp
rset  rset 0    4.42k
xfbp  vbp  vdd  board_filter cap={cbp}
xfbpc vbpc vdd 0 board_split cap={cbpc} capg={cbpcg}
rlvl  lvl  0    1k
vparef paref 0   {paref}

* controls through 1 kohm
vrst  rsts 0    dc {vdd}
rrst  rsts rstb 1k
vbw0  bws0 0    dc 0
rbw0  bws0 bw0  1k
vbw1  bws1 0    dc 0
rbw1  bws1 bw1  1k

* ports
* Each port is driven or AC-grounded through 1 F, so the operating point is
* the channel's own. The current into each port gives its admittances.
vdin  din  0    dc 0 ac 0
cdin  din  in   1
vdout dout 0    dc 0 ac 0
cdout dout out  1

* DC path for the open-loop operating point
* Open above a few hertz, it carries only the input device's gate current.
lfb   out  in   1G

.control
save in out rstb vdd vdd#branch vdin#branch vdout#branch

* baseline with reset held
alter vrst dc = 0
op
let base_v = v(out)
set base_v = "$&base_v"
echo "base_v = $base_v" > blocks_op.txt

* released loop
let supply = v(vdd)
set supply = "$&supply"
alter vrst dc = $supply
op
let idd_a = -i(vdd)
echo "vdd_v = $supply" >> blocks_op.txt
let offset_v = v(out) - $base_v
let rstb_v = v(rstb)
echo "rstb_v = $&rstb_v" >> blocks_op.txt
echo "idd_a = $&idd_a" >> blocks_op.txt
echo "offset_v = $&offset_v" >> blocks_op.txt

* drive In: y11 and y21
alter vdin ac = 1
ac dec 10 1k 100meg
let y11 = -i(vdin)
let y21 = -i(vdout)
wrdata drive_in.txt real(y11) imag(y11) real(y21) imag(y21)

* drive Out: y12 and y22
alter vdin ac = 0
alter vdout ac = 1
ac dec 10 1k 100meg
let y12 = -i(vdin)
let y22 = -i(vdout)
wrdata drive_out.txt real(y12) imag(y12) real(y22) imag(y22)

* each bandwidth bit alone
alter vbw0 dc = $supply
ac dec 10 1k 100meg
let y12 = -i(vdin)
let y22 = -i(vdout)
wrdata drive_out_bw0.txt real(y12) imag(y12) real(y22) imag(y22)
alter vbw0 dc = 0
alter vbw1 dc = $supply
ac dec 10 1k 100meg
let y12 = -i(vdin)
let y22 = -i(vdout)
wrdata drive_out_bw1.txt real(y12) imag(y12) real(y22) imag(y22)
.endc
.end
