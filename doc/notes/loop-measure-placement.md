# Reference placed at half the divider period

With the free-running count cut to two periods and the first stop moved earlier, one transistor step deck at tt placed its reference at 301 MHz. The third divider edge of the count came after the stop, so the deck's `meas` found nothing, and ngspice kept the value of the measure before it. The period was then taken over one edge spacing as if over two.

The first stop now comes 2.6 periods after the last counted edge is due, and the bench compares the period that the deck placed with the period of its own divider edges read from the saved data, and fails when they differ by more than 0.1%.
