* tune_ac: tuning gain of the varactor network against frequency, tank held at 0.6 V
* the gate bias relaxes through the megohm resistors, so above the pole-zero pair only
* Cc/(Cc + Cvar) of a VTUNE change reaches the varactor
.include ../ip/vco_varactor.sp

vsup vdd 0 {vdd}
vref vr 0 0.9
rref vr vref 100
vtp outp 0 0.6
vtn outn 0 0.6
vpdb pdb 0 {vdd}

* VTUNE through its 10 kohm source impedance
vtune vtx 0 dc 0.6 ac 1
rtune vtx vtune 10k

x1 outp outn vtune vref 0 vdd 0 pdb 0 0 0 vco_varactor

.control
set worst = 1
foreach vt 0.2 0.6 1.0
  alter vtune dc = $vt
  ac dec 20 1 100meg
  let h = mag((v(vtune)-v(x1.gp))/v(vtune))
  meas ac h_static find h at=1
  meas ac h_fast find h at=1meg
  let ratio = h_fast/h_static
  let millivolts = $vt*1000
  echo "ratio_$&millivolts = $&ratio"
  if ratio < $worst
    set worst = "$&ratio"
    * pole and zero: |h| is the geometric mean of its two plateaus at sqrt(fp*fz)
    let hmid = sqrt(h_static*h_fast)
    meas ac f_mid when h=hmid
    let pole = f_mid*sqrt(ratio)/1e3
    let zero = f_mid/sqrt(ratio)/1e3
    set pole_khz = "$&pole"
    set zero_khz = "$&zero"
  end
end
let ratio_min = $worst
let f_pole_khz = $pole_khz
let f_zero_khz = $zero_khz
print ratio_min f_pole_khz f_zero_khz
.endc
.end
