Design review
=============

The plan was reviewed before any circuit was designed. The reviewers had no part in the plan and worked from the
requirements and the plan alone. A second set of cases came later from a reading of the plan, and the L cases from a review of the first loop. Each case that held
is kept here with its fix and the bench or run that covers it. Parts marked *not built yet* stand in
``signoff/pending`` until they exist.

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
     - rows bandwidth_low, bandwidth_high, peaking (loop model, not built yet), vco bench Kvco figures
   * - R3
     - A free-running prescaler and the release latency leave up to 1.2 ns of error at wake, and the R1C1 tail
       holds a 1.16 ns step outside 50 ps for 1.56 us. C2 and C3 floating behind the pump share 10 mV at wake.
     - high
     - Resettable prescaler released with the counters and the detector's reference input, a first count
       shortened by the divider latency, and the whole filter held as one network behind one switch.
     - row relock (not built yet), divider bench restart error
   * - R4
     - With N and F in separate registers, a move from 29.875 to 30.000 passes through 29.000, and the band kept
       from the last search cannot reach a channel two steps away.
     - high
     - One CHANNEL register for N and F, refused whole when out of range. Every write repeats the band search.
     - logic bench cases (not built yet)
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
     - rows jitter and frac_spur (loop model, not built yet)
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
     - logic bench case with the reference stopped (not built yet)
   * - C1
     - Locked on F = 0, the accumulator never overflows, so an s and f applied at its wrap never arrive. A new
       channel reads back but the divider stays on the old one, and the search still succeeds at the old frequency.
     - high
     - s and f are held in static registers in the accumulator, loaded on an fb edge by a load strobe regardless
       of the overflow. The logic must raise load as a strobe synchronised to fb (not built yet).
     - divider bench: a change of s loaded while f is 0
   * - C2
     - Standby during a band search leaves a trial code, and wake does not search again, so the loop closes on a
       band that cannot reach the channel.
     - high
     - A search-pending flag set on enable and on every CHANNEL write, cleared only by a completed search. Wake
       restarts the search from the first bit while it is set.
     - logic bench case (not built yet)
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
     - logic bench (not built yet)
   * - C6
     - The plan set Icp rising with N_frac squared, which doubles the channel term of the loop gain and moves the
       bandwidth to about 1.43 to 2.6 MHz.
     - high
     - Icp falls as 1/N_frac squared, 80 uA at N_frac = 29 down to 72.5 uA at 30.25. One table gives the trim
       code of every channel to the logic and to the benches.
     - snipe.channel and its test, pump trim levels in the pump bench
   * - L1
     - The loop's preset came from tuning decks without the top's wire-load estimates (8 fF on each tank node), so
       the oscillator in the loop sat 16 MHz (41 mV) above its preset and the R1C1 tail held the error near 166 ps
       through the 0.6 us run.
     - high
     - The preset comes from tuning runs of synth.spice itself in the loop's own deck, with the pump off and the
       filter holding vctrl, at the loop's own time step.
     - rows lock_typical and lock_corners: loop bench
   * - L7
     - The whole transistor loop takes 60 to 105 minutes of CPU a corner for 0.5 to 0.6 us, over the 30 minutes a
       corner that the specification allows, and the loop bench at fast ran past its 110 minutes in CI.
     - high
     - The loop bench takes the specification's two runs. The settling run is the loop model, fitted at the
       corner, and gives lock_error_ps. The transistor top runs 0.1 us (twenty reference cycles) from its own tuned
       preset with the 200 ps step, and must hold the accumulator's ratio in every fb period and take the step back
       towards zero. The whole transistor loop is the make target ``transistor-loop``.
     - rows lock_typical, lock_corners, transistor_counts, transistor_correction, model_table: loop bench
   * - L9
     - The loop held a static accumulator-cycle mean of -46 ps at tt and -56 ps at slow. The pump bench drives ref
       and fb through one driver type and put the zero of net charge at -2.5 ps, but in the loop fb rises more
       slowly, from the counters' output stage, than the reference from its 50 ohm source.
     - high
     - A sweep of the detector and pump with the loop's own edges (benches/detector.sp) put the zero of net charge
       per cycle at fb 33 ps ahead of REF at tt and 62 ps ahead at slow and fast. The reference half's edge device
       went from 1 to 0.5 um, which moves the zero to 19, 16 and -9 ps after REF at tt, slow and fast.
     - the loop bench's detector sweep, and rows lock_typical and lock_corners
