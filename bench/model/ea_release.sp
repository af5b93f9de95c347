* model fit: error amplifier released from power-down, its inputs replayed from the detector's release
.include @HEADER@
.include @NETLIST@

vsup vdd 0 {vdd}
vcore vddc 0 {vdd}
vgnd vss 0 0
vref vr 0 0.9
rref vr vref 100
iref 0 iref 10u
vpd pd 0 pwl(0 {vdd} @TREL@ {vdd} @TREL_END@ 0)
vtn vtune 0 0.6
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vop outp 0 @VCM@
von outn 0 @VCM@

@INSTANCES@

vpk vpk 0 pwl(@VPK_PWL@)
vrp vrp 0 pwl(@VRP_PWL@)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vea)
tran 50p @STOP@ 0 50p
wrdata ea_release.txt v(vea)
.endc
.end
