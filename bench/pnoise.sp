* pnoise: leeson estimate from the small-signal tank and the .noise of the biased core
* not a periodic noise analysis: ngspice has none, so the figure is an estimate
.include ../ip/vco.sp

vsup vdd 0 {vdd}
vref vref 0 0.9
vtn vtune 0 0.6
vb0 b0 0 {vdd}
vb1 b1 0 {vdd}
vb2 b2 0 0
* PDB stays high, so the varactor bias bypass is open in both states and only the tail
* switch follows PD
.param pdstate=1
vpd pd 0 {vdd*pdstate}
vpdb pdb 0 {vdd}

x1 vdd 0 outp outn vtune vref b0 b1 b2 vea pd pdb vco_core
x2 outp outn vco_ind
xl1 outp 0 cap_cmim w=5.77u l=5.77u
xl2 outn 0 cap_cmim w=5.77u l=5.77u

* tail bias: a 1/100 copy of the tail as a diode, so the core runs near 1 mA at every corner
xbias vea vea vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
ibias vea 0 10u

* differential test current across the tank
iac outp outn dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames

* tank alone: the core in power-down
ac lin 801 2.0g 3.0g
let zmag = mag(v(outp)-v(outn))
wrdata pnoise_tank.txt zmag

* running core
alterparam pdstate=0
reset
ac lin 801 2.0g 3.0g
let zrun = mag(v(outp)-v(outn))
wrdata pnoise_core.txt zrun
noise v(outp,outn) iac lin 801 2.0g 3.0g
setplot previous
wrdata pnoise_noise.txt onoise_spectrum
.endc
.end
