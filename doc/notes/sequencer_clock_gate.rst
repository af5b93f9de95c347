Sequencer clock gate in power-down
==================================

vco_seq first gated CLK through the kit's clock-gate cell (sg13g2_lgcp_1), whose enable is !PD. The cell's latch is clocked by CLK itself, so its two internal clock inverters kept toggling at 32 MHz in power-down. The synthesised netlist in ngspice (`make seq_cells_fast`, ff, 85 C, 1.32 V, CLK running) drew 0.69 uA, of which 0.47 uA went away with CLK held low. With it the pd bench read 2.21 uA at fast (`signoff sim signoff/vco.toml pd --corner fast`), over the specification's 2 uA.

The gate is now a latch of its own followed by an AND. The latch is open while CLK is low or PD is high, with D = !PD, so in power-down its enable holds 0 and CLK reaches only one input of a NAND and one of the AND, whose outputs stay put. The flow's clock tree is built on the gated clock only, so no buffer on CLK toggles in power-down. The synthesised netlist then drew 0.23 uA at the same corner, and the routed one, with the flow's buffers, 0.32 uA. The pd bench on the routed netlist reads 1.79 uA at fast. READY still rises on the (N+3)th CLK edge after PD falls.
