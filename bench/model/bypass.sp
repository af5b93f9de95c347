* model fit: varactor gates and their bias bypass after release, the tank nodes held at the common mode
.include @HEADER@
.include @NETLIST@

vsup vdd 0 {vdd}
vcore vddc 0 {vdd}
vgnd vss 0 0
vref vr 0 0.9
rref vr vref 100
iref 0 iref 10u
vpd pd 0 pwl(0 {vdd} @TREL@ {vdd} @TREL_END@ 0)
vvea vea 0 {vdd-@VSG@}
ripe ipe vdd 1g
ribe ibe vdd 1g
ribd ibd vdd 1g
vtn vtn 0 0.6
rtn vtn vtune 10k
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0

@INSTANCES@

* no swing, so the run can take long steps up to the bypass release
vcmr cmr 0 pwl(0 0 @TREL@ 0 @TCM_END@ @VCM@)
bp outp 0 v = v(cmr)
bn outn 0 v = v(cmr)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save @SAVE@
tran 50p @STOP@ 0 0.5n
wrdata bypass.txt @SAVE@
.endc
.end
