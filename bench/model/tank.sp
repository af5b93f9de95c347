* model fit: admittance of the macro's tank nodes under a differential drive
.include @HEADER@
.include @NETLIST@
.include @FEED@
.include @BLOCKS@

.param code0=0 code1=0 code2=0 vtune=0.6 vsg=0.6 vpp=0.8 vsup={vdd} fdrive=2.4g

* the core has a supply of its own, which reads the tail current
vsup vdd 0 {vsup}
vcore vddc 0 {vsup}
vgnd vss 0 0

vref vr 0 0.9
rref vr vref 100
iref 0 iref 10u
vtn vtn 0 {vtune}
rtn vtn vtune 10k
vb0 b0 0 {code0*vsup}
vb1 b1 0 {code1*vsup}
vb2 b2 0 {code2*vsup}
vpd pd 0 0
vvea vea 0 {vsup-vsg}

* drive about a common mode that the core sets itself
vdrive drive 0 sin(0 {vpp/4} {fdrive})
e1 outp cm drive 0 1
e2 outn cm drive 0 -1
rcm cm 0 1g

* the benches' next-stage loads and kick capacitors, taken off again in the fit
xl1 outp 0 cap_cmim w=5.77u l=5.77u
xl2 outn 0 cap_cmim w=5.77u l=5.77u
ck1 outp 0 2f
ck2 outn 0 2f
@HOLD@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

@RUNS@
.endc
.end
