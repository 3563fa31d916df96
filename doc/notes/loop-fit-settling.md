# Fit deck read after the largest fine bit

The loop bench's fit deck toggles each fine bit and each proportional half between reads of the operating state. At tt (coarse 25, fine 125, schematic) it failed its own drift check, 10.2 kHz against 9.15 kHz allowed, because the reference read 5 ns after fine bit 7 was restored stood about 50 kHz off the reads around it. The 128 cells of that bit kick the fine bank's bias node and the tank, and the next read came too soon.

Bit 7 and the read after it now wait 12 ns, bits 5 and 6 and the acquisition halves 5 ns, and the rest 1.5 ns. The residual then fell to 7.5 kHz against 11 kHz allowed at tt. At slow the check still fails (39.2 kHz against 10.2 kHz in the CI run), which is on the pending list.
