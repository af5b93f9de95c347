* pd: supply current in power-down
.include ../ip/vco.sp
.include common.sp
.include ../build/rtl/vco_seq_routed.sp

.param tkick=1 tstep=1 dvref=0

vsup vs 0 {vdd}

vtn vtn 0 0.6
rtn vtn vtune 10k
vb0 b0x 0 0
vb1 b1x 0 0
vb2 b2x 0 0
rb0 b0x b0 50
rb1 b1x b1 50
rb2 b2x b2 50

vpdx pdx 0 {vdd}
rpd pdx pd 50

* the routed sequencer as the kit's standard cells, with CLK running at 32 MHz
vclk clkx 0 pulse(0 {vdd} 0 200p 200p 15.425n 31.25n)
rclk clkx clk 50
xseq pd clk ready vdd vss vco_seq_cells
xready ready 0 cap_cmim w=5.77u l=5.77u

.control
save i(vsense) v(iref)
tran 100p 300n

* six whole clock periods
meas tran ipd avg i(vsense) from=112.5n to=300n
let ipd_ua = ipd*1e6

* the reference current that still flows into IREF, less what the bench's 10 Mohm takes
meas tran viref avg v(iref) from=112.5n to=300n
let iref_pd_ua = (10u - viref/10meg)*1e6
print ipd_ua iref_pd_ua
.endc
.end
