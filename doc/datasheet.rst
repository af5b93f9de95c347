copper-tank datasheet
=====================

copper-tank is a 2.4 GHz LC oscillator hard macro for IHP SG13G2, made for the local oscillator of a 2.4 GHz ISM transceiver. It covers 2.36 to 2.52 GHz at every process, supply and temperature corner through a 3-bit capacitor bank and a fine-tuning input, holds its differential swing at 0.8 Vpp without trim, and runs from a 1.08 to 1.32 V supply that it shares with digital logic. It powers down on PD and raises READY a fixed number of clock cycles after PD falls, once the amplitude and the varactor bias have settled.

A complementary cross-coupled pair drives a tank made of a 2.0 nH inductor outside the drawn core, two MOS varactors AC-coupled to the tank, and a switched MIM bank. A PMOS tail sets the core current. The amplitude loop compares a rectifying peak detector with a matched replica detector in a two-stage Miller error amplifier, which drives the tail gate through an RC filter. The wake-up sequencer vco_seq is standard-cell logic clocked by CLK.

Block diagram
-------------

::

      VDD ──┬─ PD switch ─ vco_tail ◄─ RC ◄─ VEA ◄─ vco_ea ◄─┬─ VPK ─┐
            │                 │ VT          ▲                 └─ VRP ─┤
            │             vco_pair          └ start preset            │
   OUTP ◄───┼──────┬──────────┴──────────┬───► OUTN              vco_det ◄─ VREF
            │   vco_ind               vco_varactor ◄─ VTUNE, VREF    ▲
            │      └──── vco_bank ◄─ B[2:0]  (B[2:0] also re-bias)   │
            └─ vco_bias ◄─ IREF, PD ──► IBD, IBE, PDB, preset     OUTP, OUTN
   PD, CLK ─► vco_seq ─► READY

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
     - supply, shared with digital logic through the package
   * - OUTP, OUTN
     - output
     - tank
     - differential output, about 0.8 Vpp, for a next stage of about 50 fF on each side
   * - VTUNE
     - input
     - 0.2 to 1.0 V
     - fine tuning; the frequency rises with VTUNE
   * - B2, B1, B0
     - input
     - CMOS
     - bank code; each step adds one unit, so the frequency falls as the code rises
   * - PD
     - input
     - CMOS
     - power-down, active high; must be high while VDD rises
   * - IREF
     - input
     - 10 uA sunk
     - reference current, drawn in power-down too
   * - VREF
     - input
     - 0.90 V
     - reference voltage; sets the amplitude and the varactor bias
   * - CLK
     - input
     - CMOS, 32 MHz
     - sequencer clock; may run in power-down, where it is gated off
   * - READY
     - output
     - CMOS
     - high once the amplitude and the varactor bias have settled after PD falls; low while PD is high

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - supply VDD, through 0.5 ohm and 1 nH of package
     - 1.08
     - 1.20
     - 1.32
     - V
   * - supply ripple at 100 MHz
     -
     -
     - 25
     - mVpp
   * - junction temperature
     - −40
     - 27
     - 85
     - °C
   * - VREF, through 100 ohm
     -
     - 0.90
     -
     - V
   * - IREF
     -
     - 10
     -
     - uA
   * - VTUNE, through 10 kohm
     - 0.2
     -
     - 1.0
     - V
   * - CLK frequency
     -
     - 32
     -
     - MHz
   * - load on OUTP and on OUTN
     -
     - 50
     -
     - fF

The process corners are tt (1.20 V, 27 °C), slow (ss with the worst-case passives, 1.08 V, −40 °C) and fast (ff with the best-case passives, 1.32 V, 85 °C). Outside sign-off every block was also run at the crossings of these corners (ss with best-case passives, ff with worst-case passives, ss at 85 °C and 1.08 V, ff at −40 °C and 1.32 V), as the crossings record describes.

Functional description
----------------------

Power-up and power-down
~~~~~~~~~~~~~~~~~~~~~~~

PD must be high while VDD rises, as from a register that resets to 1. The macro has no power-on reset of its own, because one would stay on in power-down. PD resets every flip-flop of the sequencer asynchronously, so READY is low from the first moment that PD is high, whatever state the flip-flops powered up in.

In power-down the tail's power switch is open, every bias mirror except the start preset is off, the varactor gates are tied to VREF, and CLK is gated off at the sequencer's input. IREF keeps flowing into the macro in power-down, because the start preset is fed from it. CLK may keep running.

Wake-up and READY
~~~~~~~~~~~~~~~~~

When PD falls, the start preset has already brought the tail gate near its working level, so the tail conducts as soon as its power switch closes and the error amplifier only trims the current. The varactor bias bypass holds the gates at VREF until the amplitude has built up, and releases them about 160 to 240 ns after PD falls. The sequencer synchronises PD's release in two flip-flops, then counts N = 8 cycles of CLK and raises READY on the next edge. READY therefore rises on the eleventh rising edge of CLK after PD falls, 312 to 344 ns later at 32 MHz, which covers the latest bypass release with margin. READY falls at once when PD rises, and a PD pulse shorter than a clock cycle restarts the count.

After the bypass release the varactor gates sit a few millivolts off VREF and relax with the time constant of their megohm bias (11 to 31 us over the corners), which leaves the frequency up to about 1 MHz from its final value at READY. A PLL that locks after READY sees this tail as a slow frequency drift.

Bank code and VTUNE
~~~~~~~~~~~~~~~~~~~

The bank code may change while the macro runs. Each edge on B0 to B2 closes the varactor bias bypass for about 45 ns, so the gates return to VREF after the tank's common mode has followed the new code. A VTUNE step is seen in full at first and relaxes towards the static curve with the varactor bias's pole and zero, since the gates are AC-coupled.
