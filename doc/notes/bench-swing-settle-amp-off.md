# Swing settling read across the detector's turn-off

The model bench judged the swing's settling from the start-up kick and from the last code change of the tail search to the end of the hold. Once the amplitude detector's bias leg followed amp_en, the leg turned off with the detector right after the last read, and its drain's step kicked pgate, which also biases the oscillator's replica. The swing then moved by more than 1% for about 4 ns, and the bench printed 44.3 ns at tt, 4.5 ns after the turn-off at 40 ns of the single read 40 °C away (CI run of 28cab77, schematic). At slow and fast the turn-off moved the swing by less than 1%.

The cause was the measurement's segment, not the oscillator: the figure ran from the kick over the turn-off to the end of the hold, against the hold's mean. The bench now settles each event that moves the swing on its own: the kick up to the first read, the last code change up to the last read, and the turn-off against the hold's mean. Every segment is still judged, and a segment that is still moving at its end reads as unsettled. In the CI run of 21554c2 the worst event settles in 5.8 ns at tt (the kick, 40 °C away), 12.1 ns at slow and 3.5 ns at fast, and the turn-off alone in 3.9 and 4.5 ns at tt (schematic).
