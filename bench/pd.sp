* pd: supply current in power-down
.include ../ip/vco.sp
.include common.sp

.param tkick=1 tstep=1 dvref=0

vsup vs 0 {vdd}

vtn vtn 0 0.6
rtn vtn vtune 10k
vb0 b0x 0 0
vb1 b1x 0 0
vb2 b2x 0 0
rb0 b0x b0 50
rb1 b1x b1 50
rb2 b2x b2 50

vpdx pdx 0 {vdd}
rpd pdx pd 50

.control
save i(vsense)
tran 100p 300n
meas tran ipd avg i(vsense) from=200n to=300n
let ipd_ua = ipd*1e6
print ipd_ua
.endc
.end
