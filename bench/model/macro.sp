* model check: the macro or its model woken up, then stepped through bank codes and VTUNE
.include @HEADER@
@DUT@

* package, references and kick as in the benches' surroundings
vsup vs 0 {vdd}
rpkg vs vl 0.5
lpkg vl vpkg 1n
vsense vpkg vdd 0
vgnd vss 0 0

vref vr 0 0.9
rref vr vref 100
iref 0 iref 10u
rirefp 0 iref 10meg

vkp kp 0 pwl(0 0 @TKICK@ 0 @TKICK_END@ 0.9)
vkn kn 0 pwl(0 0 @TKICK@ 0 @TKICK_END@ -0.9)
ck1 kp outp 2f
ck2 kn outn 2f

xl1 outp 0 cap_cmim w=5.77u l=5.77u
xl2 outn 0 cap_cmim w=5.77u l=5.77u

* VTUNE through 10 kohm, and the bank code, in the deck's schedule
vtn vtn 0 pwl(@VTUNE_PWL@)
rtn vtn vtune 10k
vb0 b0x 0 pwl(@B0_PWL@)
vb1 b1x 0 pwl(@B1_PWL@)
vb2 b2x 0 pwl(@B2_PWL@)
rb0 b0x b0 50
rb1 b1x b1 50
rb2 b2x b2 50

vpd pdx 0 pwl(0 {vdd} @TREL@ {vdd} @TREL_END@ 0)
rpd pdx pd 50

.control
@PRE@
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran @STEP@ @STOP@ 0 @STEP@
wrdata @RECORD@ v(outp) v(outn)
.endc
.end
