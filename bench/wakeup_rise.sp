* wakeup_rise: power-down released 2 us after the supply rises, with PD high throughout
* the start preset has only those 2 us to pull the tail gate from VDD to its working level
.include ../ip/vco.sp
.include common.sp

.param trise=200n trel=2u tkick={trel+2n} tstep=1 dvref=0

vsup vs 0 pwl(0 0 {trise} {vdd})

vtn vtn 0 0.6
rtn vtn vtune 10k
vb0 b0x 0 pwl(0 0 {trise} {vdd})
vb1 b1x 0 pwl(0 0 {trise} {vdd})
vb2 b2x 0 0
rb0 b0x b0 50
rb1 b1x b1 50
rb2 b2x b2 50

* PD follows the logic supply until it is released
vpd pdx 0 pwl(0 0 {trise} {vdd} {trel} {vdd} {trel+200p} 0)
rpd pdx pd 50

* step pilot: an ideal van der Pol oscillator at 4.7 GHz, on its own nodes and not connected
* to the macro, started by a current pulse at release. its truncation error holds ngspice's
* time step under about 10 ps from release on, so that the 1 mV kick and the start are
* resolved, while the 2 us of power-down before it run at the 2 ns maximum step
lpil pil 0 1.15n
cpil pil 0 1p
bpil pil 0 i=-2m*v(pil)+2m*v(pil)*v(pil)*v(pil)/3
ipil 0 pil pwl(0 0 {trel} 0 {trel+20p} 50m {trel+40p} 0)

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 5p 2.32u 0 2n
wrdata wakeup_rise.txt v(outp) v(outn)
.endc
.end
