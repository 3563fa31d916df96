# Coarse bank restore after a cell turns off

A cell that turns off starts with both floating nodes at ground, and they must rise by about k·A (0.4 to 0.5 V at tail code 4) before the followers stop conducting. The first cell took that charge from a 2 µA follower on the 5 kΩ gate rail and a 100 nA bleed, so it restored over about 100 ns. The cell now works as follows:

- The follower drains sit on `fol`, a wide NMOS source follower from vdd with its gate on `en` (0.57 V at tt) and 1.4 pF of cap_cmim. It is a threshold below vdd, so a follower never sees 1.26 V drain to source, and it is off in standby.
- The bleeds return to `sink`, an NMOS footer gated by `en`, so the floating nodes keep their charge in standby.
- Followers are 8 µm / 0.5 µm a unit (about 15 µA at a 0 V source) and bleeds 1 µm / 2 µm a unit (about 1 µA). The off-cell trough settles near 75 mV at tt.
- The followers stay connected in every state, and the pull-downs are weak (0.15 µm / 1 µm), so an on cell's nodes sit where the followers balance the pull-downs (about 90 mV at tt) and the followers hold the trough while a switch opens or closes.
- Each switch gate is fed through rhigh from its driver (about 15 kΩ for a 4-unit cell, scaled by 1/units), so the switch opens over about 1 ns and the followers lift the nodes as fast as their swing grows.
- The gate rail has 2.4 pF of cap_cmim and is fed by a divider of about 420 Ω and 4.3 kΩ of rppd, about 390 Ω of source impedance and 0.25 mA in lock. The lower leg has an NMOS footer on `en`, so in standby only the rail sink loads the rail and it sits about 5 mV below vdd.

## Results

The table below is the first form of the cell with the 8 kΩ rail, at tail code 4. The present figures are under "Restore at the logic's tail codes".

Restore testbench (`bench/bank_restore_tb.sp`), coarse code 27 to 28 at 30 ns, tail code 4, fine code 128, schematic. The restore time is the last 12-period window (stamped at its middle) more than 0.1 MHz from the settled step.

| corner | settled step | restore to 0.1 MHz | lowest node | highest node |
|---|---|---|---|---|
| tt | 12.30 MHz | 9.6 ns | −20.5 mV | 0.509 V |
| slow | 12.49 MHz | 14.8 ns | −24.4 mV | 0.635 V |
| fast | 11.21 MHz | 8.2 ns | −30.0 mV | 0.539 V |

The tt and fast runs ended at 45 ns. At slow a 45 ns run read 11.3 ns, which ran into the last 5 ns from which the settled step is taken, so the testbench flagged it and now runs to 50 ns. The slow row is the 50 ns run. The testbench also took its crossings from `meas` in these runs. It now finds them in a loop over the time points, because every `meas` result is printed as a `name = value` line.

Over the corners the off-cell trough settles at 56 to 103 mV, and k (node swing over tank swing) is 0.56 to 0.60, so at the largest swing the logic allows (A = 0.62 V) the node peak comes to about 0.75 to 0.85 V. That is an estimate from these runs at tail code 4, not a run at tail code 7. In standby (`en` low, tt, operating point) the bank draws 14.7 µA from vdd (the rail resistor and its sink), `fol` falls to 0 V and the on-cell gates hold at 1.086 V.

These restore times are upper bounds set partly by the measurement. Twelve-period windows carry about 0.1 MHz rms of solver noise (see below), the same as the criterion, so a single late window can set the figure. The slow corner's two runs (11.3 and 14.8 ns) differ mainly in that way. The testbench now also reads 24-period windows (about 0.04 MHz rms) and writes the offset trace to `restore_offset.txt` in its run folder.

The aim of 3 ns is not met. What remains after the nodes have settled is the tank amplitude. The switching cells pass through a lossy middle resistance while their gates ramp, and the differential swing dips by 35 mV at tt, 50 mV at slow and 29 mV at fast. It comes back with a time constant of about 2 ns, and the frequency follows it (at slow, −1.1 MHz at −10.6 mV and −0.3 MHz at −2.2 mV). The fine and prop bank bias nodes moved by at most 1.5 mV over the step, ripple included, with no slow recovery, so the loads' bias is not the cause.

## Gate rail and the slow tail

The restore testbench did not run on the design of 46348bb, because `cml_to_cmos` now instantiates `clock_rail` and the testbench did not include it. With the include added, the code 27 to 28 step at tail code 1 read a settled step of 12.53 MHz, 14.5 ns to 0.1 MHz and a lowest node of −58.4 mV (tt, schematic). A second run that also wrote the rail, `fol`, `vpin` and the switch gates showed the cause of the tail. The rail, then 8 kΩ into 2.4 pF, drooped 19 mV while th7's gate charged and had recovered only half of it 18 ns later. The frequency stayed 0.3 to 0.4 MHz below the value of the same step with an ideal rail for the whole of that time. `fol` and `vpin` moved by less than 6 mV and 1 mV.

Runs of the same step at tt with the rail replaced (schematic, same deck with the traces written):

| rail | droop | restore, 12 periods | restore, 24 periods | overshoot | lowest node |
|---|---|---|---|---|---|
| 8 kΩ from vdd, 12 µA sink (before) | 19 mV, τ about 20 ns | over 15 ns | 8.5 ns | 4.75 MHz | −59.6 mV |
| ideal source at 1.075 V | none | 12.7 ns | 6.2 ns | 5.01 MHz | |
| divider 830 Ω and 8.8 kΩ (0.13 mA) | 11 mV, τ about 3 ns | 14.8 ns | 12.9 ns | 5.15 MHz | −59.1 mV |
| divider 420 Ω and 4.3 kΩ (0.25 mA, kept) | 8 mV, τ about 1 ns | 13.1 ns | 6.6 ns | 4.89 MHz | −58.9 mV |

The kept divider brings the step within 0.05 MHz of its settled value about 6.6 ns after the code change in every twelve-period window, the same as the ideal rail. The twelve-period figure is then set by solver noise alone: windows scattered by up to ±0.09 MHz around the settled value out to the end of the run, so the testbench now also reads the restore from 24-period windows (two adjacent windows averaged, stamped at their common middle). The overshoot is the largest offset beyond the settled step in twelve-period windows. It stays within 0.3 MHz of the old rail's, so the make-before-break is no worse. The divider costs about 0.3 mW in lock.

Restore testbench with the kept divider, code 27 to 28, tail code 1, fine code 128, schematic:

| corner | settled step | restore, 12 periods | restore, 24 periods | overshoot | lowest node | highest node |
|---|---|---|---|---|---|---|
| tt | 12.46 MHz | 13.1 ns | 6.6 ns | 4.89 MHz | −58.9 mV | 0.687 V |
| slow | 12.88 MHz | 14.3 ns | 13.4 ns | 3.61 MHz | −37.4 mV | 0.615 V |
| fast | 11.41 MHz | 13.5 ns | 7.0 ns | 1.89 MHz | −67.9 mV | 0.721 V |

The tt row is the traced run, whose deck differed from the testbench only in the vectors it wrote. At slow the rail recovers as at tt, but the offset then approaches its settled value with a time constant of about 3 ns (1.3 MHz off 6 ns after the step, 0.2 MHz after 10 ns), which sets the figure. Its cause was not traced.

What remains after the rail is the amplitude dip of the switching cells (about 50 mV differential at tail code 1, back within 2 mV 3 ns after the step) together with the make-before-break overshoot, about 3.5 ns in all, which a 24-period window (5 ns) can only resolve about 6 ns after the step.

## Restore at the logic's tail codes

The restore testbench now runs at the tail code the logic chooses at each corner (`bench/corners/loop_codes.json`: 4, 7 and 4 at tt, slow and fast) and reads one restore figure from 24-period windows, whose solver noise is well under the criterion. The settled step is the mean of the windows inside the last 10 ns. A window is stamped at its middle, so even a step with no transient reads about 2.5 ns.

Code 27 to 28, fine code 128, schematic. The "present" rows are the design as it stands. The "fast close" rows are a change that was not kept: each line buffered and inverted on the rail, a PMOS pull-up (1 µm a unit) from the inverted line straight into the switch gate and an NMOS pull-down (0.5 µm a unit) through the same rhigh, so a switch closes in about 0.1 ns and opens over about 0.7 ns, and pull-downs of 0.15 µm / 0.5 µm with feet (0.5 µm / 0.13 µm a unit) switched by the buffered line.

| corner | tail code | design | settled step | restore | overshoot | lowest node | highest node |
|---|---|---|---|---|---|---|---|
| tt | 4 | present | 12.32 MHz | 6.84 ns | 2.38 MHz | −63.6 mV | 0.714 V |
| tt | 4 | fast close | 12.42 MHz | 6.43 ns | 7.24 MHz | −48.8 mV | 0.697 V |
| slow | 7 | present | 12.82 MHz | 11.05 ns | 2.29 MHz | −53.7 mV | 0.723 V |
| slow | 7 | fast close | 12.80 MHz | 10.62 ns | 6.31 MHz | −28.2 mV | 0.704 V |
| fast | 4 | present | 11.49 MHz | 5.25 ns | 0.73 MHz | −70.4 mV | 0.745 V |
| fast | 4 | fast close | 11.41 MHz | 7.90 ns | 6.42 MHz | −63.6 mV | 0.713 V |

The lowest node is on b0 and b1 within about 2 ns of the step, as they open. With the fast close the closing cell's nodes came within 2 mV of their on level 1.6 ns after the step at tt and 2.4 ns at slow, against 5.3 ns at tt in the present design. The other nodes the step moves settle as follows at slow, the worst corner (testbench traces, one-period averages):

| node | present, peak | present, within 1 mV | fast close, peak | fast close, within 1 mV |
|---|---|---|---|---|
| gate rail | 7.8 mV | 5.7 ns | 17.8 mV | 4.9 ns |
| `fol` | 6.5 mV | 4.8 ns | 5.4 mV | 6.0 ns |
| vpin | 1.0 mV | 4.7 ns | 1.5 mV | 3.5 ns |
| `sink` | 0.3 mV | never outside | 0.4 mV | never outside |

With the fast close the opening cells' nodes came within 2 mV of their off level (2 ns averages) 9.1 ns after the step at tt. At slow they read 17.9 ns, the same as th8's nodes, which do not switch, because the off level still follows the swing's start-up drift there.

The aim of a few nanoseconds is not met, and the fast close was not kept. It cut the restore by 0.4 ns at tt and slow and lifted the trough above −50 mV there, but it lengthened the restore at fast from 5.25 to 7.90 ns, left the trough at fast at −63.6 mV, and raised the overshoot at every corner. It removed the closing cell's share of the amplitude dip and its slow return, but two things remain. With the fast close the closing switch shorts its cell about a nanosecond before b0 and b1 have opened, so the frequency falls by four more units meanwhile and the overshoot grew to 6 to 7 MHz. b0 and b1 still pass their lossy middle while they open, and the swing they take away returns over about 4 ns at slow, where the frequency moves about 0.1 MHz per millivolt of swing. The next step is to delay the closing edge until the opening gates have fallen below threshold, so the two cells never short the tank together, and to read how much of the remaining tail then belongs to the opening ramp.

## Failures met

The runs in the first four subsections used a shortened copy of the restore testbench: one run of 42 ns with the step at 30 ns, read in twelve- and 24-period windows against a straight line fitted to the 10 ns before the step (slow, tail code 7, schematic). Its figures compare designs with each other and are not restore figures. It read 8.23 ns in 24-period windows on the unchanged design, against 11.05 ns in the testbench.

### The closing switch makes the amplitude dip

On the unchanged design the differential swing fell from 1989 to 1836 mV peak to peak 1.9 ns after the step and came back over about 5 ns, and the frequency followed it (2.4 MHz low at 3 ns in twelve-period windows). With b0 and b1 held on, so that th7 only closed, the swing fell to 1827 mV at the same time. The closing cell makes the dip. Its nodes sit at the off level (0.39 V) while the gate rises through rhigh, so the switch first conducts only at the troughs and then, fully on, still sees about a third of its gate overdrive until the pull-downs bring the nodes down. The fast close in "Restore at the logic's tail codes" was aimed at it.

### Wider pull-downs alone do not speed the restore

Pull-downs of 0.45 µm / 1 µm brought the closing cell's nodes within 122 mV of their on level 2.5 ns after the step instead of 195 mV, but the restore stayed at 8.24 ns in 24-period windows and the swing still fell to 1868 mV, because the slow gate ramp still held the switch in its lossy middle. The wider drain also adds junction on the floating nodes, so the fast close kept their width and shortened them to 0.5 µm instead.

### Stronger followers and bleeds move the step

Followers of 16 µm and bleeds of 2 µm a unit, with xmfol and the sink doubled, `fol` on 42 µm by 42 µm of cap_cmim and the pull-down feet on the line, raised the lowest node from −53 to +22 mV and cut the dip to 106 mV, but the restore stayed at 8.19 ns and the step fell from 13.4 to 10.8 MHz. The followers' source junctions add to the floating nodes' capacitance to ground, which lowers the node swing and raises the off capacitance of every cell, so the bank's range would move. The change was not kept.

### Pull-down strength against the trough at fast

With the fast pull-up and pull-downs of 0.45 µm / 1 µm the on level at fast fell to 39 mV, and b0's and b1's nodes reached −63 mV when they opened (shortened testbench at fast, tail code 4). The feet on the line raised that to −52 mV. A cell that opens from a lower on level starts its swing lower, so the fast close set them to twice the old current (0.15 µm / 0.5 µm) rather than three times. The testbench then still read −63.6 mV at fast. With the feet, a 0.5 ns opening ramp (rhigh of 3.5 µm for a 4-unit cell) read 8.04 ns at slow, the same as the 0.7 ns ramp without them, so the fast close kept 0.7 ns for its trough margin.

### Weaker bleeds raise the trough but slow the restore

The turn-off trough at tail code 1 is on the b0 and b1 nodes within the first nanosecond, where the swing grows faster than the followers lift the nodes. Longer bleeds raise the pin level and the on-state level of the nodes (rail divider kept, tt, schematic):

| bleed | lowest node | restore, 24 periods | overshoot |
|---|---|---|---|
| 1 µm / 2 µm (kept) | −58.9 mV | 6.6 ns | 4.89 MHz |
| 1 µm / 4 µm | −53.1 mV | 15.2 ns | 4.97 MHz |
| 1 µm / 8 µm | −40.5 mV | 11.2 ns | 5.98 MHz |

The nodes of the cells that turn off then settle more slowly, and the overshoot grows, so the bleeds stay at 1 µm / 2 µm and the trough stays open at −58.9 mV (tt, tail code 1).


### Trough set by the switch edge, not by the followers

With the driver's own edge on the switch gate, stronger followers on their own supply did not help. The switch opens within a cycle, so the nodes swing around ground and the trough reaches −k·A before any follower can deliver the charge. We measured −0.281 V with the first cell and −0.279 V with 2 µm / 0.25 µm followers and 1 µA bleeds (restore testbench in its first form, tt, schematic). The fix is the rhigh ramp on each switch gate.

### Short followers carry less current

A DC operating point at tt with the pinning diode at 2 µA gave these follower currents at a 0 V source and 0.63 V drain (schematic):

| follower | current |
|---|---|
| 2 µm / 0.13 µm | 0.28 µA |
| 2 µm / 0.25 µm | 2.25 µA |
| 2 µm / 0.5 µm | 3.86 µA |
| 2 µm / 1 µm | 3.34 µA |

The halo implants raise the threshold at short lengths, so a 0.25 µm follower sized for 8 times the diode's W/L gave about 2 times. With 1 µA of bleed the off-cell trough settled at −20 mV and dipped to −71 mV while a cell opened (tt). The followers are now 0.5 µm long and 8 µm wide a unit.

### Make-before-break with a slow ramp

With about 50 kΩ (a 2.7 ns gate time constant) the thermometer cell's switch closes as its gate rises past about 0.4 V, well before b0 and b1 open on their way down. The frequency swung to 26 MHz below its settled value 3 ns after the step, and the whole step took more than 12 ns (tt). A time constant near 0.7 ns keeps the overshoot to about 6 MHz in twelve-period windows and the trough at −20 mV (tt). At 0.4 ns the trough fell to −35 mV with no faster restore, because the amplitude dip sets the tail.

### Gate rail droop

Each ramp draws its gate charge from the rail. With the first 0.6 pF the rail dropped 44 mV and the on switches lost gate drive, which deepened the amplitude dip (32 mV against 29 mV) and slowed its recovery. With 2.4 pF it drops 20 mV at tt, 17 mV at slow and 23 mV at fast. On 8 kΩ it then took about 20 ns to recover, which set the tail of the restore until the rail moved onto the divider.

### Solver noise and start-up drift in the measurement

Trap with its time step under truncation-error control (median 1.5 ps under the 4.2 ps cap) gives 0.22 to 0.25 MHz rms on four-period frequencies, 0.1 MHz on twelve periods and 0.04 MHz on 24 (tt, 20 to 30 ns, two runs). The oscillator also still drifts by 0.02 to 0.03 MHz/ns at 30 ns as its amplitude settles from start-up. Four-period windows against a value read at the end of the run therefore cannot resolve 0.1 MHz. The testbench now runs the deck twice, with and without the step, takes twelve-period windows, and reads the step run against a straight-line fit of the reference run after the step. The two runs agree exactly before the step, and the testbench checks that.
