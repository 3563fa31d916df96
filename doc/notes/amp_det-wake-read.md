# amp_det: thresholds at the first read in WAKE

In WAKE the sequencer sets amp_en on the first cycle, counts 8 cycles and then raises the nudge, and the tail trim reads the output of the two-flop synchroniser one cycle later. The pin is therefore sampled 8 logic cycles after amp_en rises, 104.6 ns at 76.5 MHz, and the wake testbench checks the thresholds 100 ns after en. We aimed for the string drops and the comparator inputs to be within 1% of their final values by then, and for both outputs to read low there with A inside the window (0.52 V). In START the first read comes after the 64-cycle settle of the tail trim, so it is not at risk.

The target is not met. The wake testbench (schematic, A at 0.52 V through the wake) gives these figures 100 ns after en:

| corner | string drops | comparator inputs, low and high | amp_high at the read |
|---|---|---|---|
| tt, 25 °C | −4.5% | −25% and −20% | high (1.07 V) |
| tt, 25 °C, first design | −5.1% | −28% and −23% | high (1.07 V) |
| tt with bcs resistor and capacitor, 25 °C | −1.0% | −7.1% and −5.6% | low |
| fast, −40 °C | −0.9% | −8.2% and −6.6% | low |
| tt with wcs resistor and capacitor, 25 °C | −10.5% | −60% and −49% | high (1.05 V) |
| tt with wcs resistor and capacitor, 65 °C | −11.4% | −58% and −47% | high (1.05 V) |
| tt with wcs resistor and bcs capacitor, 25 °C | −5.7% | −28% and −23% | high (1.06 V) |
| slow, 125 °C | −8.1% | −52% and −42% | high (1.00 V) |
| slow, 85 °C | −7.6% | −55% and −44% | high (1.00 V) |

The comparator inputs are given as the shift of the trough against each replica, in parts of the string drop. A negative figure means that the trough still sits low, so the detector reads A as too large, and except at the fast corner and with the bcs resistor amp_high is still high at the read. The tail nudge would then step the code down once when it should hold.

Three delays add up. nb settles to 1% of its step 66 to 127 ns after en, because the bias leg that feeds the detector comes up with amp_en. The reference gate line vg is released by ensl and reaches 1% of its step 72 to 88 ns after en. Then the string, with 150 fF on gbias and the two coupled gates charging through 160 kΩ each, settles with a time constant near 15 ns, and the trough hold node has to be recharged from its standby level by the 2 µA pull-up, which moves it by about 13 mV/ns. gbias settles 100 to 184 ns and the hold node 112 to 197 ns after en over the corners above. The last two delays are not new: the string and the hold node hung from pb before, and pb is released by the same ensl. The first design, with the string on pb, read the same way at tt in the same testbench (second row), so the miss is not new.

No remedy has been tried yet. The coupled gates could be tied to gbias and the hold node pulled up through switches that open once the reference has handed over, and the string could run at four times the current across a quarter of the resistance. The simplest change is a longer WAKE before the nudge in the sequencer, which the logic owns. 16 cycles (209 ns) would only just cover the 197 ns measured here with the wcs resistor, and the slow corner needs 174 ns.

## Settling from en

Each figure is the time from en after which the node stays within 1% of its step, or 1 mV, of its value 300 ns after en (wake testbench, schematic, 25 °C unless stated). The tt resistor corner with wcs models is the slowest, with the slow corner close behind.

| node | tt | slow, 125 °C | tt, wcs resistor and capacitor |
|---|---|---|---|
| ens | 7 ns | 9 ns | 8 ns |
| enb | 4 ns | 6 ns | 4 ns |
| ensl | 181 ns | 211 ns | 220 ns |
| rail | 235 ns | 263 ns | 263 ns |
| nb | 66 ns | 65 ns | 78 ns |
| pb | 51 ns | 59 ns | 63 ns |
| vg | 75 ns | 80 ns | 87 ns |
| va | 63 ns | 69 ns | 82 ns |
| vb | 75 ns | 83 ns | 89 ns |
| x | 128 ns | 152 ns | 157 ns |
| gbias | 146 ns | 158 ns | 181 ns |
| glow | 147 ns | 159 ns | 181 ns |
| ghigh | 111 ns | 131 ns | 140 ns |
| trough hold node | 153 ns | 174 ns | 197 ns |
| low replica | 68 ns | 80 ns | 81 ns |
| high replica | 62 ns | 73 ns | 75 ns |

ensl and the cell rail settle last, but neither moves a threshold once ensl has released the PMOS lines. x only decays towards a few millivolts after the handover.
