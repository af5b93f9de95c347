* osc: whole macro from power-down release, with supply ripple
.include ../ip/vco.sp
.include common.sp

.param trel=20n tkick={trel+2n} tstep=1 dvref=0

* 25 mVpp of 100 MHz ripple with 1 ns edges
vsup vs 0 pulse({vdd-0.0125} {vdd+0.0125} 0 1n 1n 4n 10n)

* mid-band: code 3, VTUNE 0.6 V through 10 kohm
vtn vtn 0 0.6
rtn vtn vtune 10k
vb0 b0x 0 {vdd}
vb1 b1x 0 {vdd}
vb2 b2x 0 0
rb0 b0x b0 50
rb1 b1x b1 50
rb2 b2x b2 50

* power-down released at trel with a 200 ps edge
vpd pdx 0 pwl(0 {vdd} {trel} {vdd} {trel+200p} 0)
rpd pdx pd 50

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) i(vsense)
tran 10p 300n
wrdata osc.txt v(outp) v(outn) i(vsense)
.endc
.end
