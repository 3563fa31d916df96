# Amplitude detector's bias leg switched by amp_en

The bias block's ib_amp leg feeds the amplitude detector's input diode. Its drain switch was driven from en, like the legs of the dividers and the buffer, so in lock it carried 10.4 µA into the detector's mirror while the detector itself was off (power bench, tt, CI run of 8900500, schematic). That was 12.5 µW of the bias's 0.478 mW in lock.

The switch is now driven from amp_en through an inverter of its own in the bias block. The sequencer raises amp_en only in START and WAKE, where en is high as well, so the leg carries current only while the tail is trimmed. The inverter is built from two thin-oxide devices and loaded with 0.1 pF, since a kit inverter driving one switch gate rings well above vdd at the fast corner. At fast it still reaches 1.2675 V at the rising amp_en edge and its switch 1.2654 V at the falling one (stress bench by hand with a converter enable that was not kept, schematic), against 1.282 V for the bias block's own kit inverter on en.

## Results

| figure | before | now | source |
|---|---|---|---|
| ib_amp in lock, tt | 10.4 µA | 0.000 µA | power bench by hand, schematic |
| bias in lock, tt | 0.4777 mW | 0.4652 mW | same |
| vpin step when amp_en turns the leg on or off with en high, tt | | 0.7 mV, within 0.1 mV after 12 ns | bias block with the amplitude detector and 3 pF on vpin, run by hand, schematic |

The leg's drain moving between vdd and its operating level kicks pgate through the mirror's gate capacitance, and pgate carries the pinning mirror and the oscillator's replica. The 0.7 mV on vpin is about 90 kHz at 130 MHz/V, for about 12 ns, at the step from START or WAKE into ACQUIRE.

## Settling at wake

In WAKE, en and amp_en rise on the same logic edge. The sequencer waits eight logic cycles and then takes one reading through the two-flop synchroniser, so amp_low and amp_high must be valid eight cycles after amp_en rises. That is 104.6 ns with the logic clock at its fastest (76.5 MHz, from a 153 MHz reference). In START the first reading comes 64 cycles after amp_en.

The amplitude detector testbench now takes ib from the bias block itself, with en and amp_en falling and rising together, and reads the time from en to a valid amp_low with the swing inside the window (0.52 V a side):

| corner | at the corner's temperature | 40 °C away |
|---|---|---|
| tt (25 °C, 65 °C) | 42.6 ns | 42.6 ns |
| slow (125 °C, 85 °C) | 46.3 ns | 46.4 ns |
| fast (−40 °C, 0 °C) | 36.9 ns | 37.0 ns |

The worst case is slow, at 46.4 ns, which leaves 58 ns before the sequencer's reading. Much of it is the detector's own delayed release of its standby holds (ensl, which rises over about 50 ns after en).

With ib from the bias block the thresholds follow the leg's own current, which the earlier testbench set to exactly 10 µA. At fast and −40 °C they read 0.501 V and 0.618 V with A rising (0.495 and 0.614 V at 0 °C), against 0.458 and 0.567 V with the ideal source. The tail searches of the model and loop benches always ran the detector from this leg, so their codes are not affected.
