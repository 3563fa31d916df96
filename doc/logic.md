# Loop logic

The logic top is `pll_control` in `rtl/`. It runs from the reference divided by two (`clk_logic`, 73.5 to 76.5 MHz). The SPI port and the registers run on `clk_logic` itself, and the rest of the logic on a gated copy that stops in standby. Two flops in the reference domain deserialise the decisions and release the dividers on a reference rising edge. The div64 count has its own clock domain. `pll_loop` is the open-loop wrapper used by the co-simulation benches, and it shares the integral path and the sigma-delta modulator (`integral_path`) with `pll_control`.

| module | role |
|---|---|
| `sequencer` | states of the Logic table, gears, learned coarse steps, predicted shift on wake, lock and loss of lock |
| `drift_table` | settled code against temperature, learned at every lock, and the predicted shift between two temperatures |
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
| MIDDLE | 5 | sel_low, middle step, codes valid | gear criterion and, with window_enable, a code inside the window, then LOCKED on a reversal (ERROR on a code outside) |
| LOCKED | 6 | sel_low, low step, lock flag after its criterion | loss of lock, fine saturation (to MIDDLE), stby |
| STANDBY | 7 | all off, dividers preset, codes held, temperature stored, clock stopped | stby low |
| WAKE | 8 | bias, tail, detector and bank on, predicted shift applied | amplitude read, dividers released, then ACQUIRE (START if the codes are invalid) |
| ERROR | 9 | all off, error flag | enable low |

In START the tail code begins at the TAIL_START register and moves one step every 64 cycles, up while amp_low is high and down while amp_high is high, until both are low. A change of direction means that one code reads low and the next reads high, so the sequence stops in ERROR, as it does at either end of the code range.

Both proportional units are parked during SEARCH (sel_acq and sel_low low), so each holds one half on and one off. The band search keeps the fine code at 128 and sets the coarse bits from the top, keeping a bit while the div64 count is above the window length. A result of 63 is measured again with the fine code at 0, and a result of 0 with the fine code at 255. If the reference is still out of reach there, the sequence goes to ERROR. Each step waits 16 cycles before its window. After the search the dividers are preset for 4 cycles and released on a reference edge.

## Loop

The integral steps come from the step registers in 1/256 fine LSB per decision. Every gear leaves only on a settled window of 32 decisions, with the imbalance within its limit (8 in ACQUIRE and MIDDLE) and no run of more than 8 equal decisions, and a run that began in the window before counts in full. ACQUIRE asks for two such windows in a row, MIDDLE for one. The shift is taken on the next decision reversal, with the integral loaded with the mean of the last window. In LOCKED the lock flag rises after one window with an imbalance of at most 12 and no long run, counted from entering LOCKED. The flag falls on loss of lock, on standby and on a coarse step from LOCKED, which passes through MIDDLE. The 4096-decision limit of ACQUIRE starts again when the second learning code is applied.

The run bound is what tells a locked loop from one that slips cycles, because the imbalance alone cannot:

- A loop that is off by Δ at the oscillator slips one reference cycle every 32·f_ref/Δ decisions, in runs of about 16·f_ref/Δ up and as many down, so a 32-decision window can be balanced. The runs are longer than 8 for every Δ below about 290 MHz (16 × 147 MHz / 8). That covers a reference step across the whole 147 to 153 MHz range (192 MHz at the oscillator) with 40 °C of drift asleep on top.
- A settled loop reverses within the detector's latency of a few decisions in every gear. In ACQUIRE and MIDDLE the bound also rejects windows in which a pull-in is still ending, whose mean is not yet settled. In MIDDLE that is usually the first window, while the small proportional unit takes over the phase of the acquisition limit cycle.

A loop that slips after a wake therefore stays in ACQUIRE until its 4096-decision limit and then searches again.

### Coarse steps

The coarse and fine codes of a coarse step change on the same logic edge. The sequencer registers the new coarse code together with the integral load, and the bank lines follow the coarse code one cycle later (`coarse_line`), on the edge at which the integral takes its new value.

The bank has three kinds of transition between neighbouring codes, named by the lower code of the pair: b0 turning on (codes 4n and 4n + 2), b1 replacing b0 (4n + 1) and a thermometer cell replacing both (4n + 3). Their steps differ by about a quarter (about 68, 73 and 86 fine LSB at tt in the model bench's tuning record), so one step is learned for each kind.

After every SEARCH one step is learned in ACQUIRE. The loop settles at the search result, the coarse code moves by one with the fine code moved by the nominal step (register 0x07), and the loop settles again. The step is the difference of the two settled means, rounded and limited to half and twice the nominal step. It is kept for its kind, and the other two kinds start from it scaled by the bank's ratios (b1 1.070 and a cell 1.258 times b0 in 1/256, which the tuning records give at tt, slow and fast within 0.5%). We move the coarse code towards the side where the fine code has room (up when the settled fine code is below 128), so that the second code does not saturate. If it saturates all the same, the first code is restored and the nominal step is used for every kind. A search result more than a fine range away shows as a whole window at a fine end during the first settle, and the coarse code then steps by one on the nominal step.

Once the steps are known, a fine code at either end steps the coarse code by one and moves the fine code back by the step of that transition's kind. A step taken in MIDDLE or LOCKED keeps the integral from just before the step, and the next settled exit (MIDDLE to LOCKED, or ACQUIRE to MIDDLE if the loop fell back to ACQUIRE) replaces the step of that kind with the difference between it and the settled mean. A coarse step in ACQUIRE, a search and a wake drop a pending refresh. A coarse step past code 0 or 63 goes to ERROR.

### Counts and the code window

After a search, the settle that ends ACQUIRE is also confirmed by one div64 count, which must be within 1 of its window length. A bang-bang detector that slips cycles fast enough gives balanced windows, so without this count a wrong code could pass the gear criterion and raise the lock flag until the first count in MIDDLE or LOCKED. A count off by more sends the loop back to settle again. The count costs one window (about 7 µs) on a cold start and nothing on a wake, where the relock budget leaves no room for it and the run bound above keeps a slipping loop in ACQUIRE. In MIDDLE and LOCKED the div64 count runs continuously, and a window off its length by 2 or more goes to SEARCH. A window that spans a coarse step, or that began before the loop last left MIDDLE and LOCKED, is discarded.

With window_enable set, the settled code of every ACQUIRE exit is checked against the code window. The check starts with the first settled window and runs beside the middle gear, and MIDDLE does not shift to LOCKED before its answer. A code outside goes to ERROR, so the lock flag never rises. The codes are placed on one line in fine LSB, the distance from coarse 63 and fine 0 summed over the transitions with the step of each kind. The limits for 147 and 153 MHz are interpolated linearly in the present temperature between T1 and T2, and each is widened by the margin. The check takes nine cycles on one multiplier.

## Standby and wake

STANDBY turns off bias_en, tail_en, amp_en and bank_en and presets the dividers, and the sequencer stores the temperature register. One cycle later the gated clock stops. The stby synchroniser, the gate's enable flop, the SPI port and the registers keep running on `clk_logic`. The gate is a flop on the falling edge of `clk_logic` followed by an AND gate, so it needs no latch and cannot clip a clock pulse.

The registers can be read and written in standby, so the radio can write the present temperature while the loop sleeps. The gated logic reads the registers as static values. STATUS and CODES come from the gated logic and are held while it sleeps, so a read in standby returns STANDBY and the held codes.

When stby falls, the clock restarts and WAKE turns the blocks on, the amplitude detector only for the length of WAKE. In its first cycle WAKE adds the predicted shift (below) to the integral. Whatever leaves the fine range is carried into the coarse code by the step of each transition's kind, one coarse step a cycle, with the coarse and fine codes changing on the same edge. A carry stops at coarse 0 or 63 with the fine code at its end. After 8 cycles (0.1 µs), and once the carry has ended, the dividers are released on a reference edge from their preset state and the amplitude detector is read once, moving the tail code by at most one step. A stby during WAKE is taken in ACQUIRE, so the loop sleeps again with the shifted codes and the wake temperature stored. A stby during SEARCH aborts the search, and the wake then goes through START, since the codes are invalid. In BIAS and START the stby pin is not looked at.

The oscillator restarts from rest, so its first edge can fall anywhere within one oscillator cycle (±104 ps at 4.8 GHz) whatever the preset state. In the first cycles of ACQUIRE after a wake the integral is held and the proportional unit alone pulls that phase in, until the first decision reversal or 8 cycles, and the decision windows start when the hold ends. Without the hold the integral winds up on the restart phase and the first two windows fail.

### Drift prediction

The drift table holds the settled code, on the code line of the code window, at every 20 °C from −40 to 140 °C (10 entries of 18 bits). A temperature between entries reads the straight line between them, and one below −40 °C reads the −40 °C entry. The predicted shift is the table at the wake temperature less the table at the stored sleep temperature, clamped to ±255 fine LSB. There is no shift when the temperature register was never written since enable, when it was not written before the loop went to sleep, when the table is not yet filled, or while the table is being updated.

At the first lock after enable the table is filled with the straight line through the code-window trims, at the mean of the 147 and 153 MHz codes at T1 and at T2, with the slope per degree from one serial division (25 cycles). Every rise of the lock flag with a written temperature then refreshes the table from the settled mean of that window:

- The first lock after enable or after a search moves the whole table, keeping its shape, because the reference or the codes may have moved.
- A lock more than two fine ranges off the table does the same.
- Otherwise the entries on either side of the temperature move by the difference, so the table reads the settled code exactly there (at a grid temperature only that entry moves). The loop so learns the curve of its own drift where it has locked.

The entries are positions on the code line with the steps learned at the time, so a refreshed step shifts the older entries by at most a few LSB.

## Registers

The SPI frame has 24 bits, MSB first: the write flag, a 7-bit address and 16 data bits. A read returns the register on spi_miso during the data phase. The pins are synchronised to the logic clock and miso changes up to four logic cycles after a falling sclk edge, so sclk must stay at or below 5 MHz. The registers return to their reset values while enable is low.

| address | register | bits | reset |
|---|---|---|---|
| 0x00 | STATUS (read only) | [3:0] state, [4] lock, [5] error, [6] codes_valid | |
| 0x01 | CODES (read only) | [13:8] coarse, [7:0] integer part of the integral | |
| 0x02 | learned coarse step of the b0 kind (read only) | [7:0] fine LSB | 77 |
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
| 0x11 | divider preset state | [4:0] oscillator cycles | 2 |
| 0x12 | learned coarse steps of the b1 and cell kinds (read only) | [7:0] b1, [15:8] cell | 77, 77 |

The divider preset state (`div_preset_state`) is the count of oscillator cycles the dividers stand at while preset, so that their first div32 edge after the release comes that many cycles early and cancels the release path's restart delay. It is trimmed to the delay times the oscillator frequency, rounded, which leaves the first edge within half an oscillator cycle of its reference edge. The reset value of 2 fits the present estimate of 0.5 ns at 4.8 GHz. A write to the temperature register (0x09) also marks the temperature as known for the drift prediction until enable falls.

The default count window of 512 cycles makes a search step about 7.1 µs with its settling, so the search takes about 43 µs, and a coarse step moves the count by about 1.2. With 1024 cycles the search and the confirming count alone take about 100 µs, more than the cold-lock budget. The count and its target use the length of the window that was measured, so a CONTROL write during a search cannot mismatch them.

## Clocks for timing

`clk_logic` is a divide-by-two of `ref_clk` from a flop on its falling edge, and `clk_core` is `clk_logic` through the gate. Both have the same edges, so the paths between the registers on `clk_logic` and the gated logic are ordinary single-cycle paths, with the gate's delay as clock skew. Paths from the reference domain into the logic are half a reference period, as are `preset_request` to `div_preset`. The div64 domain crosses only through synchronisers, and the count bus is stable for several cycles before the logic reads it, so those paths are false paths. The code-window multiplier, the code-line products of the code window and the drift table, and the drift table's two interpolations into the predicted shift are single-cycle paths.

## Simulation

The asynchronous resets are edge-sensitive in simulation. A testbench must drive enable from unknown to 0 after time zero (for example `#1 enable = 0`), otherwise the flops of the gated domain never see their reset, because `clk_logic` is held low by the reference-domain reset.

The tests (`tests/test_rtl.py`) build `pll_control` in Icarus, lint it with `verilator --lint-only -Wall` and synthesise it with Yosys (`read_slang`, `synth`, `check -assert`, no latches). The reset test `tests/cases/tb_control_reset.sv` holds enable low, then runs 2000 reference cycles after enable with the decisions, div64, two SPI frames and a standby request driven, drops enable again, and counts the output bits that are unknown. The same test runs on the netlist that Yosys synthesises, simulated on its own cell models. A copy of the RTL with `amp_en` left undriven must make that count nonzero. Short benches check the registers through the SPI port, the code-window limits at hand-computed points (margin, swapped trims, extrapolation, equal trims, steps of each kind), the drift table's shift at hand-computed points (the straight line through the trims, clamping, a refreshed segment, whole moves after a search and after a far lock, steps of each kind) the div64 count at lock, 1% fast, 5% slow and with div64 stopped, and the band search against a div64 whose rate follows the codes (inside the band, at both end codes, out of reach and with div64 stopped). The run bound is checked on the decision windows alone, with runs of 8 passing and runs of 9 and more flagged, a run that crosses a window edge counted in full, and a restart ending a run. The closed-loop behaviour is checked by the logic bench around the model.
