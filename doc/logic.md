# Loop logic

The logic top is `pll_control` in `rtl/`. It runs from the reference divided by two (`clk_logic`, 73.5 to 76.5 MHz), taken from a gated copy of the reference that stops in standby. The SPI port and the registers run on `spi_sclk`, and the logic reads a copy of the registers on its own clock. Two flops in the reference domain deserialise the decisions and release the dividers on a reference rising edge. The div64 count has its own clock domain. `pll_loop` is the open-loop wrapper used by the co-simulation benches, and it shares the integral path and the sigma-delta modulator (`integral_path`) with `pll_control`.

| module | role |
|---|---|
| `sequencer` | states of the Logic table, gears, learned coarse steps, predicted shift on wake, lock and loss of lock |
| `drift_table` | settled code against temperature, learned at every lock, and the predicted shift between two temperatures |
| `band_search` | binary search of the coarse code and the reach check at the end codes |
| `count_window`, `div64_counter` | div64 count over a window, crossed by a request and acknowledge handshake |
| `reference_watchdog` | reference-loss watchdog in the div64 domain |
| `integral_path` | integrator with 8 fraction bits and the first-order sigma-delta onto the fine code |
| `decision_windows` | imbalance over 32 and 128 decisions and the mean integral of each 32-decision window |
| `tail_trim` | tail code search against the amplitude detector, and the single step on wake |
| `code_window` | code-window check, interpolated between the trims at T1 and T2 |
| `spi_port`, `register_file` | mode-0 SPI port on spi_sclk, the registers, their copy in the logic and the status snapshot |
| `clock_gate`, `reset_sync`, `synchroniser`, `decision_deserialiser`, `clock_div2`, `coarse_decoder` | clocking and glue |

## Sequence

The enable pin is the reset. It clears every flop at once and is released through a two-flop synchroniser in each clock domain. The state number is readable in STATUS.

| state | number | outputs | exit |
|---|---|---|---|
| RESET | 0 | all off, dividers preset, codes invalid | next cycle |
| BIAS | 1 | bias_en | 383 cycles (at least 5 µs) |
| START | 2 | bias, tail, amplitude detector and bank on, fine at 128; the detector goes off on leaving START | tail code found, dividers released, then SEARCH; ERROR if no code fits |
| SEARCH | 3 | fine and proportional units parked | 6 steps and the reach check, then preset, release and ACQUIRE; ERROR if out of reach; STANDBY on stby |
| ACQUIRE | 4 | sel_acq, acquisition step | gear criterion (after a search also a count within 1 of its window), then MIDDLE on a reversal; SEARCH after 4096 decisions, ERROR the second time; RETURN on a stopped reference |
| MIDDLE | 5 | sel_low, middle step, codes valid | gear criterion and, with window_enable, a code inside the window, then LOCKED on a reversal (ERROR on a code outside); RETURN or SEARCH as LOCKED |
| LOCKED | 6 | sel_low, low step, lock flag after its criterion and a count in range | a stopped reference, a first count miss or the imbalance over 128 decisions (to RETURN), a second count miss (to SEARCH), fine saturation (to MIDDLE), stby |
| STANDBY | 7 | all off, dividers preset, codes held, temperature stored, clock stopped | stby low |
| WAKE | 8 | bias, tail, detector and bank on, tail code of the drift table restored, predicted shift applied | settled amplitude read after 17 cycles, dividers released, then ACQUIRE (START if the codes are invalid) |
| ERROR | 9 | all off, error flag, cause in STATUS | enable low |
| RETURN | 10 | blocks on, codes held, dividers preset for 4 cycles | release on a reference edge, then ACQUIRE |

In START the tail code begins at the TAIL_START register and moves one step every 64 cycles, up while amp_low is high and down while amp_high is high, until both are low. A change of direction means that one code reads low and the next reads high, so the sequence stops in ERROR, as it does at either end of the code range.

Both proportional units are parked during SEARCH (sel_acq and sel_low low), so each holds one half on and one off. The band search keeps the fine code at 128 and sets the coarse bits from the top, keeping a bit while the div64 count is above the window length. A result of 63 is measured again with the fine code at 0, and a result of 0 with the fine code at 255. If the reference is still out of reach there, the sequence goes to ERROR. Each step waits 16 cycles before its window. After the search the dividers are preset for 4 cycles and released on a reference edge.

## Loop

The integral steps come from the step registers in 1/256 fine LSB per decision. Every gear leaves only on a settled window of 32 decisions, with the imbalance within its limit (8 in ACQUIRE and MIDDLE) and no run of more than 8 equal decisions, and a run that began in the window before counts in full. ACQUIRE asks for two such windows in a row, MIDDLE for one. The shift is taken on the next decision reversal, with the integral loaded with the mean of the last window. MIDDLE entered from ACQUIRE inherits up to one acquisition step of phase (about 6 ps), which its small proportional unit takes up to 17 decisions to pull in. Its integral is therefore held until a decision reversal from its third cycle on, or 16 cycles, and its windows start when the hold ends. Without the hold the integral wound up on that phase, and the first one or two windows of MIDDLE failed the run bound (up to 102 decisions from ACQUIRE to LOCKED in the logic bench, 80 with the hold). In LOCKED the lock flag rises after one window with an imbalance of at most 12 and no long run, counted from entering LOCKED. The flag falls on loss of lock, on standby, on a stopped reference and on a coarse step from LOCKED, which passes through MIDDLE. The 4096-decision limit of ACQUIRE starts again when the second learning code is applied.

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

After a search, the settle that ends ACQUIRE is also confirmed by one div64 count, which must be within 1 of its window length. A bang-bang detector that slips cycles fast enough gives balanced windows, so without this count a wrong code could pass the gear criterion and raise the lock flag until the first count in MIDDLE or LOCKED. A count off by more sends the loop back to settle again. The count costs one window (about 7 µs) on a cold start. A wake has no room for it in the relock budget, so it is confirmed by the short window below, and the run bound above keeps a slipping loop in ACQUIRE. In MIDDLE and LOCKED the div64 count runs continuously. A window that spans a coarse step, or that began before the loop last left MIDDLE and LOCKED, is discarded. A window off its length by 2 or more is a miss. The first miss sends the loop to RETURN, because a reference stop too short for the watchdog (below) puts the count up to 4 off while the codes are still right. The fresh window after a miss is a full one, and a second miss goes to SEARCH. Only a full window within 1 of its length clears the miss. A loss of lock by the imbalance over 128 decisions also goes to RETURN, since a reference that resumes out of phase shows up there first.

Every path into LOCKED passes one count in range, so a reference at 75 or 100 MHz cannot raise the lock flag. With the reference at 75 MHz and the held codes, div32 runs at twice the reference and the decisions are balanced, so the gear criteria alone would pass it. After a search that count is the one that confirms the settle. On every other entry into ACQUIRE (a wake, RETURN) a short window of 64 logic cycles starts at once and must come within 2 of its length, which always refuses a reference more than 5% off. It ends about 1 µs after the release, inside the relock time. The lock flag rises only once such a count has passed and no miss is outstanding.

With window_enable set, the settled code of every ACQUIRE exit is checked against the code window. The check starts with the first settled window and runs beside the middle gear, and MIDDLE does not shift to LOCKED before its answer. A code outside goes to ERROR, so the lock flag never rises. The codes are placed on one line in fine LSB, the distance from coarse 63 and fine 0 summed over the transitions with the step of each kind. The limits for 147 and 153 MHz are interpolated linearly in the present temperature between T1 and T2, and each is widened by the margin. The check takes nine cycles on one multiplier.

## Stopped reference

The logic runs from the reference, so a stopped reference stops every logic flop while the oscillator and div64 run on. The watchdog therefore sits in the div64 domain. It watches a marker that toggles every 4 reference edges (bit 2 of a counter on `ref_core`), so div64 samples each level at least twice from 69 to 85 MHz. A flop toggling on every edge would be a 75 MHz square wave, which div64 samples at one level in lock, and a toggle on the logic clock aliases whenever the two edges swap order. After 8 div64 periods without a change of the synchronised marker the watchdog raises `reference_lost` and flips its event toggle. The lock output is the sequencer's flag gated by `reference_lost`, so the flag falls within about 107 to 133 ns of the first missing edge while the logic clock is stopped. The codes are held, because nothing in the logic is clocked.

When the reference returns, the event toggle reaches the logic through a two-flop synchroniser, and the logic acknowledges it on the next edge. The watchdog keeps `reference_lost` high until the acknowledge has come back and the marker has moved again, so the gated output cannot rise before the sequencer has dropped its own flag. The stop then takes the loop from ACQUIRE, MIDDLE or LOCKED to RETURN. RETURN presets the dividers for 4 cycles and releases them on a reference edge, as a wake does, and the loop re-enters ACQUIRE from its held codes with the integral held until the first reversal. A stop in SEARCH leaves the codes alone. The count window under way is void in either case (`count_window` closes it at once and reports `discarded` instead of `done`), and the band search measures its step again.

A stop with fewer than about 12 edges missing is not seen by the watchdog. In phase it puts the count 2 to 4 off, which the first-miss rule above absorbs. Half a reference period off, it leaves the loop out of phase, and the lock flag stays high until the imbalance over 128 decisions sends the loop to RETURN (0.9 to 1.5 µs in the logic bench).

Four stops without a judged window between them go to ERROR with the cause "reference". A reference at 10 MHz, for example, trips the watchdog at every marker period once the dividers run, so no search window is ever judged.

## Standby and wake

STANDBY turns off bias_en, tail_en, amp_en and bank_en and presets the dividers, and the sequencer stores the temperature register. In the next cycle `sleeping` rises, and if stby is still high the reference gate closes on the following falling edge of the reference. The gate is a flop on the falling edge of `ref_clk` followed by an AND gate, so it needs no latch and cannot clip a pulse. It stops `ref_core`, the divide-by-two, `clk_logic` and with them every flop of the logic, the reference-domain flops and the stby synchroniser included. Only the gate's own flop stays on the free-running reference. From stby rising to the gate closing takes up to 57 ns in the standby testbench, about four logic cycles.

The wake is level-sensitive. The gate's enable is `!(sleeping && stby)` with the stby pin itself, so the reference runs whenever stby is low, whatever the sequencer has seen. A stby pulse that ends before the gate closes leaves it open, and the synchroniser then takes STANDBY to WAKE. A pulse that ends just after it reopens the gate on the next falling reference edge. The gate's flop samples an asynchronous pin, so it is the one flop with a metastability hazard on the wake path. It has half a reference period (3.3 ns) to settle before the reference rises and the AND gate passes a pulse, and a late decision costs one reference period of wake time. The restart adds up to two reference periods (13 ns) before the first `clk_logic` edge.

In standby no clock net of the logic toggles. The SPI flops see spi_sclk only while the radio clocks it. After Yosys's generic synthesis, flattened, `pll_control` has 873 flops on `clk_core`, 151 on the copy clock (one edge per write), 9 on `ref_core`, 29 on div64, 204 on spi_sclk, one on the rise of spi_csn and the gate's flop on `ref_clk`, 1268 in all. On a free-running `clk_logic` the port and the registers would be 205 more flops clocked every cycle, about 0.39 to 0.55 mW by the kit Liberty's clock energy.

The registers can be read and written in standby, so the radio can write the present temperature while the loop sleeps. Writes made while asleep reach the logic's copy on the third logic edge after the restart. The stby synchroniser has the same depth on the same clock and the sequencer acts on it one edge later, so the copy is loaded one cycle before the first WAKE cycle and the wake and the code-window check use the new temperature. STATUS and CODES come from a snapshot that stops with the clock, so a read in standby returns STANDBY and the held codes.

When stby falls, the clock restarts and WAKE turns the blocks on, the amplitude detector only for the length of WAKE. In its first cycle WAKE restores the tail code that the drift table holds for the present temperature and adds the predicted shift (below) to the integral. Whatever leaves the fine range is carried into the coarse code by the step of each transition's kind, one coarse step a cycle, with the coarse and fine codes changing on the same edge. A carry stops at coarse 0 or 63 with the fine code at its end.

The amplitude detector is read once, through its synchroniser, 16 cycles after amp_en rises (209 ns at 76.5 MHz). Its trough hold needs 153 to 197 ns at slow and at the wcs resistor corner, and at tt amp_high still reads high 100 ns after the enable, so the earlier read at 104.6 ns could step the tail code down when it should hold. WAKE therefore lasts 17 cycles before the read, against 8 before. A read inside the window leaves the tail code alone. A read outside moves it by one code, and on the same edge the integral moves by the tail step (register 0x14) and the dividers are released on a reference edge. A higher tail code lowers the frequency, so the integral moves up with it. If that move leaves the fine range, it is carried first and the release follows. The 9 extra cycles add about 0.12 µs to every relock.

A stby during WAKE is taken in ACQUIRE, so the loop sleeps again with the shifted codes and the wake temperature stored. A stby during SEARCH aborts the search, and the wake then goes through START, since the codes are invalid. In BIAS and START the stby pin is not looked at.

While the dividers are preset every TSPC stage is held with its output low, and d2 runs free from the oscillator, so the chain ripples on the first d2 edge it takes after the release. The first div32 edge therefore comes a few oscillator cycles after the reference edge that released it, and where the release falls in the d2 period spreads it over two oscillator cycles. On the schematic that is 3 to 7 oscillator cycles over the corners (restart bench), about 0.6 to 1.5 ns, which ACQUIRE must pull in after every release. In the first cycles of ACQUIRE after a wake the integral is held and the proportional unit alone pulls that phase in, until the first decision reversal or 8 cycles, and the decision windows start when the hold ends. Without the hold the integral winds up on the restart phase and the first two windows fail.

### Tail code on wake

One tail code moves the oscillator by 5 to 18 MHz at the START codes on the schematic, 12 to 18 MHz at −40 °C and 5 to 6 MHz from 120 °C (design note "Oscillator drift from −40 to 140 °C at tt"). The detector's window holds two or three codes, so a wake after 40 °C can read outside and move the code. The drift table, learned at another tail code, does not hold that step. Every entry therefore keeps the tail code it was learned or filled at, and WAKE restores the code of the entry nearest the present temperature before it reads the detector.

The search chooses a different code at different temperatures, so the code-window trims at T1 and T2 are settled codes at two different tail codes. Test reads the tail code at each trim from STATUS and writes both to register 0x13. With those tail trims the fill is a staircase rather than the straight line: each entry takes the tail code interpolated between the two trims, rounded, and the line between the trims keeps only the fixed-code slope, with one tail step added at every code the interpolated tail code rises by. Without tail trims every entry takes the present tail code and the straight line, which then stands for the code the search would choose at each temperature.

A move from the restored code is served by the tail step when the entry was learned at a lock or filled as the staircase, because its position holds that very code. A move from an entry filled without tail trims is not served, since the position already stands for the code the search would choose, which is the one the move goes to. Without the tail trims a first wake at a new temperature therefore keeps up to a tail step of prediction error.

The tail step is a register trimmed at test, not learned. We tried learning it from the settled mean of the first ACQUIRE window after a served move, starting from the register and kept within a factor of two of it. The settled mean also carries the wake's own prediction error, which is of the same size as a tail step, and the two served moves of the logic bench measured 28 and 36 LSB against a model step of about 70 LSB (design note "Tail code on wake"). A learned step would have been worse than the register. The step varies with temperature as well (about 87 to 127 LSB at −40 °C and 36 to 43 LSB from 120 °C at coarse 32), so test should trim it at the middle of the temperature range, and the served moves keep an error of up to half a step at the ends.

### Drift prediction

The drift table holds the settled code, on the code line of the code window, at every 20 °C from −40 to 140 °C (10 entries of 18 bits). A temperature between entries reads the straight line between them, and one below −40 °C reads the −40 °C entry. The predicted shift is the table at the wake temperature less the table at the stored sleep temperature, clamped to ±510 fine LSB (two fine ranges). The steepest 40 °C of the drift measured at tt moves 35 MHz (80 to 120 °C), up to about 270 LSB at the low end of the band, so one fine range would cut it short. There is no shift when the temperature register was never written since enable, when it was not written before the loop went to sleep, when the table is not yet filled, or while the table is being updated.

At the first lock after enable the table is filled with the straight line through the code-window trims, at the mean of the 147 and 153 MHz codes at T1 and at T2, with the slope per degree from one serial division (25 cycles), or with the staircase of the tail trims. Every rise of the lock flag with a written temperature then refreshes the table from the settled mean of that window:

- The first lock after enable or after a search moves the whole table, keeping its shape, because the reference or the codes may have moved.
- A lock more than two fine ranges off the table does the same.
- Otherwise the entries on either side of the temperature move by the difference, so the table reads the settled code exactly there (at a grid temperature only that entry moves). The loop so learns the curve of its own drift where it has locked.

The entries that a lock refreshes also take its tail code and are marked learned.

The entries are positions on the code line with the steps learned at the time, so a refreshed step shifts the older entries by at most a few LSB.

## Registers

The SPI frame has 24 bits, MSB first: the write flag, a 7-bit address and 16 data bits. A read returns the register on spi_miso during the data phase. The port is clocked by spi_sclk itself. It shifts on rising edges, loads the reply on the falling edge that ends the address and shifts it out on the following falling edges, and a write takes effect on the 24th rising edge. The rise of csn closes a frame. A shorter frame writes nothing, a longer one writes once, and sclk edges while csn is high (for another device on the bus) are ignored. The registers return to their reset values while enable is low, and a frame that is in progress when enable rises writes nothing. The testbenches run sclk at 5, 6.25 and 20 MHz.

Two timing rules come from the crossings:

- csn must fall at least three logic cycles (41 ns) before the eighth falling edge of sclk, so that the status snapshot has stopped before the reply is loaded.
- Write frames must end at least four logic cycles (55 ns) apart, so that a copy is finished before the next write.

A 24-bit frame meets both at any sclk up to 100 MHz. The port's own paths are left to the timing of the flow.

| address | register | bits | reset |
|---|---|---|---|
| 0x00 | STATUS (read only) | [3:0] state, [4] lock, [5] error, [6] codes_valid, [9:7] error cause, [13:10] tail code | |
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
| 0x11 | none (reads 0, and a write changes nothing) | | |
| 0x12 | learned coarse steps of the b1 and cell kinds (read only) | [7:0] b1, [15:8] cell | 77, 77 |
| 0x13 | tail codes chosen at T1 and T2 | [3:0] at T1, [7:4] at T2 | 4, 4 (unused until written) |
| 0x14 | tail step | [7:0] fine LSB a tail code | 72 |

The error cause in STATUS is written with the error flag and kept until enable falls.

| cause | number | set by |
|---|---|---|
| none | 0 | no error |
| search failed | 1 | the band search out of reach, or ACQUIRE at its limit after a second search |
| end code reached | 2 | a coarse step past code 0 or 63 |
| code window | 3 | a settled code outside the code window |
| tail window | 4 | no tail code inside the amplitude window in START |
| reference | 5 | four reference stops without a judged count window |

A write to the temperature register (0x09) marks the temperature as known for the drift prediction until enable falls.

With the code-window registers at their reset values the window spans the whole band, so a reference between the specification's range and the bank's reach (about 138 to 147 and 153 to 160 MHz on the logic bench's tt tables) locks and the error flag stays low. The flag for such a reference needs the window trims, and they are taken at test. The part is locked at each trim temperature (T1 and T2) to a 147 MHz and to a 153 MHz reference, and CODES (0x01) is read once the lock flag is up. The four codes are stored with the radio, which writes them to 0x0C to 0x0F, with the margin and window_enable, after every enable, since the registers reset while enable is low.

The window margin must cover the drift curve's departure from the straight line through T1 and T2 as well as the trims' own error. At tt the measured curve leaves that line by up to 7.4 MHz at −20 °C, 64 LSB in the bank's smallest LSB, so the reset value of 16 LSB is too small there and a valid 147 or 153 MHz reference away from the trim temperatures ends in ERROR. Test must write the departure on top of the trims' own 16 LSB (81 at tt), and the margin is also the blind zone of the range check.

The default count window of 512 cycles makes a search step about 7.1 µs with its settling, so the search takes about 43 µs, and a coarse step moves the count by about 1.2. With 1024 cycles the search and the confirming count alone take about 100 µs, more than the cold-lock budget. The count and its target use the length of the window that was measured, so a CONTROL write during a search cannot mismatch them.

## Crossings

The registers live on spi_sclk, and the logic never reads them there. A write sets the flag `written` apart from the logic's `written_seen` on the same sclk edge as the register. Once the flag has passed a two-flop synchroniser, a clock gate passes one edge of `copy_clk`, which copies the whole register set into the logic, at least two logic cycles after the sclk edge. The set does not change again until the next write frame ends. The flag is set from `written_seen` rather than toggled, because two writes while the clock is stopped would cancel a toggle and leave the copy stale on wake.

The status words go the other way through a snapshot on the logic clock. It follows the logic while csn is high and holds from the second logic edge after csn falls, so the reply loaded at the end of the address is one consistent sample. It also holds while the clock is stopped. A frame that begins asleep and ends after a wake reads the state at sleep, because the sequencer cannot leave STANDBY before the csn synchroniser has caught up.

| signal | from | to | scheme |
|---|---|---|---|
| stby | pin | reference gate flop (`ref_clk` falling edge) | sampled directly, half a reference period to settle |
| stby | pin | `clk_core` | two-flop synchroniser |
| sleeping | `clk_core` | reference gate flop | same source, one reference period |
| enable | pin | spi_sclk and spi_csn flops | asynchronous reset, released without a synchroniser while no frame can write |
| written | spi_sclk | `clk_core` | two-flop synchroniser |
| control and trim registers | spi_sclk | `clk_core` (`copy_clk`) | held, copied on one gated edge after the flag is synchronised |
| written_seen | `clk_core` | spi_sclk | read only at the end of a write frame, and it changes only within four logic cycles of the previous one |
| spi_csn | pin | `clk_core` | two-flop synchroniser, stops the status snapshot |
| reference marker | `ref_core` | div64 | two-flop synchroniser, toggles every 4 reference edges |
| stop event | div64 | `clk_core` | toggle through a two-flop synchroniser, acknowledged on the next edge |
| stop acknowledge | `clk_core` | div64 | two-flop synchroniser, clears `reference_lost` at the next marker change |
| `reference_lost` | div64 | lock output | gates the sequencer's lock flag, which falls before it does |
| STATUS, CODES, learned step | `clk_core` | spi_sclk falling edge | snapshot held while csn is low and while the clock is stopped |
| end of frame (`ended`) | rise of spi_csn | spi_sclk | set by the SPI timing, csn high before the next first edge |
| first edge seen (`started`) | spi_sclk | rise of spi_csn | set by the SPI timing, csn rises after the last falling edge |

The decisions, `preset_request` and the div64 count cross as described under Clocks for timing, and the amplitude detector's outputs through a two-flop synchroniser.

## Clocks for timing

`ref_core` is `ref_clk` through the reference gate, `clk_logic` is its divide-by-two from a flop on the falling edge, and `clk_core` is `clk_logic` itself. `copy_clk` is `clk_core` through a second gate of the same kind. The paths among these clocks are ordinary synchronous paths with the gates' delay as clock skew. Paths from the reference domain into the logic are half a reference period, as are `preset_request` to `div_preset`, and `sleeping` to the reference gate's flop is one reference period. The div64 domain crosses only through synchronisers, and the count bus is stable for several cycles before the logic reads it, so those paths are false paths. The code-window multiplier, the code-line products of the code window and the drift table, and the drift table's two interpolations into the predicted shift are single-cycle paths.

spi_sclk is a clock on both edges, and the rise of spi_csn clocks one flop. The paths between them are bounded by the SPI timing and are false paths. The paths from the spi_sclk registers to the copy need a maximum delay of one logic cycle (13 ns), and the snapshot to the reply flops is held by the csn rule above. Every other path between spi_sclk and the logic goes through a synchroniser.

## Simulation

The asynchronous resets are edge-sensitive in simulation. A testbench must drive enable from unknown to 0 after time zero (for example `#1 enable = 0`), otherwise the flops of the gated domain never see their reset, because `clk_logic` is held low by the reference-domain reset.

The tests (`tests/test_rtl.py`) build `pll_control` in Icarus, lint it with `verilator --lint-only -Wall` and synthesise it with Yosys (`read_slang`, `synth`, `check -assert`, no latches). The reset test `tests/cases/tb_control_reset.sv` holds enable low, then runs 2600 reference cycles after enable with the decisions, div64, three SPI frames and a standby request driven (the second frame spans the entry into standby and the third the wake), drops enable again, and counts the output bits that are unknown. The same test runs on the netlist that Yosys synthesises, simulated on its own cell models. A copy of the RTL with `amp_en` left undriven must make that count nonzero. Short benches check the registers through the SPI port (reset values, write and read back, the copies in the logic, short and long frames, sclk edges for another device, 20 MHz frames, a frame under way as enable rises), the code-window limits at hand-computed points (margin, swapped trims, extrapolation, equal trims, steps of each kind), the drift table's shift and tail codes at hand-computed points (the straight line through the trims, clamping, a refreshed segment, whole moves after a search and after a far lock, steps of each kind, the staircase of the tail trims and the learned entries), the div64 count at lock, 1% fast, 5% slow, with div64 stopped and with a window spoiled by a stop, and the band search against a div64 whose rate follows the codes (inside the band, at both end codes, out of reach, with div64 stopped and with stops that spoil about one window in three). The run bound is checked on the decision windows alone, with runs of 8 passing and runs of 9 and more flagged, a run that crosses a window edge counted in full, and a restart ending a run. The closed-loop behaviour is checked by the logic bench around the model.

The standby testbench `tests/cases/tb_standby.sv` runs `pll_control` around the same model and is part of both the tests and the logic bench. Its cases are below. Every case also fails on a hang (stby low with enable high and no `clk_logic` edge for 8 reference cycles) or an unknown output. A copy of the RTL whose reference gate takes the synchronised stby must hang in it, and a copy whose write flag toggles must fail `spi_in_standby`.

| case | what is run | pass when |
|---|---|---|
| sleep_and_wake | 8 sleeps from lock at random phases | no edge on `ref_core`, `clk_logic`, `clk_core`, `copy_clk` or div64 over 200 reference cycles asleep, lock after each wake |
| stby_fall_at_gate_close | stby falls from 4 ns before to 4 ns after the gate's sampling edge, in 0.5 ns steps | the gate closes first in some cases and not in others, every case wakes, then lock |
| spi_while_running | STATUS, CODES and learned step read in lock, the middle step written with every bit flipped and written back | words match the logic, copy within 2 to 4 logic cycles and never mixed, lock kept |
| spi_in_standby | STATUS and CODES read asleep, temperature and margin written and read back asleep, then wake | no core clock edge, STANDBY and the held codes read, the first WAKE cycle sees the new temperature, lock |
| read_across_wake | a STATUS read that starts asleep with stby falling during the address | STANDBY read, lock |
| stby_pulse_at_RESET, stby_pulse_in_STATE | pulses from 1 ns to just under the longest entry into STANDBY, at random offsets and reference phases, around the release of enable and in BIAS, START, SEARCH, ACQUIRE, MIDDLE, LOCKED, WAKE and ERROR | each pulse ends awake with the logic clock running (BIAS after a pulse at RESET), and the loop locks after the pulses in SEARCH, ACQUIRE, MIDDLE, LOCKED and WAKE |
| stby_dip_in_STANDBY | low dips of the same widths while asleep, stby high again after | asleep again with no core clock edge, then a wake |
