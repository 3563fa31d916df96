# Two writes in standby cancelled each other

The register file first told the logic about a write with a toggle on spi_sclk, synchronised to the logic clock and compared with its last value. In the standby testbench (case `spi_in_standby`) the temperature and the margin were written while asleep and read back correctly on the SPI side, but the first WAKE cycle still saw 25 °C instead of the 33 °C written, and the logic's copy never changed.

Two writes flipped the toggle twice while the logic clock was stopped, so the synchroniser saw no change on wake. Any even number of writes in standby would have been lost.

A write now sets `written` to the inverse of the logic's `written_seen`, which changes only when the logic copies. Any number of writes while asleep leave one pending copy, which lands on the third logic edge after the restart, one cycle before WAKE. The case then passed with the temperature at WAKE of 33 °C. `tests/test_rtl.py` keeps a copy of the RTL with the toggle, which must fail that case.
