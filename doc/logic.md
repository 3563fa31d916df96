# Loop logic

The logic top is `pll_control` in `rtl/`. It runs from the reference divided by two (`clk_logic`, 73.5 to 76.5 MHz). The SPI port and the registers run on `clk_logic` itself, and the rest of the logic on a gated copy that stops in standby. Two flops in the reference domain deserialise the decisions and release the dividers on a reference rising edge. The div64 count has its own clock domain. `pll_loop` is the open-loop wrapper used by the co-simulation benches, and it shares the integral path and the sigma-delta modulator (`integral_path`) with `pll_control`.

| module | role |
|---|---|
| `sequencer` | states of the Logic table, gears, learned coarse step, lock and loss of lock |
| `band_search` | binary search of the coarse code and the reach check at the end codes |
| `count_window`, `div64_counter` | div64 count over a window, crossed by a request and acknowledge handshake |
| `integral_path` | integrator with 8 fraction bits and the first-order sigma-delta onto the fine code |
| `decision_windows` | imbalance over 32 and 128 decisions and the mean integral of each 32-decision window |
| `tail_trim` | tail code search against the amplitude detector, and the single step on wake |
| `code_window` | code-window check, interpolated between the trims at T1 and T2 |
| `spi_port`, `register_file` | mode-0 SPI port and registers |
| `clock_gate`, `reset_sync`, `synchroniser`, `decision_deserialiser`, `clock_div2`, `coarse_decoder` | clocking and glue |

## Sequence

The enable pin is the reset. It clears every flop at once and is released through a two-flop synchroniser in each clock domain. The state number is readable in STATUS.

| state | number | outputs | exit |
|---|---|---|---|
| RESET | 0 | all off, dividers preset, codes invalid | next cycle |
| BIAS | 1 | bias_en | 383 cycles (at least 5 µs) |
| START | 2 | bias, tail, amplitude detector and bank on, fine at 128; the detector goes off on leaving START | tail code found, dividers released, then SEARCH; ERROR if no code fits |
| SEARCH | 3 | fine and proportional units parked | 6 steps and the reach check, then preset, release and ACQUIRE; ERROR if out of reach; STANDBY on stby |
| ACQUIRE | 4 | sel_acq, acquisition step | gear criterion (after a search also a count within 1 of its window), then MIDDLE on a reversal; SEARCH after 4096 decisions, ERROR the second time |
| MIDDLE | 5 | sel_low, middle step, codes valid | gear criterion, then LOCKED on a reversal |
| LOCKED | 6 | sel_low, low step, lock flag after its criterion | loss of lock, fine saturation (to MIDDLE), stby |
| STANDBY | 7 | all off, dividers preset, codes held, clock stopped | stby low |
| WAKE | 8 | bias, tail, detector and bank on | amplitude read, dividers released, then ACQUIRE (START if the codes are invalid) |
| ERROR | 9 | all off, error flag | enable low |

In START the tail code begins at the TAIL_START register and moves one step every 64 cycles, up while amp_low is high and down while amp_high is high, until both are low. A change of direction means that one code reads low and the next reads high, so the sequence stops in ERROR, as it does at either end of the code range.

Both proportional units are parked during SEARCH (sel_acq and sel_low low), so each holds one half on and one off. The band search keeps the fine code at 128 and sets the coarse bits from the top, keeping a bit while the div64 count is above the window length. A result of 63 is measured again with the fine code at 0, and a result of 0 with the fine code at 255. If the reference is still out of reach there, the sequence goes to ERROR. Each step waits 16 cycles before its window. After the search the dividers are preset for 4 cycles and released on a reference edge.

## Loop

The integral steps come from the step registers in 1/256 fine LSB per decision. The gear criteria, the lock flag and loss of lock follow the architecture's Loop section. A window that meets its criterion sets a pending shift, which is taken on the next decision reversal, with the integral loaded with the mean of the last 32-decision window. The lock flag falls on loss of lock, on standby and on a coarse step from LOCKED, which passes through MIDDLE. The 4096-decision limit of ACQUIRE starts again when the second learning code is applied.

The settle windows of ACQUIRE and the lock windows of LOCKED must also hold no run of more than 8 equal decisions, and a run that began in the window before counts in full. The imbalance alone cannot tell a locked loop from one that slips cycles:

- A loop that is off by Δ at the oscillator slips one reference cycle every 32·f_ref/Δ decisions, in runs of about 16·f_ref/Δ up and as many down, so a 32-decision window can be balanced. The runs are longer than 8 for every Δ below about 290 MHz (16 × 147 MHz / 8). That covers a reference step across the whole 147 to 153 MHz range (192 MHz at the oscillator) with 40 °C of drift asleep (30 MHz at tt) on top.
- In ACQUIRE the proportional unit (8 MHz) is far larger than the integral step (2 LSB, 0.29 MHz), and in LOCKED the integral step (1/256 LSB) is negligible beside the proportional unit (0.25 MHz). A settled loop in either gear therefore reverses within the detector's latency of a few decisions. In the logic bench the bound rejected no lock window, and in ACQUIRE only windows in which a pull-in was still ending, whose mean is not yet settled. The loop slipping at 190 MHz off gave runs of 13 and 14.
- MIDDLE has no run bound. Its integral step (1/8 LSB, 18 kHz) takes over the residue of ACQUIRE, up to about one acquisition step, which its proportional unit cannot hold, and pulls it in with runs of up to about 24 decisions in windows that meet the imbalance criterion. A slipping loop does not reach MIDDLE, because ACQUIRE does not shift.

A loop that slips after a wake therefore stays in ACQUIRE until its 4096-decision limit and then searches again.

After every SEARCH the coarse step is learned in ACQUIRE. The loop settles at the search result, the coarse code moves by one with the fine code moved by the nominal step (register 0x07), and the loop settles again. The step is the difference of the two settled means, rounded and limited to half and twice the nominal step. We move the coarse code towards the side where the fine code has room (up when the settled fine code is below 128), so that the second code does not saturate. If it saturates all the same, the first code is restored and the nominal step is used. A search result more than a fine range away shows as a whole window at a fine end during the first settle, and the coarse code then steps by one on the nominal step.

After a search, the settle that ends ACQUIRE is also confirmed by one div64 count, which must be within 1 of its window length. A bang-bang detector that slips cycles fast enough gives balanced windows, so without this count a wrong code could pass the gear criterion and raise the lock flag until the first count in MIDDLE or LOCKED. A count off by more sends the loop back to settle again. The count costs one window (about 7 µs) on a cold start and nothing on a wake, where the relock budget leaves no room for it and the run bound above keeps a slipping loop in ACQUIRE.

Once the step is known, a fine code at either end steps the coarse code by one and moves the fine code back by the learned step. A coarse step past code 0 or 63 goes to ERROR. In MIDDLE and LOCKED the div64 count runs continuously, and a window off its length by 2 or more goes to SEARCH. A window that spans a coarse step, or that began before the loop last left MIDDLE and LOCKED, is discarded.

With window_enable set, every shift from ACQUIRE to MIDDLE waits until the settled code has been checked against the code window. The codes are placed on one line in fine LSB, (63 − coarse) × step + fine, with the learned step. The limits for 147 and 153 MHz are interpolated linearly in the present temperature between T1 and T2, and each is widened by the margin. A code outside goes to ERROR, so the lock flag never rises. The check takes nine cycles on one multiplier.

## Standby and wake

STANDBY turns off bias_en, tail_en, amp_en and bank_en and presets the dividers. One cycle later the gated clock stops. The stby synchroniser, the gate's enable flop, the SPI port and the registers keep running on `clk_logic`. The gate is a flop on the falling edge of `clk_logic` followed by an AND gate, so it needs no latch and cannot clip a clock pulse.

The registers can be read and written in standby, so the radio can write the present temperature while the loop sleeps and the code-window check on wake uses it. The gated logic reads the registers as static values. STATUS and CODES come from the gated logic and are held while it sleeps, so a read in standby returns STANDBY and the held codes.

When stby falls, the clock restarts and WAKE turns the blocks on, the amplitude detector only for the length of WAKE. If the fine code sits nearer an end than the learned step, the coarse code moves by one and the fine code by the step, unless the coarse code is already at that end. After 8 cycles (0.1 µs) the dividers are released on a reference edge and the amplitude detector is read once, moving the tail code by at most one step. A stby during SEARCH aborts the search, and the wake then goes through START, since the codes are invalid. In BIAS and START the stby pin is not looked at.

## Registers

The SPI frame has 24 bits, MSB first: the write flag, a 7-bit address and 16 data bits. A read returns the register on spi_miso during the data phase. The pins are synchronised to the logic clock and miso changes up to four logic cycles after a falling sclk edge, so sclk must stay at or below 5 MHz. The registers return to their reset values while enable is low.

| address | register | bits | reset |
|---|---|---|---|
| 0x00 | STATUS (read only) | [3:0] state, [4] lock, [5] error, [6] codes_valid | |
| 0x01 | CODES (read only) | [13:8] coarse, [7:0] integer part of the integral | |
| 0x02 | learned coarse step (read only) | [7:0] fine LSB | 77 |
| 0x03 | CONTROL | [0] window_enable, [2:1] count window 128 × 2^n cycles | 0, n = 2 |
| 0x04 | acquisition step | [9:0] 1/256 LSB | 512 |
| 0x05 | middle step | [9:0] | 32 |
| 0x06 | low step | [9:0] | 1 |
| 0x07 | nominal coarse step | [7:0] fine LSB | 77 |
| 0x08 | TAIL_START | [3:0] | 4 |
| 0x09 | present temperature | [7:0] signed °C | 25 |
| 0x0A, 0x0B | T1, T2 | [7:0] signed °C | −40, 125 |
| 0x0C | code reaching 147 MHz at T1 | [13:8] coarse, [7:0] fine | 63, 0 |
| 0x0D | code reaching 153 MHz at T1 | | 0, 255 |
| 0x0E | code reaching 147 MHz at T2 | | 63, 0 |
| 0x0F | code reaching 153 MHz at T2 | | 0, 255 |
| 0x10 | window margin | [7:0] fine LSB | 16 |

The default count window of 512 cycles makes a search step about 7.1 µs with its settling, so the search takes about 43 µs, and a coarse step moves the count by about 1.2. With 1024 cycles the search and the confirming count alone take about 100 µs, more than the cold-lock budget. The count and its target use the length of the window that was measured, so a CONTROL write during a search cannot mismatch them.

## Clocks for timing

`clk_logic` is a divide-by-two of `ref_clk` from a flop on its falling edge, and `clk_core` is `clk_logic` through the gate. Both have the same edges, so the paths between the registers on `clk_logic` and the gated logic are ordinary single-cycle paths, with the gate's delay as clock skew. Paths from the reference domain into the logic are half a reference period, as are `preset_request` to `div_preset`. The div64 domain crosses only through synchronisers, and the count bus is stable for several cycles before the logic reads it, so those paths are false paths. The code-window multiplier is a single-cycle path.

## Simulation

The asynchronous resets are edge-sensitive in simulation. A testbench must drive enable from unknown to 0 after time zero (for example `#1 enable = 0`), otherwise the flops of the gated domain never see their reset, because `clk_logic` is held low by the reference-domain reset.

The tests (`tests/test_rtl.py`) build `pll_control` in Icarus, lint it with `verilator --lint-only -Wall` and synthesise it with Yosys (`read_slang`, `synth`, `check -assert`, no latches). The reset test `tests/cases/tb_control_reset.sv` holds enable low, then runs 2000 reference cycles after enable with the decisions, div64, two SPI frames and a standby request driven, drops enable again, and counts the output bits that are unknown. The same test runs on the netlist that Yosys synthesises, simulated on its own cell models. A copy of the RTL with `amp_en` left undriven must make that count nonzero. Short benches check the registers through the SPI port, the code-window limits at hand-computed points (margin, swapped trims, extrapolation, equal trims) the div64 count at lock, 1% fast, 5% slow and with div64 stopped, and the band search against a div64 whose rate follows the codes (inside the band, at both end codes, out of reach and with div64 stopped). The run bound is checked on the decision windows alone, with runs of 8 passing and runs of 9 and more flagged, a run that crosses a window edge counted in full, and a restart ending a run. The closed-loop behaviour is checked by the logic bench around the model.
