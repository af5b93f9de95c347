* tuning: frequency and amplitude at every bank code and both ends of VTUNE
* each point is its own wake-up from power-down, so the varactor gates are back at VREF,
* through their bypass, before the point is measured; their 4 Mohm bias alone would take
* several microseconds to follow a change of VTUNE
.include ../ip/vco.sp
.include common.sp

.param point=0 trel=5n tkick={trel+2n} tstep=1 dvref=0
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

vpd pdx 0 pwl(0 {vdd} {trel} {vdd} {trel+200p} 0)
rpd pdx pd 50

.control
set worst = 0
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(x1.x1.x2.gp) v(x1.x1.x2.gn)
foreach run 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam point=$run
  reset
  tran 5p 260n
  set record = "tuning_{$run}.txt"
  wrdata $record v(outp) v(outn)
  let vgate = (v(x1.x1.x2.gp)+v(x1.x1.x2.gn))/2
  meas tran vgate_mean avg vgate from=240n to=260n
  let offset = abs(vgate_mean - 0.9)
  if offset > $worst
    set worst = "$&offset"
  end
end
* varactor gates against VREF, whose bias they should hold while oscillating
let vgate_offset_mv = $worst*1000
print vgate_offset_mv
.endc
.end
