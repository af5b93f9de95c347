* wakeup_pulse: a 50 ns power-down pulse while running, then wake-up again
.include ../ip/vco.sp
.include common.sp

.param tkick=2n tdown=250n trel={tdown+50n} tstep=1 dvref=0

vsup vs 0 pulse({vdd-0.0125} {vdd+0.0125} 0 1n 1n 4n 10n)

vtn vtn 0 0.6
rtn vtn vtune 10k
vb0 b0x 0 {vdd}
vb1 b1x 0 {vdd}
vb2 b2x 0 0
rb0 b0x b0 50
rb1 b1x b1 50
rb2 b2x b2 50

vpd pdx 0 pwl(0 0 {tdown} 0 {tdown+200p} {vdd} {trel} {vdd} {trel+200p} 0)
rpd pdx pd 50

* a second kick after the pulse, as at any release
vkp2 kp2 0 pwl(0 0 {trel+2n} 0 {trel+2.2n} 0.9)
vkn2 kn2 0 pwl(0 0 {trel+2n} 0 {trel+2.2n} -0.9)
ck3 kp2 outp 2f
ck4 kn2 outn 2f

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vref) v(x1.x2.gp) v(x1.x2.gn) v(x1.x2.hb)
tran 10p 600n
wrdata wakeup_pulse.txt v(outp) v(outn)

* varactor bias bypass after the pulse: its release, and the gates' mean offset from VREF after it
meas tran t_release when v(x1.x2.hb)=0.5 rise=1 from=300n
let bypass_release_ns = (t_release - 300n)*1e9
let vgate = (v(x1.x2.gp)+v(x1.x2.gn))/2 - v(vref)
meas tran vgate_mean avg vgate from=560n to=600n
let vgate_offset_mv = abs(vgate_mean)*1000
print bypass_release_ns vgate_offset_mv
.endc
.end
