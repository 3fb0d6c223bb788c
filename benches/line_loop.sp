line_loop: bias pins' loop impedance through the bond wire
* -----------------------------------------------------------------------------
* line_loop.sp  Loop impedance of the bias pins and their board parts
* -----------------------------------------------------------------------------
.param cdet=50p cpad=0
.param paref=0.46
.include cells/preamp.sp
.include benches/board.sp
.param cbp=33n cbpc=33n cbpcg=3.9n
.option method=gear reltol=1e-4

* channel and board
vdd   vdd  0    {vdd}
xdut  in   out  rstb bw0  bw1  lvl  paref rset vbp  vbpc vdd  0    preamp
rset  rset 0    4.42k
* A source of 0 V in series with each board network carries the loop's AC
* drive, so the loop current gives the impedance of chip and board in series.
vlvbp vbp  vbpb 0
vlvbpc vbpc vbpcb 0
xfbp  vbpb vdd  board_filter cap={cbp}
xfbpc vbpcb vdd 0 board_split cap={cbpc} capg={cbpcg}
* pad on each pin
cpbp  vbp  0    {cpad}
cpbpc vbpc 0    {cpad}
rlvl  lvl  0    1k
vparef paref 0   {paref}
xcl   out  0    cap_cmim w=14.1u l=14.1u
* pad route
xcin  in   0    cap_cmim w=4.2u  l=4.2u

* controls through 1 kohm
vrst  rsts 0    dc {vdd}
rrst  rsts rstb 1k
rbw0  bw0  0    1k
rbw1  bw1  0    1k

* detector
rdiv2 div  0    10
cdet  div  in   {cdet}

* DC path for the open-loop operating point, open at the line's resonance
* (as in the noise testbench)
lfb   out  in   1G

.control
save vlvbp#branch vlvbpc#branch

* The loop rings where its reactance crosses zero upward. Its resistance
* there, interpolated between the two samples, is read at every such
* crossing, and the least is kept. The quality factor is f dX/df over 2 R
* there, which is w L / R for a series circuit, and the largest is kept. A
* crossing with no positive resistance counts as a quality factor of 1e6.
* A line with no crossing prints no figure, so its rows fail.
set worst_vbp = 1e6
set worst_vbpc = 1e6
set q_vbp = 0
set q_vbpc = 0
set found_vbp = 0
set found_vbpc = 0
foreach state 1 0
  if $state = 0
    alter vrst dc = 0
  end
  op
  foreach pin 0 1
    if $pin = 0
      alter vlvbp acmag = 1
      alter vlvbpc acmag = 0
    else
      alter vlvbp acmag = 0
      alter vlvbpc acmag = 1
    end
    ac dec 200 1meg 30g
    if $pin = 0
      let z = -1/vlvbp#branch
    else
      let z = -1/vlvbpc#branch
    end
    let resistance = real(z)
    let reactance = imag(z)
    let count = length(reactance)
    let index = 1
    while index < count
      let before = index - 1
      if reactance[before] < 0 and reactance[index] >= 0
        let part = -reactance[before]/(reactance[index] - reactance[before])
        let crossing = resistance[before] + part*(resistance[index] - resistance[before])
        let hz = real(frequency[before] + part*(frequency[index] - frequency[before]))
        let quality = 1e6
        if crossing > 0
          let quality = hz*(reactance[index] - reactance[before])/real(frequency[index] - frequency[before])/(2*crossing)
        end
        echo "line_loop: line $pin, rstb $state, crossing at $&hz Hz, $&crossing ohm, Q $&quality"
        if $pin = 0
          set found_vbp = 1
          if crossing < $worst_vbp
            set worst_vbp = "$&crossing"
          end
          if quality > $q_vbp
            set q_vbp = "$&quality"
          end
        else
          set found_vbpc = 1
          if crossing < $worst_vbpc
            set worst_vbpc = "$&crossing"
          end
          if quality > $q_vbpc
            set q_vbpc = "$&quality"
          end
        end
      end
      let index = index + 1
    end
    destroy
  end
end
if $found_vbp = 1
  echo "vbp_loop_ohm = $worst_vbp"
  echo "vbp_loop_q = $q_vbp"
else
  echo "line_loop: no series resonance on vbp from 1 MHz to 30 GHz"
end
if $found_vbpc = 1
  echo "vbpc_loop_ohm = $worst_vbpc"
  echo "vbpc_loop_q = $q_vbpc"
else
  echo "line_loop: no series resonance on vbpc from 1 MHz to 30 GHz"
end
.endc
.end
