* wakeup: power-down release to settled amplitude, from a settled power-down state
.include ../ip/vco.sp
.include common.sp

.param trel=20n tkick={trel+2n} tstep=1 dvref=0

vsup vs 0 pulse({vdd-0.0125} {vdd+0.0125} 0 1n 1n 4n 10n)

vtn vtn 0 0.6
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
save v(outp) v(outn) v(vref) v(x1.x2.gp) v(x1.x2.gn) v(x1.x2.hb)
tran 10p 320n
wrdata wakeup.txt v(outp) v(outn)

* varactor bias bypass: release after PD, and the gates' mean offset from VREF after it
meas tran t_release when v(x1.x2.hb)=0.5 rise=1
let bypass_release_ns = (t_release - 20n)*1e9
let vgate = (v(x1.x2.gp)+v(x1.x2.gn))/2 - v(vref)
meas tran vgate_mean avg vgate from=270n to=320n
let vgate_offset_mv = abs(vgate_mean)*1000
print bypass_release_ns vgate_offset_mv
.endc
.end
