# Standby power over its limit while the registers run on the free-running clock

The power bench at tt gives 0.807 mW in standby against the limit of 0.3 mW, so the row misses by 0.507 mW. The analog blocks are the schematic on transistors with the enables of the logic's STANDBY state (en, tail_en and amp_en low, the dividers held in preset, the codes held) and the reference still running into the detector. The logic is the synthesised netlist through the same state, with its energies from the kit's cell netlists (see the note on the logic's whole netlist on transistors).

| contributor | standby (mW) |
|---|---|
| logic | 0.639 |
| dividers (cml_to_cmos's self-biased inverter) | 0.062 |
| bias (39.4 µA, of which 20 µA is iref and 4.4 µA the ib_vco keep-alive leg) | 0.047 |
| detector (the reference still clocks its sense amplifier) | 0.034 |
| banks | 0.018 |
| oscillator core | 0.007 |

Nearly all of the logic's share is clocking. The free-running 75 MHz logic clock (clk_logic) and its buffer tree take 0.613 mW, since the SPI port, the register file, the wake synchroniser and the clock gate's own flop stay on it in standby. The reference's own flops take 0.015 mW, and leakage is under 1 µW. The design review's R27 names the cause and the fix: no clock runs in standby.

We ran the bench's logic part by hand on a copy of the RTL with that fix (the SPI port and the registers on spi_sclk, the reference gated by the stby level), with the same testbench and the same cell energies. It gave 0.006 mW of logic in standby and 1.86 mW in lock. With the analog's 0.168 mW unchanged, standby would come to about 0.174 mW. An enable on cml_to_cmos would take off about 0.06 mW more, and a reference gated before the detector about 0.034 mW.
