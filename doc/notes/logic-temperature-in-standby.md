# A temperature written in standby is lost, and the wake checks a stale window

The register file and the SPI port run on the gated logic clock, which stops in STANDBY. In the logic bench an SPI write of the temperature register while the loop slept did not land: the register still held 25 after wake instead of the 30 written (case `register_write_in_standby`).

On wake, the shift from ACQUIRE to MIDDLE waits for the code-window check, which interpolates the window at the temperature register. After 40 °C of drift while asleep the check therefore uses the temperature of the last lock. At the edges of the reference range this raises the error flag:

| case | drift while asleep | outcome |
|---|---|---|
| `wake_warmed_40_153` | 153 MHz, −40 to 0 °C | ERROR 3.99 µs after wake |
| `wake_cooled_40_147` | 147 MHz, 125 to 85 °C | ERROR 3.51 µs after wake |

With the register set to the new temperature before wake (written into the register model directly, outside the bench), both cases relocked without an error, in 4.69 and 4.65 µs. Otherwise the radio's controller must write the temperature after wake and before the check, which came 3.5 to 4 µs after wake in these cases, with the logic sampling the SPI clock at 75 MHz. Either the SPI port and the temperature register must stay clocked in standby, or the code-window check must not run on a wake. The three cases stay in the bench as listed misses until then.
