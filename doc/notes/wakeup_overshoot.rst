Amplitude overshoot at wake-up
==============================

On release from power-down the differential amplitude overshoots before the loop settles: to 0.88 Vpp at slow, 1.13 Vpp at tt and 1.33 Vpp at fast in the wakeup bench of the clean-clone CI run of ec667cd (extracted core, code 3), made before the coil's feed lines and the tail regulator. The wake-up time, which the specification limits to 250 ns, counts the overshoot and is met at every corner (44 to 110 ns), and READY rises long after it has decayed.

In power-down the detector's tap divider is cut at its foot, so its gate bias and with it VPK and VRP rise towards VREF. After release the two outputs come down only as fast as the 5 uA sinks discharge the 250 fF hold capacitors, about 20 mV/ns, and for about 40 ns the error amplifier's PMOS input pair has no headroom. VEA then drifts towards more tail current while the tank grows, which the model bench's release block runs show and the model reproduces.

No change is made. Holding VPK and VRP at their working level in power-down would need the divider or the sinks to stay on, which the power-down budget does not allow, and clamping them low would let the followers conduct from the floating gate bias. A receiver that must not see the overshoot waits for READY.
