* model fit: detector output against a stepped differential amplitude
.include @HEADER@
.include @NETLIST@

vsup vdd 0 {vdd}
vgnd vss 0 0
vref vr 0 0.9
rref vr vref 100
iref 0 iref 10u
vpd pd 0 0
vvea vea 0 {vdd-@VSG@}
ripe ipe vdd 1g
ribe ibe vdd 1g

@INSTANCES@

* Vpp steps at the tank nodes about the tank's common mode
vamp amp 0 pwl(@STAIRS@)
bp outp 0 v = @VCM@ + 0.25*v(amp)*sin(2*pi*@FREQ@*time)
bn outn 0 v = @VCM@ - 0.25*v(amp)*sin(2*pi*@FREQ@*time)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vpk) v(vrp) v(amp)
tran 10p @STOP@ 0 10p
wrdata det.txt v(vpk) v(vrp) v(amp)
.endc
.end
