# A temperature written in standby is lost, and the wake checks a stale window

The register file and the SPI port ran on the gated logic clock, which stops in STANDBY. In the logic bench an SPI write of the temperature register while the loop slept did not land: the register still held 25 after wake instead of the 30 written (case `register_write_in_standby`).

On wake, the shift from ACQUIRE to MIDDLE waits for the code-window check, which interpolates the window at the temperature register. After 40 °C of drift while asleep the check therefore used the temperature of the last lock. At the edges of the reference range this raised the error flag:

| case | drift while asleep | outcome before | outcome after |
|---|---|---|---|
| `wake_warmed_40_153` | 153 MHz, −40 to 0 °C | ERROR 3.99 µs after wake | lock 4.67 µs after wake, 689 decisions |
| `wake_cooled_40_147` | 147 MHz, 125 to 85 °C | ERROR 3.51 µs after wake | lock 4.43 µs after wake, 625 decisions |

We moved the SPI port and the register file onto the free-running `clk_logic`, so the registers can be written and read in standby. The gated clock is `clk_logic` through an AND gate, so the two share their edges and no synchroniser is needed between them. The gated logic reads the registers as static values, and STATUS and CODES, which come from the gated logic, are held while it sleeps. With the temperature written in standby, the three cases pass (commit ce8f4eb, figures above with the run bound of commit 0991957 as well).
