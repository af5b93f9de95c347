* model fit: error amplifier with its bias, driving the tail gate of the core
.include @HEADER@
.include @NETLIST@

vsup vdd 0 {vdd}
vcore vddc 0 {vdd}
vgnd vss 0 0
vref vr 0 0.9
rref vr vref 100
iref 0 iref 10u
vpd pd 0 0
vtn vtune 0 0.6
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0

* the tank held at its common mode, so the tail runs near its working current
vop outp 0 @VCM@
von outn 0 @VCM@

@INSTANCES@

* INN sits at the replica's level and INP above it by the servo and the test input. the servo
* reads VEA through a 1 F filter, which lets it set the operating point and then hold still
vinn vrp 0 @VRP@
bservo mid vrp v = v(vdd) - @VSG@ - v(veaf)
rlp vea veaf 1meg
clp veaf 0 1
vu vpk mid dc 0 ac 1 pwl(0 0 10n 0 10.2n @USTEP@ 160n @USTEP@ 160.2n -@USTEP@)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let input_offset = v(vpk) - v(vrp)
let vea_op = v(vea)
print input_offset vea_op
ac dec 20 1 1g
let gain_re = real(v(vea))
let gain_im = imag(v(vea))
let tail_re = real(-i(vcore))
let tail_im = imag(-i(vcore))
wrdata ea_ac.txt gain_re gain_im tail_re tail_im
tran 50p 310n 0 50p
wrdata ea_step.txt v(vea)
.endc
.end
