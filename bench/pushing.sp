* pushing: frequency at supplies of 1.08, 1.20 and 1.32 V, one run per VTUNE
* the supply ramps 200 ns between levels, so the amplitude loop follows it
.include ../ip/vco.sp
.include common.sp

.param point=0 tkick=2n tstep=1 dvref=0
.param vt={0.2+0.4*point}

vsup vs 0 pwl(0 {vdd} 150n {vdd} 350n 1.08 430n 1.08 630n 1.20 710n 1.20 910n 1.32 990n 1.32)

vtn vtn 0 {vt}
rtn vtn vtune 10k
vb0 b0x 0 {vdd}
vb1 b1x 0 {vdd}
vb2 b2x 0 0
rb0 b0x b0 50
rb1 b1x b1 50
rb2 b2x b2 50

vpd pd 0 0

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
foreach run 0 1 2
  alterparam point=$run
  reset
  tran 5p 990n
  wrdata pushing_$run.txt v(outp) v(outn)
end
.endc
.end
