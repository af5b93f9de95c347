* wakeup_run: the body of the wakeup decks, which give the bank code as the parameter code
.include ../ip/vco.sp
.include common.sp

.param trel=20n tkick={trel+2n} tstep=1 dvref=0

vsup vs 0 pulse({vdd-0.0125} {vdd+0.0125} 0 1n 1n 4n 10n)

vtn vtn 0 0.6
rtn vtn vtune 10k
vb0 b0x 0 {vdd*(code-2*floor(code/2))}
vb1 b1x 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2x 0 {vdd*floor(code/4)}
rb0 b0x b0 50
rb1 b1x b1 50
rb2 b2x b2 50

vpd pdx 0 pwl(0 {vdd} {trel} {vdd} {trel+200p} 0)
rpd pdx pd 50

* the sequencer: vco_seq in Icarus, CLK at 32 MHz with 200 ps edges. its copy of PD rises
* at 1 ns, as the register that drives PD resets after the supply is valid, because an
* input that is high from the operating point gives the flops no reset edge
vclk clkx 0 pulse(0 {vdd} 7n 200p 200p 15.425n 31.25n)
rclk clkx clk 50
vpdl pdlx 0 pwl(0 0 1n 0 {1n+200p} {vdd} {trel} {vdd} {trel+200p} 0)
rpdl pdlx pdl 50
cseq1 clk 0 5f
cseq2 pdl 0 5f
* one threshold: an input between two thresholds reads as unknown, and a 0-x-1 edge clocks
* the flops twice
aseqin [pdl clk] [pd_d clk_d] seqin
.model seqin adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p
aseq [pd_d clk_d] [ready_d] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vco_seq.vvp"] delay=50p
aseqout [ready_d] [ready] seqout
.model seqout dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vref) v(x1.x2.gp) v(x1.x2.gn) v(x1.x2.hb) v(ready)
tran 10p 400n
wrdata wakeup.txt v(outp) v(outn) v(ready)

* varactor bias bypass: release after PD, and the gates' mean offset from VREF after it
meas tran t_release when v(x1.x2.hb)=0.5 rise=1
let bypass_release_ns = (t_release - 20n)*1e9
let vgate = (v(x1.x2.gp)+v(x1.x2.gn))/2 - v(vref)
meas tran vgate_mean avg vgate from=270n to=320n
let vgate_offset_mv = abs(vgate_mean)*1000

* READY after PD release, and after the bypass release
meas tran t_ready when v(ready)=0.5 rise=1
let ready_ns = (t_ready - 20n)*1e9
let ready_after_release_ns = (t_ready - t_release)*1e9
print bypass_release_ns vgate_offset_mv ready_ns ready_after_release_ns
.endc
.end
