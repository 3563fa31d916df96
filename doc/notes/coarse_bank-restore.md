# Coarse bank restore after a cell turns off

A cell that turns off starts with both floating nodes at ground, and they must rise by about k·A (0.4 to 0.5 V at tail code 4) before the followers stop conducting. The first cell took that charge from a 2 µA follower on the 5 kΩ gate rail and a 100 nA bleed, so it restored over about 100 ns. The cell now works as follows:

- The follower drains sit on `fol`, a wide NMOS source follower from vdd with its gate on `en` (0.57 V at tt) and 1.4 pF of cap_cmim. It is a threshold below vdd, so a follower never sees 1.26 V drain to source, and it is off in standby.
- The bleeds return to `sink`, an NMOS footer gated by `en`, so the floating nodes keep their charge in standby.
- Followers are 8 µm / 0.5 µm a unit (about 15 µA at a 0 V source) and bleeds 1 µm / 2 µm a unit (about 1 µA). The off-cell trough settles near 75 mV at tt.
- The followers stay connected in every state, and the pull-downs are weak (0.15 µm / 1 µm), so an on cell's nodes sit where the followers balance the pull-downs (about 90 mV at tt) and the followers hold the trough while a switch opens or closes.
- Each switch gate is fed through rhigh from its driver (about 15 kΩ for a 4-unit cell, scaled by 1/units), so the switch opens over about 1 ns and the followers lift the nodes as fast as their swing grows.
- The gate rail has 2.4 pF of cap_cmim and about 8 kΩ from vdd. It no longer feeds the followers, so its only load is the rail sink and the drivers.

## Results

Restore testbench (`bench/bank_restore_tb.sp`), coarse code 27 to 28 at 30 ns, tail code 4, fine code 128, schematic. The restore time is the last 12-period window (stamped at its middle) more than 0.1 MHz from the settled step.

| corner | settled step | restore to 0.1 MHz | lowest node | highest node |
|---|---|---|---|---|
| tt | 12.30 MHz | 9.6 ns | −20.5 mV | 0.509 V |
| slow | 12.49 MHz | 14.8 ns | −24.4 mV | 0.635 V |
| fast | 11.21 MHz | 8.2 ns | −30.0 mV | 0.539 V |

The tt and fast runs ended at 45 ns. At slow a 45 ns run read 11.3 ns, which ran into the last 5 ns from which the settled step is taken, so the testbench flagged it and now runs to 50 ns. The slow row is the 50 ns run. The testbench also took its crossings from `meas` in these runs. It now finds them in a loop over the time points, because every `meas` result is printed as a `name = value` line.

Over the corners the off-cell trough settles at 56 to 103 mV, and k (node swing over tank swing) is 0.56 to 0.60, so at the largest swing the logic allows (A = 0.62 V) the node peak comes to about 0.75 to 0.85 V. That is an estimate from these runs at tail code 4, not a run at tail code 7. In standby (`en` low, tt, operating point) the bank draws 14.7 µA from vdd (the rail resistor and its sink), `fol` falls to 0 V and the on-cell gates hold at 1.086 V.

These restore times are upper bounds set partly by the measurement. Twelve-period windows carry about 0.1 MHz rms of solver noise (see below), the same as the criterion, so a single late window can set the figure. The slow corner's two runs (11.3 and 14.8 ns) differ mainly in that way. Twenty-four-period windows (about 0.04 MHz rms) or a smaller tmax would resolve it, and the offset trace should be printed when the testbench is next changed.

The aim of 3 ns is not met. What remains after the nodes have settled is the tank amplitude. The switching cells pass through a lossy middle resistance while their gates ramp, and the differential swing dips by 35 mV at tt, 50 mV at slow and 29 mV at fast. It comes back with a time constant of about 2 ns, and the frequency follows it (at slow, −1.1 MHz at −10.6 mV and −0.3 MHz at −2.2 mV). The fine and prop bank bias nodes moved by at most 1.5 mV over the step, ripple included, with no slow recovery, so the loads' bias is not the cause.

## Failures met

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

Each ramp draws its gate charge from the rail. With the first 0.6 pF the rail dropped 44 mV and the on switches lost gate drive, which deepened the amplitude dip (32 mV against 29 mV) and slowed its recovery. With 2.4 pF it drops 20 mV at tt, 17 mV at slow and 23 mV at fast.

### Solver noise and start-up drift in the measurement

Trap with its time step under truncation-error control (median 1.5 ps under the 4.2 ps cap) gives 0.22 to 0.25 MHz rms on four-period frequencies, 0.1 MHz on twelve periods and 0.04 MHz on 24 (tt, 20 to 30 ns, two runs). The oscillator also still drifts by 0.02 to 0.03 MHz/ns at 30 ns as its amplitude settles from start-up. Four-period windows against a value read at the end of the run therefore cannot resolve 0.1 MHz. The testbench now runs the deck twice, with and without the step, takes twelve-period windows, and reads the step run against a straight-line fit of the reference run after the step. The two runs agree exactly before the step, and the testbench checks that.
