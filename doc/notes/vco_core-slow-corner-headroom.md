# No start-up at the slow corner

At the slow corner (1.14 V, 125 °C, mos_ss) the first core did not oscillate at any coarse code, with tail code 4 or 7. Each 128 µm sg13_hv_nmos needed about 1.01 V gate to source at 1.7 mA, which left the tail node at 0.13 V. The NMOS tail mirror was then in triode and gave 3.4 mA instead of 5 mA. A mirror four times wider did not help, since its diode's lower gate voltage left the legs just as far in triode.

We replaced the mirror by a replica-biased tail. The ib current flows through a small copy of one pair device stacked on one tail unit, and the replica's drain drives the common gate of the tail units. Every unit then carries the replica current at the tail node's own voltage, whether it is in saturation (fast) or in triode (slow). The tail trim switches the leg gates through inverters supplied from that gate node, so no switch sits in series with the tail. The operating point gives 4.97 mA at slow with the tail node at 0.06 V, against 5.34 mA at tt and 5.69 mA at fast (128 µm pair, ib from the old mirror).

That alone did not start the tank. With the real loads the slow corner still decayed at code 63 (τ about 7 ns at 4.21 GHz, `bench/tank_tb.sp`, schematic). An AC run of the hv device (slow corner, 4.3 GHz) gives the pair's net negative conductance, including the gate and drain input losses of the device model:

| pair width | current per device | negative conductance (differential) |
|---|---|---|
| 128 µm | 2.4 mA | 4.1 mS |
| 128 µm | 3.6 mA | 4.9 mS |
| 192 µm | 3.6 mA | 5.2 mS |
| 256 µm | 3.9 mA | 4.8 mS |

The tank loss at code 63 and 4.2 GHz is about 5 mS differential, of which the coil is about 3.8 mS. The real part of the hv device's input admittance grows quickly with width (1.5 mS for 128 µm at 5 GHz, 4.4 mS for 256 µm), so a wider pair alone is worse. The pair must carry about 7 mA at the slow corner.

The ib_vco current now comes from a self-biased hv pair over an rhigh resistor in the bias block. Its current rises with temperature and with slow devices (about 70 µA at slow, 54 µA at tt, 52 µA at fast), and the pair was widened to 192 µm so that 7 mA fits above a tail node near 0.05 V. With this the slow corner starts at code 63. It still grows slowly (0.22 V single-ended at 10 ns, 0.36 V at 20 ns), so the start-up margin asked for is not met there.

Note that a tail in triode draws more current as the swing lifts the tail node. At slow, code 0, fine code 255 and tail code 4 the average tail current is 9.7 mA at 0.52 V of amplitude, against about 7 mA at the operating point. The off-cell stress at tail code 7 must therefore be checked at the slow corner as well as at fast.
