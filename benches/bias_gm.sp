bias_gm: input transconductance set by the bias generator alone
* -----------------------------------------------------------------------------
* bias_gm.sp  Input device copy fed from the bias through a 1:40 load
* -----------------------------------------------------------------------------
.include benches/board.sp
.param cbp=33n cbpc=33n cbpcg=3.9n
.option method=gear reltol=1e-4

* bias and board
vdd   vdd  0    {vdd}
xbias rset vbp  vbpc vbnc vdd  0    preamp_bias
rset  rset 0    4.42k
* filter capacitors on the board
xfbp  vbp  vdd  board_filter cap={cbp}
xfbpc vbpc vdd 0 board_split cap={cbpc} capg={cbpcg}

* input branch copy
* The input device is diode-connected, so it takes the load's current at the
* gate voltage that carries it. The aux stage's load on vbp (xmia) draws gate
* current only and is left out.
xload n2   vbp  vdd  vdd  sg13_lv_pmos w=200u  l=2u   ng=40
xcasc gin  vbpc n2   vdd  sg13_lv_pmos w=200u  l=0.3u ng=40
vsense gin gd   0
xcopy gd   gd   0    0    sg13_lv_nmos w=2000u l=0.13u ng=200

.control
op
let gm_ms = @n.xcopy.nsg13_lv_nmos[gm]*1e3
let branch_ua = i(vsense)*1e6
echo "gm_ms = $&gm_ms"
echo "branch_ua = $&branch_ua"
echo "vgs_v = $&v(gd)"
.endc
.end
