Coil feed lines at the top of the band and at start-up
======================================================

The coil sits outside the drawn core, about 100 um of TopMetal2 away on each side. Until the feed lines had a subcircuit of their own, each run was counted as a 10 fF wire load with no inductance or loss, and Magic extracts neither. With the runs in place as vco_feed (65.2 pH a side with a coupling of 0.297, a loop of 91.7 pH, and 0.202 ohm a side at 27 C, all from the floorplan's geometry), the extracted core alone read 2.5191 GHz at slow, code 0, VTUNE 1.0 V, against the 2.52 GHz row and the project's own 2.55 GHz margin row (`signoff sim signoff/core.toml core --corner slow`, extracted core of 036c89d with vco_feed added; 2.5822 GHz without it). At fast it read 2.6602 GHz.

The feed lines' loss also lowers the tank's parallel resistance from about 295 to 259 ohm. With the pair in use then (NMOS 80/0.3 um), the sizing tool gave a negative conductance at slow of 1.55 times that loss against its rule of twice. By transistors, the core_start bench on the same extracted core at slow, code 7, VTUNE 0.2 V, started down to a static tail current of about 0.43 mA, against 0.81 mA with the tail fully on (a current margin of 1.9).

Fix:

- The NMOS pair grew to 130/0.3 um, 26 fingers of 5 um a device, the widest that fits one row between the tank straps. The sizing rules for the pair still cannot hold together: L = 0.5 um would pass the stack and conductance rules but takes 1.7 pF of gate a side and two rows, and the capacitance rule fails at every candidate length. doc/sizing.md says so, and the start-up margin at slow is a row of the project's own instead (core_start_margin, at least 2).
- The fixed tank capacitor XC1 went from 28.2 to 26.2 um a side, which recentres the band with the feed lines and the wider pair.

After the fix (working tree, extracted core, `signoff sim` at one corner each): core_fmax 2.6022 GHz at slow and 2.7087 GHz at fast; core_start at slow gave 0.918 mA with the tail fully on and 0.371 mA as the least current that starts, a margin of 2.48. The osc bench at slow read 0.792 Vpp and 0.907 mA of supply current, and pd at fast 1.79 uA, as before.
