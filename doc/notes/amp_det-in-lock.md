# Amplitude detector moved the frequency while the loop ran

With the amplitude detector enabled whenever the loop runs, a tank deck at slow (coarse 10, fine 137, tail code 5, schematic) crept up by 0.4 MHz between 20 and 38 ns after the kick, while the swing, the tail line, ib, vpin and the bank's nodes moved by about 1 mV or less. The one node still moving was the detector's trough hold node, which fell from 0.88 to 0.86 V over that time. Its followers conduct near each trough, so their gate capacitance, 7.7 fF on each tank node through the 60 fF coupling capacitors, changes with the hold node's level, and a change of a few tenths of a femtofarad is a few hundred kilohertz at 4.8 GHz. The loop bench's fit deck starts its interleaved reads 20 ns after the kick, and its drift residual at slow was 66.6 kHz against the 12.3 kHz that its smallest step allows.

The logic reads the detector only while it trims the tail, in START and in WAKE's one-step nudge, so the sequencer now enables it only in those two states, and the benches' decks of the locked loop (tuning, fit, transistor runs, noise) hold it off. The tail search decks enable it for the search and turn it off before the hold in which the swing and frequency are read. The detector then adds no settling to the locked oscillator and no ripple from its hold node, and saves its 0.054 mW. The wake nudge comes 8 logic cycles after WAKE is entered, about 100 ns, while the detector needs 37 to 46 ns from its enable to valid outputs (amplitude detector testbench, schematic).
