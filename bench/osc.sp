* osc: whole macro from power-down release, with supply ripple
.include ../ip/vco.sp

.param trel=20n

* supply: 25 mVpp of 100 MHz ripple with 1 ns edges, through 0.5 ohm and 1 nH
vsup vs 0 pulse({vdd-0.0125} {vdd+0.0125} 0 1n 1n 4n 10n)
rpkg vs vl 0.5
lpkg vl vpkg 1n
vsense vpkg vdd 0

* references
vref vr 0 0.9
rref vr vref 100
iref 0 iref 10u
rirefp 0 iref 10meg

* tuning at mid-range through 10 kohm, bank code 3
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

* 1 mV differential kick once the tail conducts
vkp kp 0 pwl(0 0 {trel+5n} 0 {trel+5.2n} 0.9)
vkn kn 0 pwl(0 0 {trel+5n} 0 {trel+5.2n} -0.9)
ck1 kp outp 2f
ck2 kn outn 2f

x1 vdd 0 outp outn vtune b0 b1 b2 pd iref vref vco

* next-stage loads
xl1 outp 0 cap_cmim w=5.77u l=5.77u
xl2 outn 0 cap_cmim w=5.77u l=5.77u

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) i(vsense)
tran 5p 520n
wrdata osc.txt v(outp) v(outn) i(vsense)
.endc
.end
