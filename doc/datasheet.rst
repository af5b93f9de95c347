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
