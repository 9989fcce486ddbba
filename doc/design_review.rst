Design review
=============

The plan was reviewed before any circuit was designed. The reviewers had no part in the plan and worked from the
requirements and the plan alone. A second set of cases came later from a reading of the plan, the L cases from a
review of the first loop, the M cases from a review of the model's plan, the N cases from a review of the model and
logic as they landed, the P cases from a review of the plan as the N cases changed it, and the Q cases from a
review of the repaired loop core's netlists and benches against the plan, with a reading of the plan as they changed
it. Each case that held is kept here with its fix and the bench or run that covers it. Parts marked *not built yet*
stand in ``signoff/pending`` until they exist.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Varactor far plate at vmid leaves Vgs between -0.3 and +0.3 V, below the inversion step near 0.5 V, so
       vctrl hardly moves the capacitance and Kvco collapses.
     - high
     - Varactor gates get their own bias at vmid plus one threshold from an sg13_lv_nmos replica, in slices at
       staggered levels.
     - vco bench: Kvco over the landing window at both temperature ends, and where it peaks
   * - R2
     - At Kvco 320 MHz/V and N = 30.25 the bandwidth is 1.47 MHz, and with rppd and cap_cmim at 10 % it spans
       1.44 to 2.57 MHz. Kvco also grows 13.5 % over the channels.
     - high
     - A 2-bit pump trim set from the channel cancels the channel term, and the varactor slices hold Kvco within
       352 to 448 MHz/V where the search lands.
     - rows bandwidth_low, bandwidth_high, peaking (model bench, built, not yet in the sign-off), vco bench Kvco figures
   * - R3
     - A free-running prescaler and the release latency leave up to 1.2 ns of error at wake, and the R1C1 tail
       holds a 1.16 ns step outside 50 ps for 1.56 us. C2 and C3 floating behind the pump share 10 mV at wake.
     - high
     - Resettable prescaler released with the counters and the detector's reference input, a first count
       shortened by the divider latency, and the whole filter held as one network behind one switch.
     - row relock: relock bench at 85 C at tt, slow and fast; divider bench restart error
   * - R4
     - With N and F in separate registers, a move from 29.875 to 30.000 passes through 29.000, and the band kept
       from the last search cannot reach a channel two steps away.
     - high
     - One CHANNEL register for N and F, refused whole when out of range. Every write repeats the band search.
     - logic bench cases (built, not yet in the sign-off)
   * - R5
     - 6 mA shared by pre-driver and output stage gives about 280 mV at the slow corner.
     - high
     - Pre-driver 1.5 mA, output stage 6.5 mA with 150 ohm rppd loads.
     - row output_swing, row active_power
   * - R6
     - The /4/5 takes its mode decision three input periods (462 ps at 6.5 GHz) after its output edge, not one
       output period, so a 450 ps mc path is late at the slow corner.
     - medium
     - The counters decode one prescaler cycle early and mc is retimed by a flip-flop clocked by the prescaler
       output.
     - row divider_speed: divider bench, every pair of ratios with the reload
   * - R7
     - The F = 1 spur at 25 MHz spans -33 to -41 dBc over corners, and a third pole low enough for -45 dBc breaks
       bandwidth_high.
     - medium
     - Budget corrected. The third pole stays and the stretch row is expected to miss until the delta-sigma
       modulator.
     - rows jitter and frac_spur (noise budget, not built yet)
   * - R8
     - A 2 us transistor loop from a far preset takes 20 to 48 minutes a corner.
     - medium
     - The loop starts in lock from its own oscillator's tuning curve with a 200 ps step and runs 0.5 us.
     - rows lock_typical and lock_corners: loop bench, CPU time in the README
   * - R9
     - With REF gone the detector holds DN, vctrl rails and the logic still reports lock.
     - medium
     - A counter in the fb4 domain flags a missing reference after 8 fb4 cycles, tri-states the pump and asserts
       hold without the logic clock.
     - logic bench case with the reference stopped (built, not yet in the sign-off)
   * - C1
     - Locked on F = 0, the accumulator never overflows, so an s and f applied at its wrap never arrive. A new
       channel reads back but the divider stays on the old one, and the search still succeeds at the old frequency.
     - high
     - s and f are held in static registers in the accumulator, loaded on an fb edge by a load strobe regardless
       of the overflow. The logic raises load for at least one fb edge with s and f held steady.
     - divider bench: a change of s loaded while f is 0
   * - C2
     - Standby during a band search leaves a trial code, and wake does not search again, so the loop closes on a
       band that cannot reach the channel.
     - high
     - A search-pending flag set on enable and on every CHANNEL write, cleared only by a completed search. Wake
       restarts the search from the first bit while it is set.
     - logic bench case (built, not yet in the sign-off)
   * - C3
     - The standby figure leaves out the logic that keeps running at 100 MHz, which can add 40 uA to a 75 uA
       budget.
     - medium
     - The routed logic's standby current, leakage included, is added to standby.current_ua, and the standby
       clock load is reduced if the sum passes 100 uA.
     - row standby_current (not built yet)
   * - C4
     - TSPC nodes float while fb is stopped for 200 us at 85 C, so the applied s can change and mid-level nodes
       draw current.
     - medium
     - Applied s and f sit in static flip-flops. Every TSPC node must be driven in standby, and the first ratios
       after wake are checked on transistors.
     - standby bench (not built yet)
   * - C5
     - A window edge that falls between the /4 wrap and the Gray counter's update reads four feedback cycles low
       (1.04 %, 62 MHz), beyond the 0.6 % margin of the search.
     - medium
     - The state bits and the count must be captured coherently in the fb domain before the transfer, and the
       logic bench sweeps window edges across the wrap with a real clock delay.
     - logic bench (built, not yet in the sign-off)
   * - C6
     - The plan set Icp rising with N_frac squared, which doubles the channel term of the loop gain and moves the
       bandwidth to about 1.43 to 2.6 MHz.
     - high
     - Icp falls as 1/N_frac squared, 80 uA at N_frac = 29 down to 72.5 uA at 30.25 in the first cut, 64 down to
       58 uA since the loop gain was set from the detector's slope (L4). One table gives the trim code of every
       channel to the logic and to the benches.
     - snipe.channel and its test, pump trim levels in the pump bench
   * - L1
     - The loop's preset came from tuning decks without the top's wire-load estimates (8 fF on each tank node), so
       the oscillator in the loop sat 16 MHz (41 mV) above its preset and the R1C1 tail held the error near 166 ps
       through the 0.6 us run.
     - high
     - The preset comes from tuning runs of synth.spice itself in the loop's own deck, with the pump off and the
       filter holding vctrl, at the loop's own time step.
     - rows lock_typical and lock_corners: loop bench
   * - L2
     - The oscillator bench loaded tank and buffer with 30 fF estimates and none of the top's wire loads, so its
       range and Kvco figures were about 16 MHz optimistic.
     - medium
     - benches/oscillator.sp holds the oscillator with every load that the top puts on it: the bias block, the
       buffer, the held prescaler, the output buffer into 100 ohm and 200 fF, the filter and the wire loads. It
       agrees with the top's tuning run within 0.5 MHz at tt (band 4, 0.6 V). Not yet in the bench: the bench built
       on it runs past its 20 minutes of CPU.
     - vco bench
   * - L3
     - The filter had no drawn C3, so the third pole rode on the varactors and vctrl carried 53.6 mV peak at twice
       the output frequency (tt, band 4, 0.6 V).
     - high
     - Tried, not yet in the netlist: C3 as a 5.5 pF cap_cmim, 6.4 times the varactors' largest load, with R3 at
       1.07 kohm for a pole of 24 MHz at tt (20 and 30 MHz at slow and fast). The ripple falls to 8.9 mV. Three times the load (4 pF) left
       11.7 mV, because the varactors divide the tank's second harmonic with about 1.1 pF of large-signal
       capacitance. With the ripple gone the oscillator runs 61 MHz lower at the same vctrl and Kvco rises from
       about 410 to 455 to 482 MHz/V, and below the third pole C3 adds to C2, which moves the filter's second pole
       from 7.4 to 2.2 MHz (see L4).
     - project row vctrl_ripple: loop bench, transistor run from lock
   * - L4
     - Kvco reaches 470 MHz/V at -20 C, over the 448 MHz/V that gave bandwidth_high its 2.33 MHz.
     - high
     - Kvco at the landing points stays within 373 to 439 MHz/V over the channels and corners (model bench, hand
       runs on the schematic), and the corners move the bandwidth mainly through rppd in R1. With the pump's
       reference at 16 units the bench gave 2.34 to 2.75 MHz at tt, 2.51 to 2.93 MHz at slow and 2.14 to 2.42 MHz at
       fast, so bandwidth_high missed at tt and slow, because the detector gain ran over the DC current (L8). The
       loop gain is now set from the detector's slope: the reference takes 20 units, and the pump gives 58 to 64 uA.
       The bench at slow then gives 1.93 to 2.27 MHz with at most 0.42 dB of peaking. With the drawn C3 of L3 the
       filter's second pole (R1 with C2 and C3) must move up for the margin, which is not done yet.
     - rows bandwidth_low, bandwidth_high, peaking: model bench
   * - L5
     - One prescaler npn13G2 reaches 1.57 V of Vce during the supply ramp at fast.
     - medium
     - The core's gates take a reference of their own, which the reset pulls, so the retiming latch's reference
       stays at mid swing in reset (see Q5).
     - project row prescaler_vce: divider bench
   * - L6
     - The varactor ladder, its replica and vmid have no decoupling, so noise on vmid moves every slice at once.
     - medium
     - Not built yet: it belongs to the noise budget.
     - vco_phase_noise and the phase noise by source (not built yet)
   * - L7
     - The whole transistor loop takes 60 to 105 minutes of CPU a corner for 0.5 to 0.6 us, over the 30 minutes a
       corner that the specification allows, and the loop bench at fast ran past its 110 minutes in CI.
     - high
     - The loop bench takes the specification's two runs. The settling run is the loop model, fitted at the
       corner, and gives lock_error_ps. The transistor top runs 0.1 us (twenty reference cycles) from its own tuned
       preset with the 200 ps step, and must hold the accumulator's ratio in every fb period and take the step back
       towards zero. The whole transistor loop is the make target ``transistor-loop``.
     - rows lock_typical, lock_corners, transistor_counts, transistor_correction, model_table: loop bench
   * - L8
     - The detector gain, the slope of net charge per cycle against phase, ran 25 to 42 % over the pump's DC
       current, and 30 % higher on the up side than on the down side.
     - high
     - Found, tried, not yet in the netlist. The reset gate took the reference half's latch node, which falls
       slowly through its narrow edge device, so the reset fired while that latch was still falling and the width of
       the reset-only pulse moved with the phase. Taken from the buffered outputs, with the pump's idle current
       steered to a node that a follower holds at the output (so the cascode drains no longer jump by vmid - vctrl
       at each edge) and one more unit in the base, the gain comes within 5 % of the table at tt, but the top's
       operating point is not found with that pump (doc/failures.rst). Meanwhile the loop gain is set from the
       measured slope: the pump's reference takes 20 units instead of 16, so the slopes at trim code 1 are 76.7 and
       57.9 uA at slow (L4).
     - the model bench's transistor sweeps and rows model_pump_slope, bandwidth_high
   * - L9
     - The loop held a static accumulator-cycle mean of -46 ps at tt and -56 ps at slow. The pump bench drives ref
       and fb through one driver type and put the zero of net charge at -2.5 ps, but in the loop fb rises more
       slowly, from the counters' output stage, than the reference from its 50 ohm source.
     - high
     - A sweep of the detector and pump with the loop's own edges (benches/detector.sp) put the zero of net charge
       per cycle at fb 33 ps ahead of REF at tt and 62 ps ahead at slow and fast. The reference half's edge device
       went from 1 to 0.5 um, which moves the zero to 19, 16 and -9 ps after REF at tt, slow and fast.
     - the loop bench's detector sweep, and rows lock_typical and lock_corners
   * - M1
     - A frequency offset between model and transistors holds 18.5 ps of phase error per MHz, which the agreement
       would read as a difference of the loops.
     - high
     - Each deck is preset on its own: the transistor top from tuning runs of the top, the model from its own
       open-loop run at the run's step, with the frequency read from the pair's own crossings. Both residuals are
       printed. The transistor top runs first, and the model's release delay gives the model the transistor run's
       own first error, so both step responses start from the same phase.
     - model_agreement: loop bench
   * - M2
     - The whole transistor loop takes about 50 minutes of CPU a corner.
     - high
     - As L7.
     - lock_typical, lock_corners, model_agreement: loop bench
   * - M3
     - Relock would simulate 200 us of standby at the oscillator's step.
     - high
     - The relock run goes on through a standby of 1 us, in which benches/standby_droop.spice moves the held
       filter by the droop that benches/droop.sp measures on transistors over 200 us at 85 C, so the logic's state
       carries over in one run.
     - row relock: relock bench
   * - M4
     - The wake error at the detector includes the path from the reference edge to release and the oscillator's
       phase, which no bench measured.
     - high
     - benches/wake.py releases the transistor top at four oscillator phases, 300 ps after a reference edge, and
       takes the worst first-edge error. The model's oscillator view starts on the reference edge after run and a
       fitted delay, so that its first feedback edge meets the detector with that error, and the relock bench
       checks the model's own first error against it within 20 ps.
     - row relock: relock bench
   * - M5
     - XSPICE bridges with default 1 ns edges shrink the transient model's gain.
     - medium
     - Every bridge edge is set. The model bench sweeps the pump view through the transistor sweep's phases for
       each trim code, and the slopes and the charge at zero phase must agree within 3 %. The oscillator view's
       open-loop frequency must agree with its table within 0.05 % at the long runs' step.
     - rows model_pump_slope, model_pump_offset: pump view bench; model_table_long: model bench
   * - N1
     - The zero of net charge per reference cycle moved with vctrl by about 1.2 ps per mV, because the pump's idle
       current ran to vmid and the cascode drains jumped by vmid - vctrl at each edge. Channels at the ends of a
       band held 75 ps or more of static error against the 50 ps of lock and relock.
     - high
     - Each source's idle current steers to a node that a follower holds at the output, with a PMOS and an NMOS input
       pair for 0.40 to 0.80 V at 1.14 V, and small steering switches whose channel charge moves little with vctrl.
       The zero's spread over 0.40 to 0.80 V is 2.6 to 10.3 ps at tt, slow, fast, slow_cold and fast_hot.
     - project rows pump_zero, pump_zero_spread: pump bench; follower_error: follower bench; the model bench prints
       every channel's static error and names the worst
   * - N2
     - The bandwidth rows used the mean of a kinked fit over +-150 ps, while the slope about an integer channel's zero
       was 95 to 102 uA, which puts the loop near 2.8 MHz.
     - high
     - The pump bench measures the slopes about the zero at +-5 and +-10 ps in both directions, and the repaired
       pump's up and down slopes agree within 3 % at every corner and sample. The model bench sweeps the detector
       in 5 ps steps about its zero at the lowest, the landing and the highest lock vctrl, and takes each channel's
       loop gain as the slope through the points that the channel's own phase pattern covers about its static
       error, widened by 25 ps; its static error is the zero of the charge averaged over that pattern. With that
       gain the channels spanned 1.76 to 2.63 MHz over the corners, so the pump's reference takes 22 units instead
       of 20, which lowers every trim code's current by 9 %.
     - project row pump_slope_split: pump bench; rows bandwidth_low, bandwidth_high, peaking: model bench
   * - N3
     - A CHANNEL write on the edge where start-up leaves its preparation for the search, or on the last edge of wake,
       was lost, and the loop locked on the old channel while CHANNEL read the new one.
     - high
     - A write leaves a pending flag that every state honours, and the search-pending flag clears when a search
       starts on the current channel.
     - tests/test_logic.py: a write swept over every lclk edge from enable (1069 edges) and from wake (83) in the
       stand-in; case write_sweep_sample in the logic bench; rows standin_failures, logic_failures
   * - N4
     - Standby written during the oscillator's start let run rise for 10 ns before everything stopped.
     - medium
     - Standby from any state but CLOSED goes straight to the stopped outputs, and no output leaves its standby
       level while standby is set.
     - tests/test_logic.py: standby swept over every lclk edge of the start-up (1014 edges); case
       standby_sweep_sample in the logic bench
   * - N5
     - lock_corners was met at fast on a model whose own agreement row missed there.
     - high
     - The loop bench prints no lock_error_ps where its agreement misses, so the lock rows fail there and stand
       pending with both figures.
     - rows lock_corners, model_agreement: loop bench; `make transistor-loop` at fast on the blocks of commit
       c789188 ends its 0.6 us at 4.73 ps (hand run, README); row relock: relock bench at 85 C on every
       process corner, on the landing (channel and band, either band of a channel near a tie) with the largest
       static error, which the pump view then holds
   * - N6
     - The oscillator's bias nodes settle over 20 to 40 ns after start and move the frequency by about 3 MHz, so a
       tuning window of 3 to 8 ns read a frequency that the loop never sees.
     - high
     - The tail mirror gate, the varactor ladder, its replica and vmid are decoupled with cap_cmim, and the bias
       block's pump current pin is clamped while the pump is off.
     - project row vco_drift: vco bench; model_agreement: loop bench
   * - N7
     - The sign-off step took 4414 s on 8 cores, and the two faults reran the model and logic benches whole.
     - high
     - Each bench has its own entry point over shared modules, runs its independent simulations side by side and
       prints its CPU minutes. The pump view is its own bench, the logic slip is caught by the stand-in bench in
       Icarus alone, and the pump's trim slip by the pump bench's trim steps at DC (project row pump_trim_steps).
       Runs of the top away from a corner's temperature start from the bench's last solution with every node held,
       which took the relock bench at fast and 85 C from 76.9 to about 40 CPU minutes; relock, at about 109 CPU
       minutes for its three corners against 30, keeps the step over its 330 CPU minutes (signoff/pending).
     - the CPU table of the README and the clean-clone CI time
   * - N8
     - The review table named an oscillator deck that no commit held.
     - low
     - The vco bench loads the oscillator as the top does.
     - vco bench
   * - P1
     - Twenty reference cycles hold two accumulator-cycle means, through which a pump view with half or twice the
       gain reads 13 to 23 %.
     - high
     - The agreement compares every reference cycle. A view with 0.7 of the fitted gain reads 12.41 % against
       6.16 % (hand run at tt, doc/failures.rst), under the 20 % row, so twenty cycles still cannot fail it.
     - row model_agreement: loop bench; the gain check is listed as open
   * - P2
     - The trim followed the channel but not the corners' spread of the detector gain.
     - medium
     - The trim table holds the detector gain centred on its spread over the corners (85.1, 82.5, 79.8 and
       77.1 uA), and the filter was resized so that the bandwidth grows slower than the loop gain.
     - rows bandwidth_low, bandwidth_high, peaking: model bench
   * - P3
     - The CI budget was smaller than its benches.
     - medium
     - A budget from measured rates, near 60 minutes of 8 cores when the specification is complete.
     - the CPU table of the README
   * - P4
     - The search can land a channel anywhere in 0.40 to 0.80 V, wider than the offset row's range.
     - medium
     - The zero's spread is held over 0.40 to 0.80 V, and the follower has its own bench.
     - project rows pump_zero_spread and follower_error; the crossings slow_cold and fast_hot by hand
   * - P5
     - The relock budget used 182 pF and measured the window from zero.
     - medium
     - C1 is 360 pF and the held network about 368 pF. The pump clamps its open output to vmid in standby, and the
       hold switch and clamp leak under 0.12 nA into the held network at 85 C (operating point, tt, slow and
       fast_hot), against the 5.5 nA that 3 mV over 200 us allow. The relock bench's droop run at fast and 85 C,
       the whole held network with the top around it, read 4.73 nA and +2.85 mV (hand run on commit 6686334): the
       pump's boost cascodes floated to the rails with fast low and leaked through the off boost switches into C1.
       They are now parked at vmid, and the same run reads 0.16 nA and +0.10 mV. The model's detector is released
       half a reference period after its oscillator view, so that a negative wake error no longer meets an extra
       reference edge (doc/failures.rst).
     - row relock: relock bench at 85 C at tt, slow and fast, with the droop and leakage of the held network on
       transistors (README)
   * - Q1
     - The pump's mirrors started with pump_en, which rises on the release edge, and took 244 to 293 ns to come
       within 3 % of their final currents (a deck of the bias block and the pump alone, tt and slow), so the loop's
       first corrections after wake were missing. Starting the bias with the oscillator leaves 150 ns, too little.
     - high
     - The pump's reference, cascode bias and both mirrors' gates run whenever the bias block runs, standby
       included, held by 50 pF on each mirror gate and 100 pF on each cascode bias, and pump_en gates only the
       steering switches (NAND and NOR gates), the follower and the boost. The pump bench starts the pump from
       standby with fb 100 ps late and early and prints the charge of each of the first ten reference cycles against
       the settled charge, and its standby supply current (33.6 uA at tt). The first cycle still misses the settled
       charge by 9.87 % at tt (pump bench, hand run on the pump of commit 4fb6fa0) against the 3 % of project row pump_start.
     - project row pump_start: pump bench (open, signoff/pending); relock bench, whose wake run starts the pump's
       steering as the transistors do
   * - Q2
     - The release was the logic's run from an lclk flip-flop, so every picosecond of the logic's delay after the
       reference edge was a picosecond of wake error: at slow on band 6 at 0.656 V the worst of four phases read
       162.3 ps with 300 ps of logic delay and 879.7 ps with 1000 ps.
     - high
     - A static flip-flop in the top (circuits/release.spice), clocked by REF and gated by osc_en, samples the
       logic's run and releases the prescaler reset, the counters, the accumulator, the divide-by-4 and the
       detector; run low or osc_en low clears it. The wake bench sweeps the logic's delay from 0.3 to 3 ns after the
       lclk edge. Over 0.3 to 3 ns the worst wake error of four phases changes by at most 0.05 ps at slow (band 6,
       0.656 V, 85 C: 218.1 ps, the release 321.1 ps after its reference edge) and 0.14 ps at fast (band 2, 0.6581
       V, -20 C: -336.5 ps, 175.8 ps), against the 5 ps allowed (wake bench, schematic, hand runs on commits
       904fcdc and 5a4bafc with the deck repairs of doc/failures.rst).
     - wake bench sweep at slow and fast (hand runs, README); row relock
   * - Q3
     - R1 (C2 + C3) placed the filter's second pole at 2.76 MHz, inside the bandwidth rows, and the slow corner
       peaked 1.384 dB with 51.1 degrees of margin; with the cold end's 8 % more Kvco it would peak 1.61 dB.
     - high
     - R1 2.94 kohm, C1 550 pF, C2 0.5 pF, R3 0.89 kohm and C3 6.6 pF, with the pump's output legs at sixteen
       times their diodes (detector gain about 180 to 240 uA at the landings): the second pole sits near 7.6 MHz
       with nominal passives. The model bench prints the smallest phase margin of its linear loop over every
       landing. Its linear loop at tt, slow and fast reads 1.888 to 2.158, 1.982 to 2.308 and 1.634 to 1.867 MHz,
       at most 0.656 dB of peaking and at least 67.6 degrees of margin (hand runs on commit 4fb6fa0, loop model
       fitted to the schematic).
     - rows bandwidth_low, bandwidth_high, peaking and project row phase_margin: model bench; the crossings'
       linear loop (doc/crossings.rst)
   * - Q4
     - The output buffer bench drove the buffer from 1.5 times the oscillator buffer's swing at a common mode
       0.23 V too low, so output_swing was signed on the wrong drive.
     - high
     - The output buffer bench runs the transistor oscillator on the band and vctrl nearest 6.05 GHz at its corner
       into the oscillator buffer, which drives the output buffer and the prescaler, enabled at /4 with its
       converter, through the top's wire loads. The oscillator buffer then gives 746 to 901 mV pp differential
       around VDDC - 0.16 V, and output_swing reads 503.9, 447.4 and 559.7 mV at tt, slow and fast against 400 mV
       (outbuf bench, hand runs, schematic), so no block was changed.
     - row output_swing: outbuf bench
   * - Q5
     - L5's largest Vce of the prescaler's npn13G2 (1.57 V in the supply ramp at fast, against 1.5 V) is neither
       a row nor listed.
     - medium
     - The reset pulled vref, which the mode retiming latch compares mcs against, while the counters raised mc in
       the ramp, so the latch's reference device xrm.xdr took 1.57 V. The core's two gates now take vrefc, from a
       divider of their own between q3 and q3n, and the reset pulls that node. The divider bench prints the largest
       Vce of every npn13G2 of the prescaler and converter over the supply ramp and the counting at 6.0, 6.5 and 7.0
       GHz: 1.416 / 1.357 V at tt, 1.320 / 1.329 V at slow and 1.454 / 1.365 V at fast (-20 / 85 C), each on the
       core's tail device in the bench's 0.3 ns ramp (divider bench, hand runs, schematic). With the oscillator
       buffer's real common mode and impedance the same ramp gives 1.628 V at slow and -20 C, which stays open until
       the drawn prescaler is driven through that impedance.
     - project row prescaler_vce: divider bench; divider_bench_drive in signoff/pending
   * - Q6
     - A reference gap of 40 to 140 ns inside a search window ends the start-up with search failed and the loop
       open, with no retry.
     - high
     - The sequencer flags an lclk cycle in which the fb count moves by more than three, a gap of about 10 ns or
       longer, and re-arms the search from its first bit, as a loss of the reference does.
     - Stand-in sweeps of 15, 40, 80 and 120 ns gaps over every lclk cycle from enable to lock
       (tests/test_logic.py), and the case gap_sample in the stand-in and logic benches
   * - Q7
     - The divider miscounts at 6.0 GHz at the slow and cold crossing, which the sign-off did not run.
     - high
     - The mode shifter returns through its own footer and pulls mcs 0.41 V below VDDC at slow and -20 C. The
       converter's pair has a tail at 20 times ib, which a thick-oxide copy of ib feeds from VDD, and 10 um inputs, so
       that it switches at fast and 85 C, where its inputs sit 0.93 to 1.16 V above ground, and q1 to pclk no longer
       moves with the pattern at slow and -20 C. The divider bench searches in 0.5 GHz steps to the first failing
       input: 10.5 / 8.5 GHz at tt, 7.0 / 7.0 at slow and 12.5 / 8.5 at fast (-20 / 85 C, divider bench, hand runs,
       schematic). The counters were left as they were; at slow the mode timing sets the next limit.
     - row divider_speed at both temperature ends; make crossings (doc/crossings.rst)
   * - Q8
     - The low second pole compressed the bandwidth's spread; moved out of band, the loop gain's spread (Kvco 340
       to 510 MHz/V with the detector gain's spread) exceeds the 1.67:1 between the bandwidth rows, which the 2-bit
       trim cannot follow.
     - high
     - Kvco made flatter at the landings: the varactor slices are 22, 13, 9, 8 and 20 units (were 14, 9, 9, 9 and
       18) with the fixed tank capacitor at 452 fF, and the vco bench prints Kvco over 0.40 to 0.80 V on the landing
       band as two ratios. Kvco still does not grow as f^3 over the bands, as the trim assumed: at equal vctrl it
       falls from the lowest channel's band to the highest channel's (500, 492 and 471 MHz/V on bands 5, 6 and 7 at
       slow), so the trim now raises the detector gain with the channel, from 29 units on 29.000 to 32 on 30.250,
       and R1 is 2.94 kohm. The landings then span 1.634 to 2.308 MHz over the three corners (1.41:1), against
       1.725 to 2.753 MHz with the old trim and R1 3.30 kohm (model bench, hand runs; doc/failures.rst). C3 stays
       6.6 pF for the ripple.
     - rows bandwidth_low, bandwidth_high, peaking, phase_margin; vco bench figures kvco_flat_ratio,
       kvco_wide_ratio, kvco_mid_mhz_v
   * - Q9
     - The CPU budget left out the pump view bench and the divider's second temperature end.
     - medium
     - The relock bench fits the views at the chosen landing alone, from probes on the search's paths and the
       detector's zeros at the two ends of the landings (14.0, 12.9 and 15.1 CPU minutes at tt, slow and fast, hand
       runs), and the divider bench's step follows the input period with a coarse search (3.0 to 5.5 CPU minutes a
       run). The README's CPU table carries every bench with its budget.
     - the CPU table of the README; ci_budget in signoff/pending
   * - Q10
     - With REF stopped in standby, the reference divider's TSPC node floats to mid level and draws 26.2 uA.
     - high
     - The divider is now a static master-slave flip-flop of transmission gates (circuits/refdiv2.spice), so every
       node is driven at either clock level. With REF held low or high and q in either state every node sits at its
       rail, and the block draws at most 0.015 uA (fast and 85 C), against 7.0 uA at tt and 25 C and 15.7 uA at fast
       and 85 C for the TSPC toggle (refdiv2 bench, hand runs, schematic; Design failures, Reference divider
       with REF stopped).
     - project rows refdiv2_stopped_rail, refdiv2_stopped_current and refdiv2_toggle: refdiv2 bench at both
       temperature ends; row standby_current
   * - Q11
     - The logic has no clock gating, so 209 flip-flops switch in standby, some 0.6 mA.
     - high
     - Two sg13g2_lgcp_1 cells gate lclk to every flip-flop of the logic, the register bank's opening for each
       bus write and the core's for the edges after it, so that in standby and off only the two cells' clock pins
       see lclk. The standby budget is in the README, block by block.
     - The harness's check that the gated clock stands still in standby, in every stand-in and logic case, with a
       CHANNEL write in standby (standby_write); row standby_current once the standby bench is built
   * - Q12
     - At wake, enabling the outputs kicked the bias block's mirror and cascode lines: vmid rose 0.13 V, the
       oscillator 19 MHz off at the loop's closing.
     - medium
     - Outputs' mirrors and cascodes on own lines.
     - rows wake_vmid, wake_drift, relock
   * - Q13
     - The README left unsaid the bands' vctrl span, which bandwidth the rows hold, and how lock error is read.
     - low
     - The README's rows and table text state each.
     - README results table
