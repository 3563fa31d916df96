# Noise budget at slow

The noise bench (`bench/noise.py`) gives each source of the loop's jitter from device noise and simulated sensitivities, and shapes it by the low-gear loop linearised at its detector gain. It is an estimate. The total belongs to the noisy model run, which carries these sources through the real loop.

The sources are:

- the tank's devices, from `.noise` of the differential short-circuit current into the tank at twelve bias points of the running cycle (note "Noise: bias points taken from the running cycle"), weighted by the impulse sensitivity of six settled charge kicks (note "Noise: kicks read after the tank settles"). The carrier-frequency current gives the white FM, and the current's low-frequency excess over its carrier level gives the flicker FM through the sensitivity's DC term,
- the control lines (tail-gate line, vpin, the fine and proportional banks' vbias), each from `.noise` of its voltage at four of the bias points and its frequency gain from a step in the kick deck (note "Noise: control-line and code steps"),
- the detector, from `.noise` of the sense amplifier at its decision point averaged over its 15 ps aperture, over the sample node's slope at the threshold,
- the reference profile of the specification, and the sigma-delta at the LSB read in the kick deck.

The loop is found, not typed. A behavioural bang-bang loop at one step a reference cycle takes every source as a seeded sequence, the proportional step from the measured low-gear half, the integral at 1/256 LSB a decision after six cycles, and the detector's 0.9 ps hysteresis (the detector testbench at tt). The rms error at its detector input sets the linear gain sqrt(2/π)/σ, and that gain shapes each source. The limit cycle has no linear transfer, so its figure is the behavioural loop's jitter with no source but the detector's own noise.

## Results

Bench noise at slow (`PLL_BENCH_WORKERS=2 python3 bench/pll_bench.py noise --corner slow`, commit f191faf, schematic, coarse 10, fine 133, tail code 7). Jitter is integrated from 10 kHz to 40 MHz.

| source | free-running L(1 MHz) (dBc/Hz) | in the loop L(1 MHz) (dBc/Hz) | jitter (ps) |
|---|---|---|---|
| tank devices, white FM | −115.7 | −129.9 | 0.043 |
| tank devices, flicker FM | −129.5 | −143.7 | 0.006 |
| tail-gate line | −102.3 | −116.6 | 0.169 |
| vpin | −124.2 | −138.5 | 0.014 |
| fine bank vbias | −147.8 | −162.0 | 0.001 |
| proportional bank vbias | −159.1 | −173.4 | 0.000 |
| reference | | −119.9 | 0.161 |
| detector | | −130.1 | 0.043 |
| sigma-delta | | −144.3 | 0.079 |
| sum of the sources | −102.1 (oscillator) | −114.6 | 0.254 |
| limit cycle (behavioural loop) | | | 0.320 |
| behavioural loop with every source | | | 0.374 |

The figures behind them:

| figure | value |
|---|---|
| impulse sensitivity, rms and DC term | 0.720 and 0.021 rad/pC |
| tank devices' white FM, flicker corner | 5.43 Hz²/Hz, 42 kHz |
| free oscillator with its lines, white FM and flicker corner (fit from 10 kHz to 10 MHz) | 62.1 Hz²/Hz, 964 kHz |
| tail-gate line: gain, noise at 1 MHz | −0.160 MHz/mV, 67.7 nV/√Hz |
| vpin: gain within 3 ns, noise at 1 MHz | −0.063 MHz/mV, 13.9 nV/√Hz |
| fine and proportional vbias: gain, noise at 1 MHz | −0.0095 and −0.0026 MHz/mV, 6.1 nV/√Hz each |
| fine LSB, low-gear half | 113 kHz, 111 kHz |
| detector: input noise at 1 GHz, rms over the aperture, slope, time noise | 5.8 nV/√Hz, 1.03 mV, 8.2 mV/ps, 126 fs |
| loop: proportional step, detector gain, input error, −3 dB bandwidth | 0.154 ps, 1.43 /ps, 0.559 ps, 5.9 MHz |

The proportional step agrees with the loop bench's transistor run, which corrects 0.156 ps a cycle at slow. The behavioural total of 0.374 ps sits inside the specification's 1.5 ps, and the limit cycle is its largest part.

A noisy model run with one oscillator source should use the free oscillator's 62.1 Hz²/Hz and 964 kHz corner (keys `free_white_fm_hz2_per_hz` and `free_flicker_corner_hz`). A run that gives each line its own source should use the tank's 5.43 Hz²/Hz with its 42 kHz corner and add each line through `line_fm_hz2_per_hz`. The run took 6.04 CPU-minutes (328 s in the 89 ns kick deck, 21 s of noise deck and 14 s of detector decks) while the machine's load average was 4 to 5.

The plot `doc/phase_noise.png` is drawn from that run's record by `python3 tools/plots.py --only phase_noise --corner slow`.

## What is not covered

- Only the slow corner was run.
- vpin's gain is the one seen 3 to 4 ns after its step. Its design figure of −0.13 MHz/mV includes the coarse bank's floating nodes, which relax over about 16 ns, and would put vpin at −118 dBc/Hz free-running and about 0.03 ps in the loop.
- The bench costs about 6 CPU-minutes, above the 5 budgeted for it.
- The DC term of the sensitivity is about 3% of its rms. Runs of earlier kick-deck layouts read 0.016 to 0.022 rad/pC with a 20 ns lead (commits 53e617a, 60c7c74, e626897) and 0.064 rad/pC with a 16 ns lead (528b99a), and the tank's flicker corner read 20 to 37 kHz and 422 kHz in the same runs.
- The flicker through the DC term assumes one source whose excess adds in phase over the cycle. The tail's low-frequency current that enters the tank as common mode is not in the differential current, and reaches the budget only through the tail-gate line's gain.
- The noise of the banks' code lines, the reference buffer's jitter and the detector's clock path are not included. The detector's slope comes from a 30 ps source edge through 100 Ω, not from the TSPC stage.
