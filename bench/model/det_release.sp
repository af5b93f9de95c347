* model fit: detector, loaded by the error amplifier, released from power-down with the working swing at its inputs
.include @HEADER@
.include @NETLIST@

vsup vdd 0 {vdd}
vgnd vss 0 0
vref vr 0 0.9
rref vr vref 100
iref 0 iref 10u
vpd pd 0 pwl(0 {vdd} @TREL@ {vdd} @TREL_END@ 0)
vvea vea 0 {vdd-@VSG@}
ripe ipe vdd 1g
ribe ibe vdd 1g

@INSTANCES@

* the tank's common mode rises from VSS at release, as the tail starts
vcmr cmr 0 pwl(0 0 @TREL@ 0 @TCM_END@ @VCM@)
bp outp 0 v = v(cmr) + 0.25*@VPP@*sin(2*pi*@FREQ@*time)
bn outn 0 v = v(cmr) - 0.25*@VPP@*sin(2*pi*@FREQ@*time)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vpk) v(vrp)
tran 10p @STOP@ 0 10p
wrdata det_release.txt v(vpk) v(vrp)
.endc
.end
