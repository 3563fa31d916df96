# model: the noiseless cold locks at slow cost over 6 CPU-minutes each

At tt a noiseless cold lock to the 100 µs limit costs 40 to 47 CPU-seconds, and the chained run with the reference and detector noise 141 s for 214 µs. At slow the chained run with noise took 95 s, but the noiseless cold locks at 147 MHz had used 4 and 6 CPU-minutes by 72 µs, when we stopped them (model runs of 62d79c3 on the decks of the slow model bench at 8f2ec9f). Neither had locked.

We did not find the cause in the time left. A loop that stalls in MIDDLE with the phase error close to the flip point may make the detector level cross its 1 fs width at nearly every time point, so every step carries a digital event. Giving the noiseless runs the reference's own noise, as the chained run has, would test that. Until it is found the bench's CPU at slow is not known.
