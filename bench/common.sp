* shared bench surroundings: package, references, kick and next-stage loads
* the deck gives the source node vs, the parameters tkick, tstep and dvref, and its own control block

* package: 0.5 ohm and 1 nH; vsense reads the macro's supply current
rpkg vs vl 0.5
lpkg vl vpkg 1n
vsense vpkg vdd 0

* references through their source impedance
vref vr0 0 0.9
vrstep vr vr0 pwl(0 0 {tstep} 0 {tstep+1n} {dvref})
rref vr vref 100
iref 0 iref 10u
rirefp 0 iref 10meg

* 1 mV differential kick through two small bench capacitors
vkp kp 0 pwl(0 0 {tkick} 0 {tkick+0.2n} 0.9)
vkn kn 0 pwl(0 0 {tkick} 0 {tkick+0.2n} -0.9)
ck1 kp outp 2f
ck2 kn outn 2f

* the macro's blocks at the top level, so that the drawn core is x1 and its inner nets can
* be probed as x1.NET; the macro's ground is VSS
.include ../ip/vco_blocks.sp
vgnd vss 0 0

* next-stage loads
xl1 outp 0 cap_cmim w=5.77u l=5.77u
xl2 outn 0 cap_cmim w=5.77u l=5.77u
