* step: amplitude after VREF steps from 0.90 to 0.99 V, a 10 % step of the set point
.include ../ip/vco.sp
.include common.sp

.param trel=20n tkick={trel+2n} tstep=360n dvref=0.09

* code 7 and VTUNE 1.0 V give the largest overshoot of the step sweep at slow
* ripple=0 holds the supply at its mean
.param code=7 vtune=1.0 ripple=1

vsup vs 0 pulse({vdd-0.0125*ripple} {vdd+0.0125*ripple} 0 1n 1n 4n 10n)

vtn vtn 0 {vtune}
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
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 10p 700n
wrdata step.txt v(outp) v(outn)
.endc
.end
