* pushing: frequency at supplies of 1.08, 1.20 and 1.32 V, one run per VTUNE
* each run wakes up at the corner's supply and then ramps 200 ns between levels, so the
* amplitude loop follows it; VTUNE is held, as the varactor bias takes microseconds to follow it
.include ../ip/vco.sp
.include common.sp

.param point=0 trel=5n tkick={trel+2n} tstep=1 dvref=0
.param vt={0.2+0.4*point}

vsup vs 0 pwl(0 {vdd} 200n {vdd} 400n 1.08 480n 1.08 680n 1.20 760n 1.20 960n 1.32 1040n 1.32)

vtn vtn 0 {vt}
rtn vtn vtune 10k
vb0 b0x 0 {vdd}
vb1 b1x 0 {vdd}
vb2 b2x 0 0
rb0 b0x b0 50
rb1 b1x b1 50
rb2 b2x b2 50

vpd pdx 0 pwl(0 {vdd} {trel} {vdd} {trel+200p} 0)
rpd pdx pd 50

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
foreach run 0 1 2
  alterparam point=$run
  reset
  tran 5p 1040n
  set record = "pushing_{$run}.txt"
  wrdata $record v(outp) v(outn)
end
.endc
.end
