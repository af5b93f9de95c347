* tuning: frequency and amplitude at every bank code and both ends of VTUNE
* each point is its own run from a running operating point, so the varactor gates start
* at VREF with the tank at its working common mode; their 4 Mohm bias would take
* several microseconds to follow a change of VTUNE or of the common mode
.include ../ip/vco.sp
.include common.sp

.param point=0 tkick=2n tstep=1 dvref=0
.param code={floor(point/2)} vt={0.2+0.8*(point-2*floor(point/2))}

vsup vs 0 {vdd}

vtn vtn 0 {vt}
rtn vtn vtune 10k
vb0 b0x 0 {vdd*(code-2*floor(code/2))}
vb1 b1x 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2x 0 {vdd*floor(code/4)}
rb0 b0x b0 50
rb1 b1x b1 50
rb2 b2x b2 50

vpd pd 0 0

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(x1.x1.x2.gp) v(x1.x1.x2.gn)
foreach run 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam point=$run
  reset
  tran 5p 200n
  wrdata tuning_$run.txt v(outp) v(outn)
  let vgate = (v(x1.x1.x2.gp)+v(x1.x1.x2.gn))/2
  meas tran vgate_mean avg vgate from=180n to=200n
end
.endc
.end
