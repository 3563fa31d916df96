Design review
=============

The plan was broken against concrete cases worked by hand and with small phase-domain models: headroom, range,
stability and start-up at the worst corner, the logic's sequences, and the CPU time of the longest run. No circuit
was simulated for the review itself. Each fault below came with a failing case, and the plan was fixed before
design work. A second pass over the plan added cases C1 to C5. A second round on the first transistor blocks, with
measured cases, added R11 to R21, a third round on the loop locked at typical added R22 to R34, and a fourth round
on the loop locked at every corner added R35 to R47. R48 and R49 came from the dividers' runs at the crossings of
the specification's ranges and at their release. Where the test or run that covers a case is not built yet, the
case stands in ``signoff/pending`` under the part that will carry it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Wake with no drift needs 2×64 decisions to leave acquisition and 4×64 to the lock flag, 2.6 µs at 147 MHz,
       and 3 to 4.8 µs with 10 MHz of drift and a divider restart offset, against 2 µs.
     - breaks relock
     - Own wake path: bias gate nodes held, tail back in 0.1 µs, dividers released on a reference edge (their
       preset state withdrawn by R49), 32-decision windows, acquisition then middle then low gear, lock flag
       after 2×32 decisions. Drift over 40 °C measured at each corner and budgeted at 10 MHz.
     - pending: model relock runs and the logic bench count from wake to flag (``standby``, ``model_bench``)
   * - R2
     - Low-gear steps of ±0.25 MHz against 0.5 ps of detector jitter give 22 to 35 MHz of bandwidth, and a 0.3 MHz
       fine LSB adds 5 to 9 dB of peaking near 5 MHz.
     - breaks bandwidth
     - Low-gear unit of 0.25 MHz between its states, 8-bit fine bank of about 0.15 MHz, integral fraction dithered
       by a first-order ΣΔ at 75 MHz, gains in registers. Bandwidth taken with noise from the reference-to-output
       transfer.
     - ΣΔ and integral steps: ``tests/test_rtl.py``; bandwidth: pending (``model_bench``)
   * - R3
     - A 200k-step transistor run is 125 reference cycles, still 11 to 40 ps off after a 60 ps step, yet passes a
       32-cycle wander test; trap shifts the tank by 0.13% at 50 steps a cycle, so codes from another deck are MHz
       off; an honest settling run costs about 45 minutes a corner.
     - false lock rows, CI time
     - Two runs: a settling run with behavioural oscillator and dividers that ends 32 cycles after the first zero
       crossing and fails if none comes, and a transistor run of ten closed cycles from ±10 ps, preset from a
       free-running count on the same deck. Every deck that feeds another uses trap at T/50.
     - bench ``loop`` (rows ``lock_typical``, ``lock_typical_transistors``, ``lock``, ``lock_transistors``) and its
       printed ``deck_agreement_mhz``; the planted fault ``detector_inputs_swapped`` is written but not yet run in
       CI (pending)
   * - R4
     - A harmonic state-variable oscillator under trap at 100 steps a cycle runs 330 ppm off and adds about
       0.46 ps a cycle of false jitter.
     - dishonest jitter and bandwidth
     - Phase-domain model: the phase is the integral of a piecewise-constant frequency, which trap integrates
       exactly, and the output is a function of that phase.
     - ``tests/test_model.py`` (mean frequency within 10 ppm and period spread under 0.02 ps at T/50 and T/200)
   * - R5
     - At the fast corner an 8 mA tail gives 0.85 V of swing, and with picoamp leakage the off cell's follower
       lets the node minimum ride to 0.3 V, so the peak reaches 1.7 V.
     - breaks floating node high
     - A 100 nA bleed sink per floating node from the pinning mirror, and a largest tail code that keeps the swing
       at or below 0.62 V.
     - pending: pinning bench on the extracted bank with mismatch (``pinning_bench``)
   * - R6
     - A coupling capacitor removes DC but not swing, so a varactor gate biased at 0.63 V with 0.9 V of swing sees
       1.53 V, and a CML input device sees −1.37 V gate to drain.
     - breaks oxide stress
     - Coupling ratio of 0.7 or less at a mid-supply bias for varactors, sg13_hv or divided inputs for the divider
       and buffer, and a row on the largest thin-oxide voltage.
     - pending: stress bench (``stress_bench``)
   * - R7
     - The plan kept the bias on in standby at 0.3 mW, the whole limit.
     - breaks standby power
     - Always-on core of 40 µA at most, switched legs that keep their gate nodes, CML, buffer and detector bias
       off, reference gated after its input buffer, budget counted branch by branch.
     - bench ``power`` (``standby_power``, branch by branch); ``bench/wake_tb.sp`` always-on bias core 34.1,
       33.5 and 34.9 µA at tt, slow and fast and at most 35.2 µA at −40 and 125 °C
       (``doc/notes/bias-standby-fold.md``)
   * - R8
     - The bank reaches 139 to 162 MHz of reference at tt, so 145 MHz locks and reports lock, 161.8 MHz hangs in
       acquisition, and 153 MHz at the slow corner with the fine code mid can be flagged falsely.
     - breaks out-of-range rows
     - A reference the bank cannot reach is always flagged; at an end code the fine code goes to its end and is
       counted again; acquisition times out to search, a second failure to error; trimmed code-window registers.
     - logic bench cases ``below_reach``, ``above_reach``, ``window_140``, ``window_160``, ``window_146_m40``,
       ``window_154_125`` (row out_of_range)
   * - R9
     - Standby in the first search step, a reference change or a coarse step past an end code traps acquisition
       for milliseconds with nothing timing out.
     - breaks function
     - A codes-valid bit; wake with invalid codes goes to start; standby aborts search; loss of lock by count goes
       to search; coarse steps clamp and flag error at an end.
     - logic bench: standby pulses in every state, ``ref_step_in_lock``, ``ref_step_in_standby``,
       ``saturation_coarse_0`` and ``saturation_coarse_63``
   * - R10
     - A fixed coarse back-step is 5 or more LSB off at slow and fast, a 1 to 2 MHz jump and loss of lock at each
       fine saturation.
     - breaks function
     - The coarse step in fine LSB is learned after search at codes c and c+1, and each coarse step passes through
       the middle gear.
     - logic bench case ``learned_step``; the model temperature ramp at slow and fast is pending (``model_bench``)
   * - C1
     - A fine code left at 240 before sleep, with 10 MHz of drift, saturates on wake with 52 LSB still missing and
       then needs 416 middle-gear decisions (2.8 µs) plus phase recovery.
     - breaks relock
     - On wake the fine code is recentred with the learned coarse step before the loop closes, a coarse step made
       in acquisition stays in acquisition, and relock is run from fine codes near both ends.
     - pending: model relock runs from both fine ends (``standby``)
   * - C2
     - A 25 °C code window with 10 MHz of drift per 40 °C puts a valid 153 MHz reference 2.2 coarse steps outside
       the window at 125 °C, and 147 MHz 1.4 steps outside at −40 °C, so both go to error.
     - breaks function
     - Trim the window at two temperatures and load limits interpolated for the present temperature before each
       search; cases at 147 and 153 MHz at −40 and 125 °C with the window set must lock.
     - logic bench cold-lock cases at 147, 150 and 153 MHz at −40, 25 and 125 °C with the window set
   * - C3
     - After search the divider can be 3 ns from the reference, so acquisition saturates the fine code after 64
       decisions, the coarse code steps away before any step is learned, and middle gear cannot pull in; another
       search breaks 80 µs.
     - breaks cold lock
     - On leaving search the dividers are preset again and released on a reference edge, as in wake, and coarse
       steps are blocked until the step is learned; cold lock is run from several divider phases.
     - sequencer (preset and release after search, coarse steps after learning, ``doc/logic.md``) and the
       logic bench's cold-lock cases; cold lock from several divider phases on the model is pending (``model_bench``)
   * - C4
     - A detector whose latch cannot flip back lets the settling run cross zero and run on at 0.28 ps a cycle,
       about 9 ps over the 32 measured cycles, so the row reports lock while the loop runs away.
     - false lock row
     - The settling run fails unless the decision reverses within 4 cycles of the first crossing and the offset
       recrosses zero at least 3 times in the 32 cycles that follow; the run is lengthened until the window fits.
     - bench ``loop``, settling run (prints ``settle_cycles`` and ``recrossings``)
   * - C5
     - At the fast corner a coarse switch driven to the full 1.26 V supply, with its source and drain swinging
       about 20 mV either side of ground, sees 1.28 V gate to source.
     - breaks oxide stress
     - The switch and pull-down gates are driven from a rail about 0.1 V below the supply, made inside the coarse
       bank, and the switch is sized for that drive.
     - coarse bank as built; the stress row itself is pending (``stress_bench``)
   * - R11
     - A coarse cell that turns off needs about 100 ns to pump its floating nodes back up through followers on a
       5 kΩ gate rail, so a step read 1.5 ns after the code change misreads the coarse step (6, 14, 10, 24 MHz
       against uniform AC weights) and a coarse step in lock costs about 20 ps of phase.
     - breaks fine span, costs phase
     - More bleed and follower current a unit, follower drains and bleeds on a supply of their own gated by
       ``en``, switch gates still on the rail below vdd.
     - ``bench/bank_restore_tb.sp`` (restore time and node trough after the code 27 to 28 step, every corner);
       bench ``model`` prints ``restore_ns`` from its tuning part and reads codes after it
   * - R12
     - Interleaved fits take out only a linear drift, and the start-up drift of the first decks left 23% of a
       low-gear half in its fit and the wrong sign at the slow corner.
     - model fit wrong
     - The fit deck starts from an operating point with its codes applied, and the fit fails when a cubic through
       the reference reads departs from their linear mean by more than 10% of the smallest step.
     - bench ``loop`` prints ``fit_residual_khz``; ``tests/test_bench.py`` fits a known exponential drift
   * - R13
     - Every code line of the transistor deck rose at t = 0 from bridges at 0 V, the banks' bias nodes settled
       over 40 to 80 ns, and the step runs took their reference from another run's edge at another fine code.
     - lock rows not honest
     - Lines that do not move are held by sources at their codes (the logic prints them and the bench compares),
       the fine code is of the form 4k+1 so only f0 and f1 are bridged, and the reference is held off during the
       count. Each step deck counts the free-running oscillator and then places its reference from its own
       divider edges by stopping, altering the source and resuming. The +10 ps and −10 ps steps are two such
       decks run side by side rather than one deck, so that the loop bench fits the CI's 30 minutes. The
       varactor bias dividers are about 100 times stiffer and gated by ``en``, and the pinning diode runs at
       16 µA so that vpin settles within about 50 ns. The clock rail carries a dummy of the first TSPC stages'
       current while the dividers are held in reset, so the rail and the divider's delay hold through the release.
     - bench ``loop`` prints the count's drift (fails above 0.1 MHz) and ``deck_agreement_*_mhz``;
       ``bench/varactor_tb.sp`` settling figures; ``doc/notes/bias-pinning-impedance.md``;
       ``doc/notes/clock_rail-release-step.md``
   * - R14
     - The oscillator current comes from a β-multiplier, not the PTAT-free mirror from iref.
     - breaks the bias plan
     - Replica tail fed from the iref mirror with a wider trim.
     - ``spice/bias.sp`` (iref mirror, 84 µA into the replica); ``bench/tank_tb.sp`` swing against tail code at
       every corner; a trim of 24 always-on units and 17-unit steps spans 3.04 times at slow, 5.9 at tt and 8.6
       at fast (``doc/notes/vco_core-trim-span.md``)
   * - R15
     - The tail gate is 5 to 6 pF fed by tens of microamps, so wake takes 0.1 µs at tt and 0.5 µs at slow.
     - breaks relock
     - Tail-gate buffer from the replica node, replica biased in standby, base units through leg inverters.
     - ``bench/wake_tb.sp``: tail current within 1% 15.9, 22.7 and 14.6 ns after wake at tt, slow and fast
       (run by hand with the halved standby fold, before the tail trim was widened)
   * - R16
     - CI took 51 minutes and 221 CPU-minutes with the loop bench stopping early, and a tuning deck holding
       1.6 GB was killed for memory.
     - CI time and memory
     - KLU, ``save`` of only the written vectors, held code lines, ``xtrtol`` set to the default truncation rule
       in decks with XSPICE devices (ngspice otherwise lowers it to 1, which cost 60% more CPU), fine and prop
       steps in one fit deck, the count inside each step deck, stop and resume instead of reruns, tuning from an
       AC sweep with transient reads at the ends and the worst steps, the detector's threshold sweep at 2 ps a
       cycle, a coarse scan of four codes. A larger step in the settling run (40 ps, then 20 ps) and a fit deck
       split in two decks side by side were tried at tt and rejected (``doc/notes/bench-settling-step.md``,
       ``doc/notes/loop-fit-split.md``).
     - ``.ci/run`` prints CPU minutes and peak memory by bench and corner
   * - R17
     - At a fixed tail code the swing runs from 0.25 V at −40 °C to 0.745 V at 125 °C and the frequency moves
       about 30 MHz for 40 °C.
     - breaks relock, stress and margins
     - PTAT-free bias and a tail code chosen by an amplitude check.
     - bench ``model`` prints the tail code, swing and frequency at the corner's temperature and 40 °C inward,
       and ``drift_mhz_per_40c``
   * - R18
     - With 30 MHz of drift the acquisition unit's swing captures too little, so relock takes 3.7 to 4.8 µs.
     - breaks relock
     - Drift cut first, acquisition unit sized from the measured drift, gear shifts on a decision reversal with
       the integral loaded with its window mean.
     - gear shifts in the sequencer; the logic bench relocks in 4.4 to 6.5 µs after 40 °C on the first
       schematic's drift (``doc/notes/logic-relock-with-drift.md``); the relock row is pending (``model_bench``)
   * - R19
     - No fixed tail code holds the swing between 0.4 and 0.62 V over temperature and band.
     - breaks floating node high and oxide stress
     - Amplitude detector with two comparators read in START and WAKE, a tail trim of at least 2.7 times.
     - ``bench/amp_det_tb.sp`` thresholds at every corner and 40 °C away; bench ``model`` and bench ``loop`` run
       the logic's tail search against the transistor detector; the swing over every coarse code that can lock
       at each corner and 40 °C away (``doc/notes/vco_core-trim-span.md``)
   * - R20
     - The benches as planned need about 220 CPU-minutes before any settling or model run.
     - CI time
     - Each bench budgeted in nanoseconds of deck, tuning from an AC sweep, lead-ins shared within a deck.
     - ``.ci/run``'s CPU table
   * - R21
     - A code window trimmed at 25 °C flags a valid reference at the temperature ends, and the IP has no
       temperature input.
     - breaks lock at the temperature ends
     - Present temperature as a register written by the radio's controller, window limits interpolated from
       trims at two temperatures.
     - logic bench cases ``window_146_m40``, ``window_154_125``, ``wake_warmed_40_153``, ``wake_cooled_40_147``
   * - R22
     - The swing settles over 44 ns at 25 °C and about 200 ns at −40 °C, because a leg gate pumped at start-up
       drains only through a PMOS below threshold, and vpin, kicked 19 mV at slow and moving the frequency by
       0.13 MHz a millivolt, relaxes with 16 ns; the fit then fails at slow and fast.
     - lock rows at slow and fast
     - Every leg gate driven from a single-stage buffer of the replica node through transmission gates and
       pull-downs; vpin from a 148 µA diode while enabled; the detector off while the loop runs; a fit deck with
       a 40 ns lead that toggles the fine bits and halves the low gear moves, with waits that grow with each
       change's step.
     - bench ``model`` prints ``swing_settle_ns``; bench ``loop`` prints ``fit_residual_khz`` and
       ``deck_agreement_mhz`` at every corner
   * - R23
     - The self-biased core's current rises 4.2 times from −40 to 125 °C, the swing from 0.17 to 0.66 V.
     - relock, margins, stress
     - Bias from the iref mirror and the tail code chosen by the amplitude detector.
     - as R17 and R19
   * - R24
     - A coarse step moves the coarse code one logic cycle before the fine code, about 28 ps of phase.
     - lock through a coarse step
     - Both codes on one logic edge.
     - logic bench coarse-step cases (``coarse_step_excursion_worst_ps``); ``make coarse-step``, a tank deck of
       the combined change of each kind on transistors
   * - R25
     - Relock takes 2.35 to 6.53 µs in the logic bench, and WAKE ignores temperature.
     - breaks relock
     - Temperature stored at STANDBY, predicted shift on wake, settled exits in every gear, divider preset
       register.
     - logic bench wake cases (``relock_worst_us``); row ``relock`` of the model bench pending (``model_bench``)
   * - R26
     - Dividers and detector put up to 1.55 V across thin-oxide devices at the fast corner.
     - breaks oxide stress
     - Dynamic nodes inside the rails, overshoot mended in the circuit.
     - bench ``stress`` at every corner (``thin_oxide_max_v``, worst device by name); the row stays pending
       (``oxide_stress``, ``stress_bench``) with the detector's latch at 1.51 V at fast
   * - R27
     - Standby exceeds 0.3 mW with the registers on a free-running clock, and cml_to_cmos has no enable.
     - breaks standby power
     - No clock in standby, SPI and registers on spi_sclk, cml_to_cmos off in standby.
     - standby testbench in the logic bench (``standby_clock_edges``); bench ``power`` at tt (``standby_mw``,
       ``locked_mw``); the amplitude detector's bias leg on amp_en (design note "Amplitude detector's bias leg
       switched by amp_en"); cml_to_cmos's enable pending (``standby``)
   * - R28
     - CI grows past its budget as the benches land.
     - CI time
     - Tuning folded into the model bench, budgets a bench and corner.
     - ``.ci/run``'s CPU table (CI run of 21554c2, 178.2 CPU-minutes, 1776 s); loop bench at preset codes from
       ``make loop-codes`` with its steps in two decks; power bench at the preset tail code; pending
       (``ci_budget``)
   * - R29
     - The restart phase and a two-window lock flag leave relock at 2.07 to 2.12 µs.
     - breaks relock
     - Lock flag after one window with a run bound; the restart phase swept in the wake cases.
     - logic bench restart-phase cases and its 32-decision early-lock check
   * - R30
     - A straight-line drift prediction misses by up to 36 MHz at the temperature ends.
     - breaks relock at the ends
     - A drift table every 20 °C refreshed by each lock.
     - drift per 40 °C printed by bench ``model`` at each corner and written into the model tables; drift table
       tests in ``tests/cases/tb_drift_table.sv``; ``make drift-curve``, the drift every 20 °C from −40 to 140 °C
       at tt on the schematic; logic bench wakes with the table straight and learned, on the measured slope, the
       measured curve and an assumed curve (listed misses, pending ``relock`` and ``relock_curve``)
   * - R31
     - CI's budget is about 233 CPU-minutes.
     - CI time
     - Loop fit from an AC run, pinning, stress and spurs at 7 CPU-minutes a corner.
     - the AC fit was tried and not kept, and both steps share one transistor deck (design note "Loop and model
       benches cut towards the CI budget"); ``.ci/run``'s CPU table, 213.9 CPU-minutes and 2583 s in the run of
       5a46db2; pending (``ci_budget``)
   * - R32
     - One learned coarse step for every code leaves 33 to 47 ps in lock.
     - lock through a coarse step
     - One learned step for each kind of transition.
     - logic bench coarse-step cases with the per-code weights spread as measured, and ``learned_step``
   * - R33
     - The stress limit equals the fast corner's supply, and a lone kit inverter peaks at 1.305 V there.
     - oxide stress at fast
     - Analog blocks' kit cells on a rail about 0.1 V below vdd; the amplitude detector's cells already are.
     - ``bench/inverter_tb.sp`` at fast (1.313 V with a fan-out of four, 1.281 V on a rail 0.1 V low);
       ``clock_rail`` built and taken out of the top again; bench ``stress``; pending (``stress_bench``)
   * - R34
     - A stby pulse shorter than the entry into STANDBY leaves the clock stopped.
     - hangs the IP
     - Level-sensitive wake.
     - standby testbench stby pulses in every state (``standby_hangs``)
   * - R35
     - The transistor run's reference sits half a low-gear step from the loop's centre, so the −10 ps step is
       hardly corrected and the bench's averaged slope hides it.
     - lock_transistors and model_agreement
     - Reference at the centre from counts with the low-gear halves at A, B and A; each step's rate against the
       model's on its own; a cycle whose offset moves away from the threshold is bad.
     - bench loop at every corner (``start_offset_rate_ps``, ``step_mismatch_pct``, ``bad_cycles``), CI run of aa94318
   * - R36
     - Consecutive div32 periods alternate by 4.6 ps at tt, since the div64 stage's clock input draws a charge that
       depends on its state.
     - limit cycle, bandwidth, 75 MHz spur, model agreement
     - The div64 stage is clocked through a kit buffer, and a small cap_cmim on div32 puts back the load it took.
     - ``bench/divider_tb.sp`` and bench loop (``div32_alternation_ps``), CI run of aa94318
   * - R37
     - A stopped reference adds div64 counts, sends the loop to SEARCH and leaves the lock flag high.
     - loss of lock false and slow
     - Watchdog in the div64 domain, a window spanning a stop discarded, RETURN from the held codes, the cause in
       STATUS.
     - logic bench stop cases in lock and in SEARCH (``stop_lock_*``, ``stop_search_*``)
   * - R38
     - A cell that turns off at tail code 15 dips to −100 mV.
     - floating_node_low
     - Followers hold the trough through the switch's opening.
     - pending (``pinning_bench``)
   * - R39
     - WAKE reads the amplitude detector 104.6 ns after amp_en, before it settles at slow and wcs.
     - relock
     - The read waits 16 logic cycles.
     - logic bench wake cases; the model's relocks (``make model-runs``) are pending (``relock``)
   * - R40
     - The jitter budget leaves out the limit cycle and types the loop bandwidth.
     - jitter and low_gear_bandwidth
     - Settled kick reads, running-cycle bias points, flicker through Γ_dc, control lines through measured gains,
       the detector's own .noise, a derived loop; the rows from the noisy model run.
     - bench noise at slow (budget by source), design note "Noise budget at slow"; the noisy model run
       (``make model-runs``) is pending (``jitter``, ``low_gear_bandwidth``)
   * - R41
     - 189 CPU-minutes with 14 of 28 rows built.
     - the 120-minute limit on 2 cores
     - Each bit's varactors as one kit device with its own multiplier, the detector fault on a short bench.
     - ``tests/test_bank_copies.py``; bench detector; ``.ci/run``'s CPU table, 140.7 CPU-minutes and 1348 s in the
       CI run of aa94318 with the model's runs outside it
   * - R42
     - The band's high end at slow keeps 36 MHz.
     - bank_high after extraction
     - Re-centre with the fixed tank capacitor once the drawn bank is known.
     - pending (``layout_coarse_bank``)
   * - R43
     - A watchdog on a signal toggling every edge trips in lock, short stops still search, and a reference at 75
       or 100 MHz could raise the flag.
     - false loss of lock, false lock
     - Signal toggling every 4 reference edges, a count miss confirmed by a second window, every path into LOCKED
       through an in-range count.
     - logic bench ``stop_lock_15ns`` to ``stop_lock_100ns``, ``return_at_75``, ``return_at_100``,
       ``reference_10``
   * - R44
     - A centre from the fit leaves one step 22% off at slow.
     - model_agreement
     - The transistor deck finds its own centre.
     - bench loop (``start_offset_rate_ps``)
   * - R45
     - The bandwidth follows the proportional step, so fast would read near 19 MHz.
     - low_gear_bandwidth
     - A low-gear half about 30% smaller was tried and taken back, because the first cycle after a reversal at
       slow then moved away from the threshold in the loop bench.
     - pending (``low_gear_bandwidth``); design note "Proportional bank: a smaller low-gear unit"
   * - R46
     - A tail move on wake is a 5 to 18 MHz step that nothing predicts.
     - relock
     - The tail code is stored with each drift-table entry and a move is served by the tail step on the same edge.
     - logic bench ``wake_tail_*``; model relock with a tail move pending (``relock``)
   * - R47
     - The CI table under-costs the faults and the model runs.
     - the 120-minute limit on 2 cores
     - One chained model run a corner, faults on short benches, the restart-phase sweep a make target.
     - the model's runs are built and run outside CI until they lock (``model_bench``); ``.ci/run``'s CPU table
   * - R48
     - ss, 1.14 V, −40 °C: the clock rail falls to 0.94 V and TSPC stage 1 divides by three.
     - breaks the count
     - A second bleed with its gate near threshold lifts the rail there to 1.04 V and keeps tt, slow and fast.
     - bench dividers (``divider_div32_cold``, ``divider_div64_cold``); ``make divider-crossings``
   * - R49
     - The first div32 edge follows the release by 3 to 7 cycles whatever register 0x11 holds.
     - relock
     - 0x11 withdrawn; the model and the logic bench restart as the chain does.
     - bench restart (``divider_restart``)

Changes since the review
------------------------

The first transistor runs showed that the sg13_hv pair cannot start the tank at the slow corner from a 5 mA
mirror tail: each device needs about 1 V gate to source, the tail node is left at 0.13 V and the pair's
negative conductance falls short of the tank loss at code 63. The oscillator tail is replica-biased, so each
unit carries the replica current at the tail node's own voltage. The replica copy of the pair has its gates on
the tank, because a copy with its gate at vdd set the units for a tank at rest and the tail then grew with the
swing. The replica current comes from the iref mirror, as the plan has it.

The trim's current span first fell short of the 2.7 times that R19 asks for: code 15 over code 0 was 2.71 at
fast, 2.26 at tt and about 1.4 at slow, where the pair's headroom limits the tail to about 12 mA. Since the
ceiling is set by the pair, the span is widened from below: the always-on group went from 72 to 24 units and
each code adds 17 units, so code 15 still draws about what it did and code 0 draws about 4 mA at slow. The span
is now 3.04 at slow, and the swing stays in its window over every coarse code that can lock.

The amplitude detector is read only while the tail is trimmed, and the sequencer enables it only in START and
WAKE, because its trough hold node moved the locked oscillator's frequency by about 0.4 MHz as it settled.
