* vco_seq_cells at 32 MHz: wake-up delay, asynchronous clear and power-down current
.include header.spice
.include vco_seq_cells.sp

.param period=31.25n trelease=200n tassert=800n

vsup vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
vpd pd 0 pwl(0 {vdd} {trelease} {vdd} {trelease+100p} 0 {tassert} 0 {tassert+100p} {vdd})
xseq pd clk ready vdd 0 vco_seq_cells
cready ready 0 5f

.control
set num_threads=1
save v(ready) i(vsup)
tran 20p 1.5u
meas tran t_ready when v(ready)=0.6 rise=1
meas tran t_clear when v(ready)=0.6 fall=1
meas tran high_min min v(ready) from=600n to=790n
meas tran low_max max v(ready) from=0 to=500n
* 16 clock periods of power-down, well after the clear
meas tran isup avg i(vsup) from=1000n to=1500n
let ready_delay_periods = (t_ready - 200n) / 31.25n
let clear_delay_ns = (t_clear - 800n) * 1e9
let ready_high_min_v = high_min
let ready_low_max_v = low_max
let ipd_seq_ua = -isup * 1e6
print ready_delay_periods clear_delay_ns ready_high_min_v ready_low_max_v ipd_seq_ua
.endc
.end
