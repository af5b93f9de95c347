* model fit: power-down state of the macro, and the bench's next-stage load
.include @HEADER@
.include @NETLIST@
.include @COIL@
.include @FEED@
.include @BLOCKS@

vsup vdd 0 {vdd}
vgnd vss 0 0
vref vr 0 0.9
rref vr vref 100
iref 0 iref 10u
vtn vtn 0 0.6
rtn vtn vtune 10k
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vpd pd 0 {vdd}

* one next-stage load, as the benches place it
vload load 0 dc 0 ac 1
xl1 load 0 cap_cmim w=5.77u l=5.77u

.control
set num_threads=1
op
let vsg_preset = v(vdd) - v(vea)
let idd_pd = -i(vsup)
print vsg_preset idd_pd
ac lin 1 2.4g 2.4g
let c_load = -imag(i(vload))/(2*pi*2.4g)
print c_load
.endc
.end
