* model_wake: wake-up of the Verilog-A model in the wakeup bench's surroundings
* ngspice -b -D imbalance_mv=1 -D hold_ns=20 -D record=NAME.txt, from a folder whose .spiceinit
* puts the kit's model folder in sourcepath

.param imbalance_mv=1 hold_ns=20 trel={hold_ns*1n} tkick={trel+2n}
.lib cornerCAP.lib cap_typ
.options method=trap reltol=1e-4
.temp 27
.model vcom vco_model

* package as in the wakeup bench, and its 25 mV ripple at 100 MHz as a sine. the bench's trapezoid
* has an edge on every release at a multiple of 10 ns, and after 10 us the two breakpoints differ
* by rounding alone, so ngspice stops with timestep too small
vsup vs 0 sin(1.2 0.0125 100meg)
rpkg vs vl 0.5
lpkg vl vpkg 1n
vsense vpkg vdd 0
vgnd vss 0 0

vref vr 0 0.9
rref vr vref 100
iref 0 iref 10u
rirefp 0 iref 10meg

* differential kick through two small bench capacitors, 1 mV at imbalance_mv=1 as in the benches
vkp kp 0 pwl(0 0 {tkick} 0 {tkick+0.2n} {0.9*imbalance_mv})
vkn kn 0 pwl(0 0 {tkick} 0 {tkick+0.2n} {-0.9*imbalance_mv})
ck1 kp outp 2f
ck2 kn outn 2f

xl1 outp 0 cap_cmim w=5.77u l=5.77u
xl2 outn 0 cap_cmim w=5.77u l=5.77u

* bank code 3, VTUNE 0.6 V
vtn vtn 0 0.6
rtn vtn vtune 10k
vb0 b0x 0 1.2
vb1 b1x 0 1.2
vb2 b2x 0 0
rb0 b0x b0 50
rb1 b1x b1 50
rb2 b2x b2 50

vpd pdx 0 pwl(0 1.2 {trel} 1.2 {trel+200p} 0)
rpd pdx pd 50

n1 outp outn vdd vss vtune b0 b1 b2 pd iref vref env vcom

.control
pre_osdi ../../model/vco.osdi
alterparam imbalance_mv = $imbalance_mv
alterparam hold_ns = $hold_ns
reset
set wr_singlescale
set wr_vecnames
* twelve digits, as the steps after the kick are femtoseconds long at several microseconds
set numdgt=12
save v(outp) v(outn) v(env)
let tstop = $hold_ns*1e-9 + 380e-9
let tstart = $hold_ns*1e-9 - 10e-9
* a 10 ps step limit also stopped with timestep too small, after some microseconds of power-down
tran 10p $&tstop $&tstart 50p
wrdata $record v(outp) v(outn) v(env)
.endc
.end
