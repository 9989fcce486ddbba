Design failures
===============

Each failure met while the blocks were designed, with its cause and the fix. The figures come from hand runs of
the block benches on the schematic.

Bias
----

- The bandgap loop oscillated near 5 MHz. The pole at the mirror gate (about 1 pF on a 2.5 uA diode) sat near the
  crossover. We put 2.4 pF on the amplifier output and raised the diode to 5 uA. A Miller capacitor made start-up
  hunt, so it was not used.
- At the fast corner the core settled in a false state with both core nodes at 0.35 V, the diodes off and the
  amplifier balanced. A start-up that sensed current did not see it. The start-up now senses the Vbe node with an
  sg13_hv_nmos.
- The start-up kick retriggered, and the amplifier output floated at 1.1 V while disabled, so the driver drew
  current. The kick now injects into the amplifier output from the shifted enable and holds it at ground when en
  is low.
- The PMOS-input error amplifier could not pull the mirror gate up to the 1.55 to 1.8 V that the wide mirrors need.
  It now drives the gate through an NMOS and a diode.
- With the cascode gate set too high, the mirror devices fell into triode and the loop drove the gate low. The
  cascode diode was retuned and the mirrors widened for 0.3 V of headroom.
- The first vmid buffer had 2 to 5 kohm of output resistance, and the 180 pF preset took 1 us at slow. A feed
  current, a 1:10 local loop and 15 pF bring it to 0.84 us.
- The block drew 64 uA with its outputs cut. Halving the core, amplifier, diode and buffer currents brought it to
  42 uA at tt.
- Trapezoidal integration rang at the step rate in 2 ns runs of the bias alone. Those hand runs use gear; the
  sign-off benches stay on trap.

Output buffer
-------------

- A series sg13_hv_nmos switch in the ib path, gated at 1.2 V, had too little drive above the diode and the pin
  railed. One wide switch in the common source of every mirror replaces it.
- Tail currents while switching ran 13 % above the operating point because the emitter node rises. The tails are
  sized from transient averages.
- The wire load estimates took the swing at slow to 438 mV. The follower current was raised from 0.2 to 0.3 mA.

Oscillator
----------

- The first cut ran at 8 to 11 GHz, and band 7 stopped in hard saturation (the VBIC self-heating node went to NaN
  and the time step collapsed). The tank capacitance was too small. A 17.6 um fixed MIM and a resized bank bring tt
  to 5.41 to 6.43 GHz.
- The tail current grew 17 % once the core oscillated, because the emitter node rides up with the swing and channel
  length modulation adds current. The mirror length is now 1 um, and the ratio is set on the oscillating current.
- An enable switch in series with the ib pin could not pass 20 uA at slow because of body effect at the diode
  voltage. The switch moved to the common source of the mirror, and every mirror device is thick-oxide because ib
  rises to VDDC when the block is off.
- The top level of the varactor bias ladder (1.36 V under 1.425 V at slow) put its PMOS in triode and compressed the
  stagger. The ladder was redistributed to a top of 1.28 V at tt and 1.32 V at slow.
- Four varactor slices 50 mV apart left Kvco peaking by 12 % mid-window. Five slices 129 mV apart, with larger outer
  slices, hold it within 3 % in one band at tt.
- Shrinking the varactors barely lowered Kvco, because their capacitance was comparable to the 150 fF coupling
  capacitor. The coupling capacitor was reduced to 138 fF instead.
- The rppd contact heads add about 64 ohm um / w, so a 220 ohm load came out at 253 ohm. Resistor lengths now include
  the head term.
- Varactors drawn with ng above 1 had half the Q of ng = 1 in the rfmode model, so every varactor is ng = 1 with m.

Detector, pump and filter
-------------------------

- The pump mirror ratio came out 15 % high, because the PSP sg13_lv_nmos output conductance is about 15 %/V even at
  2 um length. Every branch is now cascoded, with shared cascode biases.
- The cascode bias was derived from the mirror gate, which needed the cascode bias in turn, so a state with no
  current existed. The NMOS cascode bias now mirrors from the PMOS one, which comes from the reference input.
- The thick-oxide enable switch in the ib path passed less than 10 uA at slow and -20 C, and the pin rose to 4.5 V.
  It was widened to 80 um and the reference gate voltage lowered.
- DN was 13 % low because the short NMOS cascodes needed more gate voltage than the reference cascodes. The cascodes
  now match in current density at 0.5 um length.
- The UP switch was driven one inverter later than its dummy, which left 3.4 fC a cycle (about 40 ps of static
  offset). Both detector outputs now pass two matched stages.
- Steering transients left 1.7 fC a cycle (about 20 ps of offset). The reference half's edge device is narrower
  than the feedback half's, and the offset is now -8 to +2 ps over the corners.
- A two-inverter delay in the reset path gave 290 ps of reset pulse at slow, and 88 ps at fast without it. The delay
  pair was removed and the reset path resized, for 102 to 234 ps.
- The tri-state pump leaked 5.8 nA with DN high through the low-threshold output devices. The output cascode sources
  are parked at the far rail when the pump is off. With UP high it still leaks 1.02 nA at 85 C.
- The lock window threshold followed the MOS corners because the charging PMOS resistance was comparable to the
  timing resistor. The charger was widened; the 20 % that remains follows rppd and cap_cmim.
- In the spur bench the operating point lost its initial conditions at slow and -20 C (gmin and source stepping
  failed), putting vctrl at 0.24 V. A 1 Tohm shunt option (rshunt) lets it converge.

Divider
-------

- The load pulse of the applied s and f registers was too short (its delay inverter was 0.6 um long), so the
  registers were never written and every count was 28. The delay device is now 1.5 um long, for a pulse of about
  330 ps at tt and 480 ps at slow.
- The prescaler reset pulled its reference only 0.1 V down, because the thick-oxide NMOS with a 17 kohm source
  resistor acted as a follower. A plain 2 um thick-oxide NMOS to the footer node gives about 0.45 V.
- The converter's 5.8 kohm level-shift resistors, loaded by the NMOS gates, and a saturated tail gave about 250 ps
  of delay and a partial swing. A diode under each follower and a tail-less NMOS pair with a mirror load bring it to
  about 150 ps at tt.
- The combinational mc decode settled 600 ps after the clock edge (fb in a stack of four, 22 fF of thick-oxide gate
  load), so the wrong cycle was swallowed. mc is now registered from a decode one state early, on a seven-state
  twisted ring that needs no inverted inputs.
- The DC operating point of the CML latches with TSPC dynamic nodes fails at random. The divider bench ramps the
  supplies from zero and starts without an operating point.
- In the divider bench the reset inverter's pins were swapped, so the prescaler reset floated.
- At slow the mc path (converter 240 ps, counter register up to 220 ps, mode shifter up to 177 ps) was longer than
  one prescaler output period at 6.5 GHz, so mc was taken a cycle late and the extra /5 cycle moved into the next fb
  period. Halving the shifter resistors moved the limit from below 6.0 GHz to 6.0 GHz. The converter is now one
  stage shorter (the clock follows the prescaler about 170 ps later) and the mc register and inverter are stronger.
- A one-inverter converter with unequal edges (132 and 215 ps) shortened the clock's low phase, and the decode
  gate's clocked pull-up could not raise its node in time, so mc stayed high a second cycle. The output inverter
  now has equal widths and the decode pull-up is twice the pull-down width.
- At 7.0 GHz and slow, the applied swallow bit arrived 458 ps after its clock edge, after the decode's last chance,
  which gave an extra /5 at a channel change. The fb inverter and the load pulse gates were strengthened.
- A 3 um converter pair drew 0.62 mA at fast. A 2.5 um pair and mirror draw 0.53 mA and still pass 7.0 GHz at slow.
- While the supplies ramp with the prescaler held in reset, one npn13G2 reaches 1.57 V of Vce at fast for a moment
  (1.55 V before these changes). It stays under 1.22 V in operation. This is not fixed.

The attempts on the slow-corner speed, each with the highest input of the divider bench at slow:

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - slow, highest input
   * - 0
     - first cut
     - below 6.0 GHz
   * - 1
     - shifter resistors halved
     - 6.0 GHz
   * - 2
     - one-inverter converter, stronger mc register and inverter
     - fails at 6.5 and 7.0 GHz
   * - 3
     - smaller shifter devices, halved load or degeneration (delay only, rejected because mc sat only 30 to 80 mV
       below the reference)
     - not counted
   * - 4
     - attempt 2 with equal converter output edges
     - fails at 6.5 GHz
   * - 5
     - and decode pull-up twice as wide
     - 6.5 GHz
   * - 6
     - and stronger fb inverter and load pulse gates
     - 7.0 GHz
   * - 7
     - and three current-source npn13G2 replaced by rppd, converter pair 2.5 um
     - 7.0 GHz (tt and fast 8.0 GHz)

Loop bring-up
-------------

- The bias stand-in's reference outputs were left open in the first stand-in stage, and ngspice crashed with a
  segmentation fault while applying the initial conditions. Each stand-in output now has a 1 Mohm path to ground.
- The stand-in oscillator's phase integrator was charged to I R by the operating point, which put its phase near
  6e15 cycles. Its current is now gated off at time zero.
- The operating point of the whole loop fails when the bandgap and the CML latches are solved together (the search
  ends in NaN at the bandgap core). Each loop and tuning deck now starts from a .nodeset made of two partial
  operating points: the deck with a stand-in bias, and the bias block alone with diode loads.
- At the slow corner the operating point of the whole loop still fails, even from the .nodeset of the two partial
  operating points, with the bias nodes pinned by .ic, with KLU or the default solver, with or without the shunt
  conductance, and with a pseudo-transient operating point. The search ends with NaN at the self-heating node of
  an npn13G2. With the present divider the operating point at slow converged in the sign-off run of CI, but the
  search stays fragile there.
- The first whole transistor loop at tt did not settle within the run: 148.9 ps against the 50 ps of lock_typical.
  The oscillator in the loop settled at a mean vctrl of 0.567 V, 41 mV above the preset of 0.526 V from its
  open-loop tuning curve, so the loop spent the run slewing C1 with a mean error of 110 to 190 ps. The tuning decks
  left out the top level's wire-load estimates (8 fF on each tank node, 10 fF on each buffer output, 4 fF on vctrl).
  With vctrl forced to 0.526 V through 10 kohm, the whole synth deck oscillates at 5.9085 GHz against 5.9248 GHz in
  the tuning deck. The preset now comes from the top itself: the loop bench tunes benches/loop.sp with the pump off
  and the filter holding vctrl from its initial condition, at the loop's own time step, and takes out the fit's
  residual with up to two Newton steps.
- The operating point of the top with the pump off failed at fast, and at tt with the pump on it failed for band 3
  from the guess of the two partial operating points, although band 4 converged. Every run of the top now starts
  with the pump on, which a tuning run turns off 100 ps later. A run starts from the initial transient solution of
  the bench's previous run, and falls back to the partial guess only where that fails.
- With the preset from the top, the hand runs of the loop bench over 0.6 us settled the 200 ps step within about
  0.3 us and gave 48.4, 57.1 and 132.2 ps of lock error at tt, slow and fast, and took 87, 83 and 104 minutes of
  CPU, against 51 to 54 minutes in the sign-off run before. A 33 ns run of the old and the new deck took the same
  time on this machine, so the decks did not get slower. Because the fast corner alone would have taken most of
  CI's time, the run now ends 0.5 us after release, which gives 48.7 ps at tt from the same waveform.
- At tt and slow the loop holds a static accumulator-cycle mean of -46 and -56 ps (review L9). At fast the loop
  settles 7 mV of vctrl below the preset tuned with the pump off (5 mV above it at slow, 1 mV at tt), so an offset
  of about 3 MHz decays through the R1C1 tail and the error is still -129 ps at the end of the run. Turning the
  pump off is not the cause: at fast, on band 2 at 0.5196 V and with the dividers held, the top runs at
  5.92480 GHz with the pump off and 5.92487 GHz with it on. The cause is not found yet.
- vctrl carries a ripple of about 55 mV peak at twice the oscillator frequency (11.9 GHz), likely because the
  varactor currents of the two tank halves add there and the filter has no drawn C3.

The two runs of the loop bench
------------------------------

- CI failed on the commit that ran the whole transistor loop for 0.5 us at every corner: signoff ended in SIGNOFF
  FAIL after 7136 s. The part of CI's output that we could read gave only the verdict. The run's length matches the
  loop bench at fast reaching its 110-minute limit, which signoff counts as a failure; that bench took 79 minutes of
  CPU on this machine. The loop bench now takes the specification's two runs: the loop model settles the step, and
  the transistor top runs 0.1 us from lock.
- The first loop model kept the transistor detector, pump and bias around the behavioural oscillator and divider.
  The oscillator's 3.3 ps step then made every time point cost 12 ms of device evaluation, and 0.5 us would have
  taken about 30 minutes. The detector and pump are now views fitted to a transistor sweep, and the model runs
  0.6 us in under a minute.
- The transistor sweep of the detector and pump with the loop's own edges showed a curve of net charge against
  phase that bends near its zero: 82 uA of slope below it and 107 uA just above at tt. Because the fractional
  pattern spans more than 100 ps, the loop's mean settles further from zero than the curve's own zero (-49 ps in
  the model against -33 ps for the zero at tt). The view uses two slopes that meet at a fitted kink.
- The sweep's operating point failed at slow with NaN at the thermal node of an npn13G2 in the bias block, also
  with a .nodeset from the bias block's own operating point. It now starts from the same two partial operating
  points as the top.
- One sweep started with vctrl at 0.30 V, not at its .ic of 0.5666 V, and its curve had no zero. The bench now
  refuses a sweep whose initial solution is more than 5 mV from the requested vctrl. Sweeps run before that check
  (among them a wider edge device in the fb half) are not used.
- The reference half's edge device was trimmed with the sweep. With 1 um the model's loop settled to -49, -71 and
  -79 ps at tt, slow and fast, with 0.7 um to -25 ps at tt, and with 0.5 um to +7, +7 and -29 ps. The trim is 0.5 um.
- The first divider view chose the ratio of the period that starts at an fb edge from the sum that the edge
  makes, one period later than the transistor counters do, which take it from the sum before the edge. The model's
  fractional pattern then ran one reference cycle out of step, its first accumulator-cycle mean was 198 ps against
  the transistors' 92 ps, and the agreement with the transistor top was 53 % at tt. With the view's ratio taken
  as the counters take it, the same runs agree within 4.6 %, and every fb period of the transistor run holds the
  ratio that the count check expects.
- The transistor run's correction was first taken as the fall of the accumulator-cycle mean's magnitude, negated
  when the mean changed sign. At fast the transistor top took the mean from 82 to -1 ps within its twenty cycles,
  a correction of the right sign past zero, and that definition printed -80.5 ps. The correction is now the
  move of the mean against the sign of its first value, 83 ps there.
- At fast the model and the transistor top disagree by 21 % over the twenty cycles, because the top in the loop
  runs about 3.7 MHz above its open-loop tuning curve. A 60 ns run of the tuning deck at fast (band 2, pump off)
  shows the oscillator drifting from 5.9248 GHz at 3 to 8 ns to 5.9388 GHz by 40 ns, at nearly constant vctrl.
  The tuning window of 3 to 8 ns after release was checked at tt alone, where the frequency holds within 20 kHz.
  The cause of the drift is not found yet, and the tuning window is not changed yet, since 45 ns tuning runs would
  cost about 50 minutes of CPU at fast.
- In one sign-off run on this machine, with three whole transistor loops and other hand runs sharing its eight
  cores, the divider bench at fast ran past its 20 minutes and signoff failed the spec step. The divider bench's
  limit is now 40 minutes. Nothing in the bench changed.
- Since the trim, the whole transistor loop over 0.6 us gives 10.42, 24.26 and 76.25 ps at tt, slow and fast,
  against 11.83, 10.29 and 23.53 ps in the model. At fast it overshoots to -76 ps and settles 7 mV of vctrl below
  its tuned preset, as before the trim. The fast corner's miss is therefore not the detector's. It goes with the
  oscillator's drift after start, which the tuning window leaves out. That link has not been checked by a run yet.

Loop model, logic and corners
-----------------------------

- The first oscillator view turned at the oscillator frequency, so every long run of the model took the 3.3 ps
  step: 0.6 us took about a minute, and a cold start with the logic would have taken half an hour. The view now
  turns once every feedback period, at the oscillator frequency over the ratio that the accumulator view selects,
  and the long runs take a step ten times longer (33 ps) or twenty times longer for the logic bench (66 ps). At
  100 ps the first-order steps that ngspice takes after every breakpoint slowed the pair by 0.17 %; at 33 ps the
  table error is 0.0014 %, and at 66 ps 0.015 %.
- The transistor filter costs about three quarters of the model's time at every step (PSP switches and the rppd
  model); the model keeps it, as the plan asks.
- A second Icarus instance in one ngspice run fails ("This VVP simulation has already run and can not be
  reused"), so the divider view could not stay in d_cosim beside the logic. The accumulator, the applied
  registers and the /4 are now XSPICE gates, as the plan gives them.
- The period measured from the view's feedback edges jittered by up to one 33 ps step, which read as a 0.065 %
  table error over eight periods. The table check now takes the pair's own zero crossings.
- A view that started its pair on run while the detector's reference input was also released on run let the
  first reference edge arrive 5 ns before any feedback edge, and the model's first step response overshot to
  -112 ps. The pair now starts on the reference edge after run and a fitted delay, and the detector view's reference
  input is released with it, as the transistor release does.
- The lclk view's toggle input lost its driver when the detector's views moved into their own subcircuit, and a
  cold start never left reset. The reference divider view has its own pull-up now.
- ngspice rejects a time step now and then after the Icarus shim has already advanced, and the shim prints "time
  reversal" with the two times. The logic bench accepts that line only when the logic went back by less than one
  time step (10 to 20 ps were seen) and fails on any other.
- `stop when` in a control section sees only saved vectors, so the harness's finish flag is saved.
- The droop include first moved the held filter by 0.5 mV instead of 5 mV in a test run. The measurement now reads
  the C1 node itself, and the relock bench fails unless the model's move agrees with the transistors' within 20 %.
- Tuning curves taken from one run with vctrl stepped through five levels were 30 MHz off at the third level, because
  the varactor gates settle through 20 kohm with about 4 ns of time constant. Each point is its own run now.
- The top's operating point fails at vctrl 0.35 V on band 1 at tt. Such a point is taken 13 mV higher.
- At 85 C the top's operating point is not found at tt and fast (from 46 C up at tt), with the partial guesses, with
  a full solution from 44 C, with uic and with a supply ramp. ngspice names npn13G2 devices of the bias block, the
  output buffer and the prescaler, and a single npn13G2 at 44 C and above prints the model's "temperature limiting
  function received NaN" message. The slow corner converges at 85 C. The relock row is therefore open at tt and
  fast.
- The cause: an npn13G2 that is off or barely on (Vbe below about 0.4 V) can stall ngspice's Newton search at its
  iteration limit, even held at its exact terminal voltages, and which devices stall changes from one degree to
  the next. One such device alone (Vbe 0.2 V, Vce 0.36 V, tt) converges at 20, 25, 27 and 40 C and stalls at 26,
  60 and 85 C; gmin or source stepping converges it, while looser tolerances, more iterations or no self-heating
  do not. In the top the stalling devices were off devices of the prescaler's mode retiming latches, and the top
  failed from a .nodeset at its exact solution from 26 C up. A DC temperature sweep from 25 C follows one
  continuous operating point to 85 C, so there is no second state. A run whose partial start fails now takes the
  top's operating point at a start temperature, carries it to the corner with a DC temperature sweep, and holds
  every node with .ic; the coil's nodes stay free, because an .ic there started the inductors without the 56 mA of
  the tank kick and moved a tuning point by 0.4 MHz. With that start the tuning points converge at tt and fast at
  85 C, and a forced stepped start at slow gives the same frequency as the old one (5.25865 GHz). The "received
  NaN" message comes from a free self-heating node at the start of the search and is harmless on its own.
- The relock bench at tt and 85 C then ran through its band table (12 runs, 1.8 to 3.4 minutes of CPU each with
  the stepped start), the droop (+0.05 mV) and the four wake runs (-9.6, -51.7, -94.0 and 32.5 ps), and stopped
  in the model: the view's own first error, -37.4 ps, cannot be made as early as the -94.0 ps wanted. At slow and
  85 C the bench ran to its last check and stopped there, because the model's first error after wake, 176.2 ps,
  differs from the transistors' worst of 156.1 ps by 20.1 ps, over the 20 ps it allows. The wake runs write their
  folder first now; the first run at tt stopped on that.
- The relock bench at tt and 85 C on the repaired blocks (hand run) read a droop of +0.43 mV over 200 us with
  0.79 nA of leakage and wake errors of -6.4, -48.6, -90.8 and 35.8 ps, and stopped again where the view's own first
  error, -37.2 ps, is later than the -90.8 ps wanted. A release delay shifts the view's first edge only later. An
  error earlier than the view's own now takes a reference period more of delay, so that the first feedback edge
  meets the next reference edge, and the detector, released with the view, sees no edge of the period between.
- With the pump off in a tuning run, the bias block's pump current pin floated up to VDDC, took its cascode out of
  saturation and kicked the shared cascode bias by 45 mV, so vmid sagged 12.7 mV and the oscillator's tail
  reference dipped for over 100 ns: 4.4 MHz of drift at tt and 9.9 MHz at fast between 3 to 8 ns and 40 to 60 ns.
  A diode clamp on the pin (xclampicp) holds it near 0.9 V when the pump is off and is off at the pump's 0.27 V;
  the drift is now 0.30 MHz at tt and 3.6 MHz at fast. The rest at fast is the oscillator's own start: the tail
  mirror gate settles with about 11 ns and the varactor ladder more slowly. Reading the tuning runs from 25 to 30 ns
  would remove it at 3.75 times the cost of each run. The clamp carries the pump's 10 uA in standby.
- The oscillator bench loaded its block with estimates (L2). benches/oscillator.sp now holds every load that the
  top puts on the tank and agrees with the top's tuning run within 0.5 MHz. At tt and fast, 85 C, its operating
  point with the tank held apart is not found, and those runs start from a 10 fC kick instead.

Attempts on the filter's C3 and the detector gain
-------------------------------------------------

These repairs were made and checked on their blocks, but they are not in the netlists yet, because together they
move the loop's lock point and one of them breaks the top's operating point.

- C3 (L3). A 5.5 pF cap_cmim on vctrl with R3 at 1.07 kohm (rppd w=1u l=3.89u, xc3 w=60.5u l=60.5u) brings the
  ripple at twice the output frequency from 53.6 to 8.9 mV at 0.6 V on the top at tt (10.1 mV at 0.45 V, 7.2 mV
  at 0.75 V), with the R3 C3 pole at 24.3, 20.3 and 29.6 MHz at tt, slow and fast. It also moves the oscillator
  61 MHz lower at the same vctrl and raises Kvco to 455 to 482 MHz/V, and below the third pole C3 adds to C2, so
  the filter's second pole falls from 7.4 to 2.2 MHz and the phase margin to about 50 degrees. With the pump
  unchanged the lock vctrl then rises to about 0.7 V at tt, and the detector's static error moves to +65 ps,
  because the pump's idle current runs to vmid and every edge moves the cascode drains by vmid - vctrl (about
  1.1 ps per mV).
- Detector gain (L8). The reset gate took the reference half's latch node, which falls slowly through its narrow
  edge device, so the reset-only pulse's width moved with the phase and the gain ran 25 to 40 % over the pump
  current on the up side. With the reset taken from the buffered outputs, the idle current steered to a node that a
  follower holds 14 mV above the output, and one more unit in the pump's base, the detector sweep at tt (trim code
  1, vctrl 0.5666 V) gives slopes of 73.6 and 78.0 uA and its zero of net charge at -0.06 ps, and the pump bench
  gives 76.7, 75.3 and 77.1 uA of gain and 8.0, 15.0 and 5.3 ps of offset at tt, slow and fast with ref_spur at
  -93.3, -90.6 and -95.3 dBc. The up and down slopes still differ by more than 5 % at slow (67.4 and 77.4 uA) and
  fast (90.8 and 76.1 uA); the likely cause, not yet checked, is that both steering switches are off at the gate
  crossing, for which make-before-break drive is the next attempt. The reset pulse widens to 251, 353 and 182 ps,
  and the pump draws 58 uA more. With that pump the top's operating point is not found, at any band, with the same
  partial guesses that serve the present pump, so the change is held back until the top starts with it.
- With the repaired pump the top's operating point failed because the guess deck is solved by a plain
  operating point, which ignores .ic: the pump output floats there (0.744 V at tt) and the follower's nodes follow
  it, while the run holds the output at vctrl, and ngspice does not converge from nodes 140 mV off. Taking the
  guess from the start of a transient solved from that operating point made the top start at tt, slow and fast
  (band 4, 0.6 V), with the present pump as well. This change to the bench is held back with the pump.
- Make-before-break steering was tried against the unequal slopes of the repaired pump. Both steering switches
  are indeed off at the crossing (the cascode drains jump by 30 to 70 mV), and the interlocked drive removes the
  jump, but the up and down slopes still differ by -13 to +25 % and the zero of net charge moves by +25 to +31 ps,
  so the gap is not the cause and the drive was not kept. The detector sweep with the loop's edges cannot resolve a
  5 % split either: the split changes sign with the direction of the sweep, and because the reference half is 38
  to 66 ps slower, only three or four points of each sweep lie beyond the phase where UP and DN are equally long.
- Two measurements misled on the way. The pump bench's gain was a secant through search points a few ps from its
  zero, inside the soft region, and read 112.5 uA at tt; it should come from runs stepped across the zero in both
  directions with a kinked fit. The sweep with the loop's own edges reads high on the side swept first, because it
  starts from the preset: reversed at slow it turned 67.5 and 76.2 uA into 73.0 and 70.5 uA.

- With the pair started on a reference edge, the loop bench sets the model's first error by its release delay to
  200 ps, while the transistor top's reference phase gives 174 ps there, so the sign-off run's model_agreement rose
  from 4.62 and 2.81 % to 15.81 and 14.08 % at tt and slow, and from 21.33 to 27.72 % at fast. The model's start
  should take the transistor run's own first error.
- The model's lock window view had set and reset swapped on its flag flip-flop, so near never flagged a cycle and
  the logic qualified lock after 64 cycles whatever the phase. The logic bench's frequency-step case caught it (lock
  never lost after a 40 MHz step, with errors of 550 ps). Mended, the logic bench at tt passes 13 of its 14 cases,
  with cold starts of 8.50 to 8.74 us to the lock flag. The window_wrap case still failed its coverage check: the
  loop model repeats the same phases on every run, so a window edge falls within 100 ps of a /4 wrap only by
  chance (about 0.5 % an edge), and its 9 windows had none on either side. The harness now steers the wrap: it fits
  the wraps of an open window and pulls the oscillator view by 500 MHz for the time that moves one wrap to 50 ps
  before or after the sampling edge of the closing strobe. A steered window gains up to four fb cycles, so the next
  channel write cuts each steered search short and only the unsteered searches must lock. The case alone at tt
  then passed with 13 windows, 3 edges just after a wrap and 2 just before (79, 67, 56 and 55 ps from the steered
  wraps); with the pull tied low in a copy it fails its coverage again.

Loop gain
---------

- The model bench's first runs on the schematic, with the pump's reference at 16 units, gave closed-loop
  bandwidths of 2.34 to 2.75 MHz at tt, 2.51 to 2.93 MHz at slow and 2.14 to 2.42 MHz at fast over the eleven
  channels, so bandwidth_high missed at tt and slow. Across the corners the bandwidth follows the filter's rppd
  more than Kvco: Kvco at the landing points stays within 373 to 439 MHz/V, while the slow corner's high R1 lifts
  the bandwidth and the fast corner's low R1 lowers it. The whole spread, 2.14 to 2.93 MHz, is 1.37 to 1, within
  the rows' 1.67 to 1, but centred 25 % high, because the detector gain runs 10 to 30 % over the pump's DC current
  (review L8).
- The pump's reference now takes 20 units instead of 16, so every leg and the output fall by a fifth, to 58 to
  64 uA, with the trim steps in the same ratios. The model bench at slow then gives 1.93 to 2.27 MHz, with peaking
  of at most 0.42 dB and margins of 68.7 to 71.9 degrees; the detector slopes at trim code 1 fell from 94.7 and
  73.3 uA to 76.7 and 57.9 uA. This is the first attempt on bandwidth_high by the loop gain; the detector repair of
  L8, which would bring the up and down slopes together, is still held back.

Crossings
---------

- `make crossings` (benches/crossings.py, doc/crossings.rst) ran the vco, divider, pump and outbuf benches at the
  four crossings. At slow_cold (ss, wcs, -20 C, low supply) the divider miscounts already at 6.0 GHz: fb periods of
  about 28 input cycles where 29 to 31 are due, with the prescaler mostly at /4. The single-ended mode shifter
  pulls mcs only 0.207 V below VDDC there, against vref 0.169 V below, a margin of about 40 mV (0.146 V at slow),
  because the cold slow NMOS with wcs resistors pulls weakly while the core swing is large. At slow_rc_best the
  divider reaches exactly 6.5 GHz. Every other figure at the crossings meets its limit.
- A repair of the mode shifter was tried on a copy of the netlist, not yet in circuits/: the shifter returns to
  VSS through its own footer gated by en, with rppd at 2 and 12.5 um, so that it pulls mcs 0.41 V below VDDC at
  slow_cold (0.24 V before) with rise and fall of 75 and 61 ps. Returned to vssx instead, the stronger shifter
  lifted vssx by 16 mV, which raised the counters' pclk low level at slow_rc_best and cost that crossing 0.5 GHz;
  an NPN current source switched in its emitter was slower than the plain NMOS. With the footer the divider bench
  gives 6.5, 8.0, 7.5 and 8.0 GHz at slow_rc_best, tt, slow and fast (1.5 % more prescaler current at tt), and at
  slow_cold every count at 6.0 GHz rounds to the right ratio, but the bench still reads 0: an fb edge after a /5
  cycle comes up to 0.44 input periods late, against the 0.3 it allows, because the converter's delay to pclk
  rises from 274 to 316 ps after a /5 cycle and the counters add about 30 ps. At 6.5 GHz the counters put out mc
  490 ps into a 615 ps output period. The slow and cold crossing therefore needs a faster converter and counters
  as well as the shifter.

Loop core repairs
-----------------

Logic:

- The sequencer acted on the one-cycle write pulse of CHANNEL (review N3). A write whose pulse fell on the edge
  where the preparation handed over to the search, or on the last edge of wake, set the pending flags, but no later
  state read them, and the loop locked on the old codes. A sweep of the write over every lclk edge in the stand-in
  found it at edge 195 after enable and edge 15 after wake on the old RTL. Every state now acts on the pulse or the
  pending flag, a search never starts on a write's edge, and the search-pending flag clears when a search starts.
- Standby written during start-up went through SLEEP, which decodes to run (review N4). The sweep over the start-up
  found run and the oscillator enables rising at edges 151 to 166 after enable, and pump_en rising at edge 786, where
  the search ended on the request's edge. Standby from any state but CLOSED now goes straight to STANDBY, and no
  output leaves its standby level while standby is set.
- The harness's load check compared the strobe's codes with CHANNEL as it stood when load rose, not when s and f were
  set, so a write on edge 167 or 168 failed on both RTLs. It now compares with CHANNEL two edges earlier.

Detector, pump and filter:

- A first follower with both input pairs' mirrors tied at one node drove a common-source output. That node sat near
  0.38 V, below the NMOS pair's sources at high inputs, so the output could not pass 0.61 V (185 mV of error).
  Folding the NMOS pair through PMOS cascodes into the PMOS pair's mirror brought the error under 1.5 mV at tt, slow,
  fast and both crossings.
- An .ic on the follower's output put it out of step with the follower's inner nodes, so it walked 6 mV and the
  charge per cycle drifted by about 1 fC. The pump bench leaves that node free.
- With 12 and 6 um steering switches the zero of net charge moved +15 to +21 ps from 0.60 to 0.40 V, because each
  switch's channel charge follows its overdrive and so vctrl. Switches of a quarter of that width bring the spread to
  2.6 to 10.3 ps over the corners and crossings, and the detector gain from 0.86 of the DC current to about 1.0.
- At slow_cold the detector started from its floating latches, which pulled the follower's node 100 mV off, and the
  class-A output slewed for about 25 ns, so the slopes read 25 against 106 uA. The pump bench holds the detector in
  reset until 0.5 ns before the first reference edge.
- With the reset taken from the buffered outputs, the zero moved to +41 ps with a 0.5 um edge device in the
  reference half, and to -22 ps with 1 um. 0.7 um centres the corners.
- The bias block's pump reference is 8.0 to 9.85 uA over the corners, not 10 uA, and the detector gain follows it.
- The architecture's filter (R1 4.5 kohm, C2 0.5 pF, about 150 uA) spans 1.61 to 2.63 MHz at tt over Kvco 352 to
  480 MHz/V and the two end channels, because its bandwidth grows about 1.07 times as fast as the loop gain. With
  R1 7.7 kohm, C1 360 pF, C2 2 pF, R3 1.16 kohm and C3 5.5 pF the same grid spans 1.514 to 2.462 MHz over tt, slow
  and fast (linear loop on the filter subcircuit, schematic), with 52 to 66 degrees of margin. The margin to both
  bandwidth rows is 1 to 1.5 %.
- In the pump bench's tank deck, `$&vdd` inside an AC plot read node VDD's AC value (0), so every band read as band 0.
  The parameter was renamed.
- At slow the top's partial guess failed with every stepping method and the pseudo-transient, after about 8 CPU
  minutes, and run_top raised instead of trying the stepped start. A failed partial start now goes on to the
  stepped one, and the guess decks hold the .ic nodes (pump output and filter) with sources, because a plain
  operating point ignores .ic and the follower then tracks a floating pump output.
- With the pump off and the filter not held, the pump's standby clamp pulls the filter toward vmid during a tuning
  run. The logic never turns the pump off without holding the filter, so the tuning runs now hold it too.

Oscillator settling:

- With the pump off, the bias block's icp pin floated up, kicked the shared cascode, sagged vmid and dipped the
  oscillator's tail reference. The diode clamp xclampicp is in the bias block now, and on a deck of the oscillator
  with the real bias, its next stages and the filter (band 4, 0.6 V) it took the drift from the 10 to 15 ns window to
  the 35 to 40 ns window from 3.2 to 1.46 MHz at tt and from 10.1 to 6.0 MHz at fast.
- The tail drains rise about 0.2 V as the core starts and kick the 146-unit mirror gate through their overlap
  capacitance, and through the 20 uA diode the gate relaxed over 10 to 15 ns. A capacitor on the gate stretches the
  kick instead. An 80 uA reference (xref m=4, and sixteen bias units on ivco) settles it in about 2.5 ns.
- The varactor gates draw charge from the ladder as the swing builds. With the tail repaired alone the drift was still
  1.04 MHz at tt. 2.7 pF on every level gave 0.11 MHz but held the ladder at 0.60 V of its 1.28 V for 400 ns after a
  wake, so the ladder runs at 40 uA through 3.3 kohm steps instead, which gives 0.098 MHz at tt and 0.157 MHz at fast
  on the same deck. The ladder's levels are therefore not decoupled (L6), and vmid is, with 2.7 pF.
- At 43 uA the replica's current raised vmid by 40 mV and moved band 4 down 142 MHz. The matched sink xvmid takes the
  same current back to VSS.
- Long sink devices (l=4u) added about 0.75 pF to the tail gate, and the drift rose to 0.27 MHz. Short units (l=1u)
  mended it.
- The first xvmid shared the tail's source node ns. With the oscillator disabled and the bias running, ns floats and
  the 80 uA from the bias block's ivco pin found a path through xvmid into vmid, which settled at 1.23 V in the bias
  start-up run (the model bench's bias view failed on it). xvmid has its own off switch now, and vmid settles at
  0.598 V at tt, ready 1.10 us after bias_en.
- A vco bench with the top's loads (the real bias block, the prescaler held in reset with its converter, the output
  buffer into 100 ohm and 200 fF, the filter and every wire load of the top) was built and agreed with the top's
  tuning runs within about 0.2 MHz at tt. It took 17.6 to 27.3 CPU minutes a run against the 3 budgeted, because the
  prescaler doubles the cost of each simulated ns, and its operating point was not found at fast and 85 C, which
  needs the top's stepped start. It is not the sign-off's vco bench, which keeps its estimated loads with the 80 uA
  reference (L2 and N8 stay open). At fast and -20 C it read 0.968 MHz of drift, from vctrl drooping 2.24 mV with the
  pump off and the filter not held.
- In the top with the pump off and the filter not held (60 ns, band 4, 0.6 V), vctrl fell 4.9 mV at tt and 9.3 mV at
  fast, and the frequency followed it. Referred to each window's mean vctrl, the 10 to 15 ns window lay within 0.08 and
  0.33 MHz of the 50 to 60 ns window at tt and fast, and the 3 to 8 ns window 0.30 and 1.58 MHz below it.

- With the repaired filter (C1 360 pF behind R1 7.7 kohm, R1 C1 of 2.8 us) and about 82 uA of detector gain, the
  acquisition from the vmid preset after the band search is about twice as slow: `make cold-start` gives 19.88 us
  at tt on 29.625 against 9.89 us on the first-cut filter (loop model with the logic, fitted at tt to the
  schematic). The architecture's filter (R1 4.5 kohm, 144 uA) acquires faster but spans up to 2.63 MHz of bandwidth.
  A faster acquisition (a higher pump current or a lower R1 until lock, or a preset nearer the landing point) is the
  next attempt on cold_start.

Acquisition:

- The slow part of the cold start is the tail that R1 C1 sets: the loop closes at vmid, the landing vctrl lies up to
  0.1 V away, and the phase error decays from about 500 ps with a time constant near R1 C1 (2.8 us at tt in the
  model's cold start on 29.625, where C1 moved from 0.598 to 0.695 V and the loop closed 7.85 us after bias_en).
  In a hand run of the model with a view of three times the pump's current into C1 from the loop's closing for
  3.4 us, the cold start fell from 19.88 to 11.16 us, and with eight times to 9.52 us. The pump therefore has an
  acquisition boost: three times its output legs, steered into C1 past R1 while the logic's fast output is high,
  from the loop's closing until lock is qualified. Only the integral path speeds up, so the loop keeps its margin.
- The first boost cut its mirrors off with switches in their sources. In the low-overdrive mirrors the switches'
  20 mV cost the PMOS source 45 % and the NMOS sink 20 % of their current, the follower could not hold the idle node
  against the difference, and with the boost on the pump's own slopes fell from 95.6 and 88.2 to 78.7 and 60.0 uA and
  its zero moved by 17 ps (detector sweep at 0.6 V, tt, schematic, hand run). The boost mirrors now take the pump's
  gates through pass gates and are held off at the rails: the pump's slopes stay at 96.4 and 81.3 uA with the boost
  on, the boost adds 310 and 250 uA, and the zero of the whole moves by about 4 ps.
- The first RTL for the boost registered fast from the loop's state, so it stayed high for one lclk cycle after a
  CHANNEL write or standby had turned the pump off. The harness's new check (no boost with the pump off or the filter
  held) failed on 282 edges of the write sweep from enable, 66 from wake and 226 of the standby sweep in the
  stand-in. fast is now gated with the pump and hold outputs as they stand.
- At slow, after the boost, the model's cold start on 29.000 settled within 40 ps by 8.5 us but flagged lock only
  at 20.01 us and lost it again at 24.3 us (model bench at slow, hand run). The model's lock window was the design
  value of 400 ps at every corner, while the UP and DN pulses at slow carry a 357 ps reset pulse. The transistor
  lock window alone, with UP pulses that widen by 5 ps each reference cycle (benches/lockwin.sp), flags from 312.5,
  392.5 and 497.5 ps at fast, tt and slow: 130 to 140 ps beyond each corner's reset pulse. Every fit now measures
  the window at its corner. That alone left the same failure at slow: the view places the kink of its charge curve by
  delaying one detector input by the kink's distance, 112.9 ps at slow where the kinked fit puts the kink at
  +112.9 ps, and the transistors' pulses carry no such skew, so the view's pulses near lock outlasted even 497.5 ps
  (a debug copy of the harness showed the near flags from 8.4 us on). The view's window is now the transistors'
  threshold plus that skew; the bench's own deck for that case, run again with it, locks at 9.06 us with 0 failures.

Loop gain about the lock points (review N2):

- The first measure of the slope about each channel's lock point took a central difference of +-5 ps on a fine
  sweep of 5 ps steps. The sweep's phases land on the simulator's 3.3 ps steps, so its neighbouring slopes read 44 to
  115 uA at tt, and the integer channels' gain came out at 101.8 to 108.2 uA with bandwidths up to 2.82 MHz (model
  bench at tt, hand run). A least-squares line through the points that the channel's phase pattern covers, widened
  by 15 ps, reads 86 to 94 uA on the same sweeps.
- With that gain and the 20-unit pump reference the channels spanned 2.12 to 2.63 MHz at tt and fast and peaked at
  1.64 dB at slow (hand runs). The reference now takes 22 units, 9 % less current on every trim code: the sign-off
  run of CI on b6ba6d5 gives 1.602 to 2.429 MHz and at most 1.376 dB over the three corners and eleven channels.
- In the same run pump_slope_split missed at fast with 5.56 % (0.66 % on a6e9ff8), after the boost's steering
  switches joined the UP and DN lines and the reference rose to 22 units, and model_pump_slope missed at every
  corner: the pump view's slope about the zero, two straight lines from the kinked fit, reads 8.2 % above the
  transistors' at tt, where the transistors' curve is softer about the zero. Both stand open as first attempts.
- Second attempt on pump_slope_split: the boost's steering switches, three times the output switches, took their
  gates straight from the UP and DN lines, so they switched at every edge in lock too, with their idle-side drains
  on the follower's node, and loaded the lines three times over. They now take their gates through NAND and NOR
  gates that fast enables and rest off while it is low. Pump bench at fast, schematic, hand run: the split 2.30 %
  (5.56 % before), the zero +5.25 ps (+8.94) and its spread 11.21 ps (11.78); at tt 2.20 % (2.87), -2.55 ps and
  9.43 ps; at slow 2.32 % (2.47), -13.56 ps and 5.73 ps.
- Second attempt on model_pump_slope: the misses were the measure's. Each cycle's charge scatters by about 0.05 fC
  on transistors and 0.1 fC on the view, whose detector takes its edges at the analog time points, so a line
  through the six cycles within 15 ps of the zero is uncertain by about 3 %. Read again over the whole fine sweep,
  the sign-off run's own sweeps give 86.9 against 88.0 uA at tt, 75.8 against 75.3 at slow and 98.3 against 100.1
  at fast. The kinked fits' 3.5 % came the same way: where the two slopes differ by a tenth or less, a free kink
  wanders with the scatter, and on the view's sweep at tt it landed at -38.8 ps against the transistors' -74.1 ps,
  which took the view's down slope to 82.1 uA against its own 79.4. Now both sweeps are read with the kink where
  the view places it, the view sweeps the same span in 5 ps steps and about its own zero in 1 ps steps, and the
  slope about a zero (here and for each channel's loop gain in the model bench) is a line through 25 ps on either
  side of it, which holds the +-5 and +-10 ps offsets. Pump view bench with the gated boost switches, schematic,
  hand runs: at most 1.28, 1.30 and 0.73 % at tt, slow and fast over the trim codes' kinked fits, and 0.91, 0.78
  and 0.14 % about the zero (transistors 87.9, 75.9 and 99.0 uA). The pump's trim slip of the planted fault, which
  the view's row had to catch, is now caught at DC by the pump bench's trim steps (188 % against the 20 % row at
  tt, hand run; 1.66 % without it).

Loop bench and model bench:

- The detector's zero with the first-cut pump, swept with the loop's own edges at the lowest and highest lock vctrl
  of the channels at tt (0.455 and 0.698 V in the model bench, schematic, hand run), lies outside the sweep's
  -126 to +150 ps: the net charge per cycle stays positive at 0.40 V and negative at 0.80 V over the whole sweep, and
  the fits extrapolate to -311 and +228 ps. The channels at the ends of a band therefore held static errors of about
  100 to 200 ps, twice what review N1 read at 0.455 and 0.698 V. The model bench now prints every channel's static
  error and names the worst.
- A pump view with 0.7 of the fitted gain, in the loop bench's model run at tt against the same transistor run
  (hand run, schematic, first-cut pump), gives 12.41 % of per-cycle agreement against 6.16 % for the fitted view,
  and 10.49 % against 5.27 % with the accumulator-cycle means. Twenty reference cycles therefore do not fail a 30 %
  gain error against the 20 % row. The agreement now compares every reference cycle (review P1), but a run long
  enough to fail such a view is not in the budget.
- The sign-off run of CI on a6e9ff8 (schematic) gave model agreement of 3.18, 4.73 and 4.40 % at tt, slow and fast,
  every reference cycle compared, with the repaired blocks and the tuning read from 10 to 15 ns, so the model's
  lock figures stand at every corner (23.29, 38.15 and 10.76 ps). At fast the agreement was 22.22 % on the first-cut
  blocks.
- In the same run the logic bench stopped on its reference_stop case, which ran out of its 30 us before the
  harness's summary, and after_f0, standby_search and standby_sweep_sample missed the harness's lock times (a channel
  locked within 18 us, a wake within 10 and 18 us). The cold start through the repaired filter takes 13.7 to 19.9 us
  at tt, against 8.5 to 8.8 us before, so every case that waits for a lock waits longer. The stand-in bench, whose
  loop acquires at once, passes all sixteen cases. The acquisition is to be made faster, not the harness's times
  longer.
- In the same run the model bench stopped at slow: with the repaired pump the partial start of the top fails at slow
  for most bands (after minutes of gmin stepping and the pseudo-transient) and the stepped start takes over, and the
  band-7 run at 0.475 V from that start stopped with a time step too small in an output-buffer npn13G2 0.15 ns into
  the run. A shared start for every band of a bench (the first band's own solution) and a retry of such a run from
  the next start are the next steps.
- bandwidth_high missed at fast with 2.510 MHz on 29.125, because the model bench takes the mean slope of a kinked
  fit over the whole sweep (105.2 uA at fast) where the repaired pump's slope about the zero is 93 uA (pump bench).
  The loop gain is to come from the slope about each channel's lock point (review N2).
- The whole transistor loop at fast on 29.625 over 0.6 us (`make transistor-loop`, schematic, repaired blocks) ends
  at 10.64 ps of lock error, against 111.1 ps on the first-cut blocks (review N5), in agreement with the loop bench's
  model figure of 10.76 ps there.


- The sign-off run of CI on c789188 stopped the model bench at slow: with 25 ps of reach, a fractional channel's
  pattern took the least-squares window past the coarse sweep's first cycle (-117.3 against -113.0 ps). The window
  now stops at the sweep's end where the pattern is wide, and needs at least 15 ps beyond it. The sign-off run of CI
  on f36c131 (clean clone, schematic and loop model fitted to it) then ended in SIGNOFF OPEN after 4595 s, with
  pump_slope_split at most 2.32 % (3 corners, 8 samples), model_pump_slope at most 1.30 %, pump_trim_steps at most
  4.31 % (17.49 % at a mismatch sample), bandwidth 1.592 to 2.437 MHz, peaking at most 1.384 dB, cold start at most
  11.12 us, lock 10.76 to 38.56 ps and agreement at most 4.08 %, and both faults caught.

Relock in the sign-off:

- The relock bench at tt and 85 C on commit 68e3336 took 28.4 CPU minutes (hand run): 29 of its 46 runs of the
  top failed from the other bands' solution and from the partial guesses, after about 20 s of CPU each, before the
  stepped start (about 7 s) served. A run at a temperature other than its corner's own now takes the stepped start
  first.
- In a hand run of the relock bench at tt and 85 C, with every channel's static error taken as the model bench takes
  it, 29.625 lay at the middle between bands 4 and 5 at vmid (5.870 and 5.980 GHz against 5.925 GHz). The bench
  predicted band 4 at 0.719 V, where the transistors' static error is largest, and the model's own search took band
  5 and locked at 0.476 V. The search counts feedback edges over 384 reference cycles, and each count rounds down or
  up as the window's phase falls, so near such a tie either band is an outcome. The search's rule is now mirrored
  with both roundings (measure.search_outcomes), every band that a channel can land on is a landing of its own in
  the model and relock benches (29.125, 29.625 and 30.250 have two at tt and 85 C), the band table takes full
  curves on all of them, and the relock case overrides the search with the chosen landing's band through the BAND
  register.
- In the same runs the model's first error after wake missed the transistors' worst by 19.8 ps (29.625) and 35.8 ps
  (30.250 on band 5), against the 20 ps that the bench allows: the release delay comes from a run of the view alone
  at the transistor step, and the relock run is at the long step of 33 ps. The bench now moves the delay by the
  miss and runs the case again, at most three times.
- The relock bench at fast and 85 C stopped in its band table: the run of band 3 at 0.475 V stalled 0.15 ns into
  the run with a time step too small in an oscillator npn13G2, from every start. A tuning point whose run stalls
  from every start is now taken 13 mV higher, as one whose operating point fails already was.
- Two hand runs of the relock bench at tt and 85 C on the same sources found the top's operating point at 25 C for
  band 4 at 0.850 V in one and not in the other, whose stepped start then came from -20 C and whose point was taken
  at 0.863 V. The two decks differ only in their run folders' paths; the cause is not known. The first error after
  wake of the model's first relock run missed the transistors' by +35.8 ps in one and +8.6 ps in the other.
- The relock bench at fast and 85 C read 2.065 us against 1.5 us on commit 6686334 (hand run and the sign-off run of
  CI on 47d7a9a), with the held network drooping +2.85 mV over 200 us from 4.73 nA of leakage on 30.250 at 0.496 V.
  An operating point of the droop deck at fast and 85 C, with the held network forced to 0.496 V and ammeters in the
  pump's output and boost pins, put 4.64 nA of it in the boost pin: with fast low the boost mirrors' cascode drains floated, bpcas rose to 1.239 V and bncas fell
  to 1 mV, and the off boost switches then held 0.74 V and 0.50 V. The pump now parks both drains at vmid while fast
  is low; the same operating point reads 0.15 nA at 0.496 V and at most 0.21 nA over 0.40 to 0.80 V, and the relock
  bench's droop run at fast and 85 C reads +0.10 mV and 0.16 nA (hand run).
- With the droop mended the relock bench at fast and 85 C still read 2.055 us (hand run). The wake path's error there
  is -312.7 ps, and the model's release delay, which must lie within one reference period, wrapped to 4.74 ns to give
  it. The model released the detector's reference input with the oscillator view, 0.26 ns before a reference edge
  whose feedback edge came one period later, so the detector pumped up for 4.7 ns, vctrl ran to 0.885 V and the loop
  slipped cycles before it settled. On transistors run releases the detector before the first count ends, and the
  first edge it meets is the feedback edge's own reference edge. The model now releases its detector half a
  reference period after the oscillator view, so that the first reference edge it meets is the first feedback edge's
  own on either side; with a positive error or none (the loop bench's 200 ps step, the cold start) the pairing is as
  before. The relock bench at fast and 85 C then read 0.970 us (hand run).
- The relock bench at fast and 85 C spent 28.6 of its 76.9 CPU minutes finding the top's operating point from -20 C,
  a stepped start for each of its 39 runs of the top. The stepped start now tries the start temperature nearest the
  target first (25 C for 85 C), and a run whose static control pins (band, trim and channel bits) match the bench's
  last run starts with every node held at that run's initial solution. Its first version held the filter's
  capacitors' inner nodes at the last run's vctrl, and a tuning point set to 0.35 V read 0.575 V in its window (hand
  run at fast and 85 C); the blocks that hold one of the deck's .ic nodes now stay free. The bench then took 52.5 CPU
  minutes and 24.6 wall minutes at fast and 85 C (hand run), with 9 stepped starts.
- The sign-off run of CI on 36dbe93 then read vco_drift at 0.379 to 0.675 MHz against 0.3 MHz at every corner (0.072
  to 0.159 MHz on 47d7a9a). In the loop bench's drift deck the parked drain bpcas moved by 0.15 V in the first 10
  ns, as the pump turns off and the oscillator starts, and the charge behind that reached vmid and the varactor
  ladder through the park switches (which of the coupled edges carries most of it was not separated). The drains now park on vpark, which a 117 kohm rhigh and a 5 pF cap_cmim hold near vmid
  with a time constant of 0.6 us. The drift deck of that run at fast read 0.675 MHz with the park on vmid, 0.048
  MHz with no park and 0.066 MHz with vpark, and at tt and slow 0.140 and 0.111 MHz with vpark (hand runs of the
  run's drift decks with the pumps changed), and the droop deck's
  operating point at fast and 85 C still reads 0.15 nA into the held network at 0.496 V, with vpark 23 mV under
  vmid.
- The sign-off runs of CI on 36dbe93 and 0e2f462 stopped the divider bench at slow and fast: a run loaded no device
  model ("Unable to find definition of model"). The bench runs its grid points side by side in one folder, and each
  run wrote the folder's .spiceinit in place, so a run that started while another rewrote it read an empty file. A
  run now writes it under its own name and renames it over the shared one, and only when it differs.

Wake path, pump start and filter margin
---------------------------------------

Release flip-flop:

- The release flip-flop's slave kept whatever state the operating point gave it while REF rested low, and an
  initial condition that set it low made the stand-in operating point of the loop deck fail at slow on band 6. run
  low now clears the slave as osc_en low does, so the latch has one state before the first reference edge and the
  deck needs no initial condition on it.

Pump start (review Q1):

- With the mirrors' gates biased in standby and only the steering switched at wake, the output legs' channels still
  drew their charge from the gates: pg and ng moved by 25 to 30 mV and vcn by 80 mV, and took 30 to 200 ns to
  return, which moved UP and DN and their balance over the first 20 reference cycles. 50 pF now hold each mirror
  gate and 100 pF each cascode bias.
- The follower's cascode gate vcb fell from its standby level through its 2 uA sink alone and took 100 ns. The sink
  now carries 16 uA.
- Gating the steering switches with NAND and NOR gates moved the detector's zero by +29.5 ps. The UP gates pull down
  through 3 um and the DN gates pull up through 1.3 um, so that both switches turn on and off together; the pump
  bench then reads the zero at -3.32, -1.74 and +4.48 ps at tt, slow and fast (hand runs).
- With fifteen times the diodes in the output legs the detector gain fell short of the filter's need; the legs are
  sixteen times the diodes (slopes about the zero 189.5 and 194.5 uA at tt, 166.7 and 169.1 at slow, 208.7 and
  206.7 at fast, pump bench, hand runs).
- The first reference cycle after wake still carried 0.895 of the settled charge with fb 100 ps late at tt:
  start_charge_error_pct read 10.50, 16.27 and 7.72 % at tt, slow and fast, 11.49 at slow_cold and 20.33 at
  fast_hot, against 3 % (pump bench, hand runs on the pump of commit dd7ad29), and 9.87 % at tt with the follower's
  output parked through a weak device (below); cycles 2 to 10 are within 1.5 % at tt. What is left is the
  steering's and the follower's own start. Three follower designs were tried, the one in the netlist among them (a
  faster follower that parks x and its mirror at ng in standby), and none brought the first cycle within 3 %; the
  row stands open.
- The pump bench's preset deck of C1 from 0 V stopped at slow with the oscillator's varactors on vctrl; a 2.7 pF
  capacitor stands in for them there. The bias block's vmid buffer presets the 550 pF C1 from 0 V to within 1 mV of
  vmid in 2.91, 4.17 and 2.16 us at tt, slow and fast, with vmid sagging up to 565 mV on the way, against the 450 ns
  from the oscillator's start to the first search window (signoff/pending, vmid_preset).

Filter and loop gain (reviews Q3, Q8):

- With R1 3.30 kohm, C1 550 pF and C2 0.5 pF, and the trim falling as 1 / N_frac^2, the model bench's linear loop
  read 2.225 to 2.753 MHz at slow (85 C), 1.988 to 2.613 at tt and 1.725 to 2.390 at fast (-20 C), with at least
  64.2 degrees of margin (hand runs on commit 5a4bafc with the deck repairs below): bandwidth_high missed at slow.
  A linear estimate over the landings before it had used the pump bench's slope at 0.60 V (166.7 uA at slow),
  below the 175 to 204 uA that the landings' own slopes read there. Two causes spread the landings: the slope about
  the lock point falls as vctrl rises (from 204 uA at 0.46 V to 175 uA at 0.75 V at slow, per unit of the pump
  15 %, against 6 % at fast), and Kvco at equal vctrl falls from the lowest channel's band to the highest channel's
  (500, 492 and 471 MHz/V on bands 5, 6 and 7 at slow near 0.64 V; 443, 429 and 408 on bands 1, 2 and 3 at fast
  near 0.61 V), where a tank with one varactor would give 13.5 % more. The trim, which cut the gain by 10 % from
  29.000 to 30.250 for an f^3 that the oscillator does not show, therefore widened the spread within each corner
  (1.24:1 at slow, 1.39:1 at fast). The trim now raises the gain by the same steps (29 units on 29.000 and 29.125,
  32 on 30.250), and R1 is 2.94 kohm, which centres the landings: 1.888 to 2.158 MHz at tt, 1.982 to 2.308 at
  slow and 1.634 to 1.867 at fast, at most 0.656 dB of peaking and at least 67.6 degrees of margin (hand runs on
  commit 4fb6fa0). The slope's fall with vctrl at slow, the pump's headroom at 1.14 V, is left as it is.

Oscillator drift at the preset (row vco_drift):

- The loop bench at tt on the blocks of commit 5a4bafc read 0.949 MHz of drift from 10 to 40 ns against 0.3 MHz
  (0.143 MHz in the sign-off run of CI on 0e2f462). Hand runs of its drift deck with more nodes saved, and with one
  block at a time taken back to commit cd0dc14, put 0.255 MHz on the old pump, 0.823 on the old filter and 0.978 on
  the old oscillator: over the window vmid rose 1.02 mV and the varactor ladder's top level 1.41 mV, and vctrl fell
  0.55 mV. The deck starts with the pump on and turns it off after 150 ps, and the pump's turn-off now parks the
  follower's output, with its 5 pF, on vmid: about 0.3 pC went into vmid within a few ns. Three repairs of the park
  were tried: the follower's output parked on vpark (0.381 MHz), not parked (0.361 MHz, but the pump bench's first
  cycle after wake then missed its charge by 102 % at tt, because idle starts wherever a deck's operating point
  leaves it), and parked through a weak device of 0.15 um by 10 um (0.403 MHz, with the pump bench's first cycle at
  9.87 % at tt), which is the one in the netlist. With R1 2.94 kohm the loop bench at tt reads 0.411 MHz (hand run
  on commit 4fb6fa0). What is left is vctrl: the oscillator's start lifts vctrl by about 1.5 mV within 2 ns, and
  that step relaxes into C1 through R1 and R3 with a time constant near 30 ns, inside the 10 to 40 ns window (it
  was near 60 ns with R1 7.7 kohm, where the same step gave 0.30 mV over the window against 0.59 mV now). A fourth
  try, C3 of 10 pF with the weak park, read 0.306 MHz (hand run at tt on commit 4fb6fa0's top); it would lower the
  loop's second pole to about 5 MHz and was not taken. The row stands open (signoff/pending).

Decks:

- A parameter named release is undefined in a deck that includes the release cell ("Undefined parameter
  [release]"): the loop bench's model runs and the pump bench's start runs, whose decks still raised run at
  release, stopped at their first run once the cell was in the netlist. Every deck now raises run at run_rise.
- The loop deck's logic stimulus armed its first integrator from time. With it, even with logic_sync at 0, the
  stepped start's DC sweep of temperature stopped in its first steps (a time step too small in the bias block's
  npn13G2) in every wake run of the relock bench at tt and 85 C and in the model bench's first tuning run at slow,
  whose partial starts also failed. The arming now comes from a source, which holds its value at time zero in a DC
  analysis, and the same sweeps run from 25 C to 85 C (hand runs).
- At slow and 85 C a wake run of the wake bench (band 6, 0.656 V) still found no operating point: the partial start
  failed in the transient's operating point, the DC point at 85 C from the partial guess failed, and so did the
  sweeps from 25 C and -20 C, while DC points at 84.5, 85.0001 and 85.3 C from the same guess served. The stepped
  start now takes a DC point half a degree under the target first and carries it to the target in one step; the
  same wake run then starts (hand run).

- Under the pump_trim_leg fault's patch, which draws the second trim leg with four units, the pump bench's start
  run with fb late found no operating point at slow and 85 C (gmin and source stepping failed, then a time step too
  small in the bias block's npn13G2), so the bench printed no trim figure and the fault went uncaught in the
  sign-off run of CI on ff606f5. The start runs now start the bias block from its own operating point, taken from
  the bias deck, and the same patched run gives trim_step_error_pct 185.43 % against the 20 % of pump_trim_steps
  (hand run at slow, schematic); the unpatched pump reads 9.87 % on its first cycle at tt as before.

Pump view's slope about the zero (row model_pump_slope):

- The sign-off run of CI on ff606f5 read 4.4 to 8.48 % against 3 %, worst at fast. The same bench at fast on commit
  5a4bafc, before the trim was reversed, reads 9.55 % (hand run), so the miss came with the pump of commit dd7ad29,
  whose steering switches take their gates through NAND and NOR gates and whose legs carry 2.7 times the current.
  The transistors' slope about the zero is 231.7 uA at fast against 201.0 uA UP and 220.8 uA DN far from it (hand
  run on cc6a98c), and a sweep in 10 ps steps over 280 ps reads 235.4 uA within 25 ps of the zero against 212.5
  and 199.5 uA beyond 70 ps, 1.143 times their mean. The kinked view cannot follow a slope that is steeper at the
  zero than on either side, and its fitted kink wanders to 83.5 ps. About half of the excess is in the detector's
  outputs: near the zero the difference of the UP and DN widths grows 1.045 ps per ps of phase, 1.056 at the
  switches' gates. A fit of the charge to the UP and DN widths leaves a residual bump of 0.45 fC over 0 to 40 ps,
  the other half.
- First attempt: the detector's output drivers doubled (6 um and 3 um), since the gated switches, the boost gates
  and the reset gate load each output with 11 to 13 um of gate. The ratio rose to 1.187 and the zero moved by
  +27 ps (hand run at fast, transistor sweep on a copy of the cells).
- Second attempt: the output drivers three times as wide and the first stages doubled. The ratio rose to 1.247 and
  the zero moved by +47 ps.
- Third attempt: the reset gate's series PMOS pair split into two pairs in swapped order, so that neither input
  always switches the device next to the output. The ratio read 1.144, no change, so the stack order is not the
  cause.
- Fourth attempt, on the view: its fit gains a slope of its own within 50 ps of the kink (i_mid, which flows while
  one pulse runs alone, for 50 ps at most), so that the view follows the transistors' steeper charge about the zero.
  A fit of that form to the coarse sweep at fast puts the kink at 33.3 ps instead of 83.5 ps, and its line's slope
  about the zero lies within 1.4 % of the transistors' at tt, slow and fast. The view itself still read 2.4 to 4.6 %
  low in the bench: its detector edges fall on the analog time points, so at the loop's step of 3.3 ps its charge
  against phase is a staircase, and the bench's least-squares slope over 50 ps about the zero reads low on it. The
  fine sweep's deck at tt read 204.7 uA at the loop's step and 211.2 uA at a quarter of it, against 212.1 uA on the
  transistors, so the bench now sweeps the view at a quarter of the loop's step. With 1 ps edges on the new term a
  sweep at that step stopped on a time step too small at fast, and the term's gate has 5 ps edges. The pump view
  bench then reads 0.55 % at tt, 1.64 % at slow (hand runs with 1 ps edges on the term) and 1.78 % at fast (5 ps
  edges), against 3 %.
- In the sign-off run of CI on 5f92f52 the view's sweep of trim code 0 at tt stalled on a time step too small at
  a quarter of the loop's step, with 5 ps edges on the term; the same deck ran at 0.9 and at 0.8 of that step (hand
  runs). A view sweep that stalls now runs again at 0.9 and then 0.8 of its step.

Model's correction (row model_correction):

- A pump view with 0.7 of the fitted gain, in the loop bench's model run at tt against the same transistor run (hand
  run on the loop bench's run folder of commit 5a4bafc with the deck repairs above, schematic), corrects 35.4 ps of
  the 200 ps step where the transistors correct 46.3 ps: correction_difference_pct reads 23.56 % against the 10 %
  of the row, while its per-cycle agreement reads 8.39 %, under the 20 % of model_agreement. The fitted view reads
  4.22 % and 3.33 % in the same run. The row therefore fails a view with 30 % too little gain, which the agreement
  alone could not.

Divider at the crossings, prescaler stress and output buffer drive
------------------------------------------------------------------

Output buffer drive (review Q4):

- The output buffer bench drove the buffer from a 0.25 V sine on each side through 350 ohm around VDDC - 0.4 V,
  about 1.5 times the oscillator buffer's swing at a common mode 0.23 V too low. The bench (benches/outbuf.py) now
  runs the transistor oscillator on the band and vctrl nearest 6.05 GHz at its corner, with the bias block, the
  oscillator buffer, the prescaler enabled at /4 with its converter, the output buffer and the top's wire loads. In
  that chain the oscillator buffer gives 746, 845 and 901 mV pp differential around VDDC - 0.156 to 0.163 V at slow,
  tt and fast (outbuf bench, hand runs, schematic).
- The old deck read the swing 3.3 to 5 ns after its operating point, before the output stage had settled. The
  stage's current and swing fall from the operating point with a time constant near 20 ns as its mirror gate iob
  moves: at tt the swing went from 543 mV at 2 to 6 ns to 509 mV at 38 to 42 ns and 504 mV at 112 to 116 ns, and
  the current from 8.20 to 7.69 mA (a 120 ns copy of the old deck, hand run, schematic). The swing run now lasts
  120 ns and fails unless its last 4 ns window agrees within 2 mV with the one 20 ns earlier.
- A sine of the tank's differential amplitude in place of the oscillator understated the oscillator buffer's output,
  752 against 847 mV pp at tt, and 511 against 520 mV at the output, although the sine was 3 % larger than the
  tank: the real tank carries harmonics and a common-mode swing that the sine leaves out (hand runs, schematic, same
  chain and loads). The bench therefore drives the chain from the oscillator itself.
- With the bias block and the prescaler in one deck no operating point was found at slow and fast (the search ended
  in the bias block's xqa). A .nodeset from the stand-in bias and the bias block's own point did not serve, and a DC
  sweep of temperature from 25 C or -20.5 C did not reach fast; without the prescaler the deck converged at slow. A
  DC sweep of the prescaler's supply from zero reaches the corner's point, and a run whose operating point fails now
  starts with every node but the coil's held there by .ic.
- With the oscillator's own drive output_swing reads 503.9, 447.4 and 559.7 mV at tt, slow and fast (outbuf bench,
  hand runs, schematic; outbuf_current_ma 7.688, 6.889 and 8.729), against 529.8, 463.0 and 595.6 mV from the old
  bench, so no block was changed.
- In make crossings on commit 936917b the outbuf bench found no operating point at slow_cold and fast_rc_worst, both at
  -20 C, and in the sign-off run of CI on 2603a27 it found none at fast: the plain start failed, and the held start's
  DC sweep of the prescaler's supply stopped at 1.8 to 1.9 V with a time step too small (the bias block's xqa, the
  oscillator's xq1). The earlier hand run at fast had passed on the divider before its repair. A run whose plain start
  fails now starts from the top's partial guess, the deck's operating point with the stand-in bias and the bias
  block's own, ahead of the held start; the bench then reads 503.9, 447.4 and 559.7 mV at tt, slow and fast and
  438.3 mV at slow_cold (hand runs on the mended divider, schematic). At fast_rc_worst the stand-in deck's own
  operating point fails too (the output buffer's xq3n), and the bench still stops there (signoff/pending,
  outbuf_cold_crossings).

Divider at both temperature ends (review Q7):

- At fast and 85 C the divider bench stopped with no fb edge after the restart at 6.0, 6.5 and 7.0 GHz (sign-off run
  of CI on c74efe2). At 6.0 GHz the converter's inputs sat at 0.93 and 1.16 V, since two base-emitter drops are
  small when hot, so both NMOS of its tailless pair conducted hard and sank more than the diode PMOS could source:
  b swung only from 0.21 to 0.59 V, pclk never fell below 1.0 V and the counters never moved (hand run,
  schematic). The pair now has a tail at 20 times ib, so that the off side turns off at a high common mode; b then
  swings from 0.41 to 1.16 V and pclk from 0 to 1.18 V.
- At slow and -20 C the bench miscounted at 6.0 GHz: most fb periods after the restart were 28.0 input periods,
  with the prescaler left at /4, because the mode shifter pulled mcs only about 40 mV under vref. The shifter now
  returns through its own footer gated by en, with its rppd at 2 and 12.5 um, and pulls mcs 0.41 V below VDDC
  there (hand run, schematic). Returned to vssx instead, its current lifted vssx by 16 mV and with it pclk's low
  level (crossings record).
- With the shifter alone the bench still failed at slow and -20 C (fb periods of 30.43 and 28.56 input periods
  where 30 and 29 were due, hand run at 6.0 GHz), because q1 to pclk took 296 to 342 ps depending on the pattern:
  the converter's 2.5 um input NMOS see only 0.4 to 0.7 V on their gates there. The pair is now 10 um with 8 um
  PMOS loads, and the tail, which runs in triode at slow and cold, is 40 um so that it drops little; q1 to pclk
  then takes 259 to 266 ps at 7.5 GHz and the worst fb period at 7.0 GHz is 0.03 input periods off its ratio (hand
  runs, schematic).
- A tail at 13 times ib cut the converter's current at slow and 85 C from 0.58 to 0.44 mA (0.30 mA before the
  tail), but the bench fell from 7.0 to 6.5 GHz at slow and 85 C and from 8.0 to 7.0 GHz at fast and 85 C; at 10
  times ib it lost 7.0 GHz at slow and -20 C (hand runs). The tail stays at 20 times ib.
- The first tail mirror took ib straight onto thin-oxide gates. With en low the pin carries no current and rises to
  the bias block's PMOS level, about VDDC, so those gates would have seen 2.4 V in standby. A thick-oxide cascode
  with its gate on VDD could not pass ib at slow and -20 C (its source sat near 0.52 V, and the bench then
  miscounted at 6.0 GHz, hand runs). ib is now copied one to one by a thick-oxide device into a PMOS mirror on VDD,
  which feeds the thin-oxide diode of the tail, so no thin-oxide gate rises above VDD.
- At slow the next limit is the mode timing, not the converter. At 7.5 GHz and -20 C every count is whole but some
  fb periods take one /5 cycle too few or too many: mc falls 233 ps after the rising edge of pclk, and mcs crosses
  vref only 40 to 45 ps before the q1 edge that samples it. Wider mode register devices and a stronger mc driver
  moved the rise of mc up to 35 ps earlier but not its fall, and did not pass 7.5 GHz; one such set, with the 13
  times tail, broke the counts at slow, 85 C and 7.0 GHz (hand runs). The counters are left as they were.
- The divider bench's grid stopped at 7.0 GHz, so at tt and fast its figure was the top of its grid. It now goes on
  in 0.5 GHz steps, three points at a time, to the first failing point, and fails if the divider still counts at 15
  GHz. At fast and -20 C the divider counted at 12.0 GHz (hand run), past a first cap of 12 GHz.
- With these repairs the divider bench reads max_input_ghz 10.5 / 8.5 at tt, 7.0 / 7.0 at slow and 12.5 / 8.5 at
  fast (-20 / 85 C), with divider_current_ma 2.747 / 2.595, 2.286 / 2.221 and 3.095 / 2.901 (2.371 / 2.335, 2.072 /
  1.895 and 2.756 / - before), and 68.3 CPU minutes for the six points (divider bench, hand runs, schematic).

Prescaler stress in the supply ramp (review Q5, L5):

- While the supplies ramp with the prescaler held in reset, the counters raise mc for about 0.3 ns, which pulled
  mcs 0.7 V below VDDC at fast, while rst pulled vref, the level that the mode retiming latch compares mcs against,
  0.9 V below VDDC. That latch's emitter node then fell to mcs less one Vbe while its off-side collector stayed at
  VDDC, and its reference device xrm.xdr reached 1.57 V of Vce at fast and -20 C, 0.70 ns into the 6.5 GHz run,
  and 1.37 V at tt and -20 C (divider bench, hand runs, schematic). The core's two gates now take vrefc, from a
  divider of their own between q3 and q3n, and rst pulls that node instead; vref serves the retiming latch alone
  and stays at mid swing in reset. The retiming latches then stay at or under 1.21 V at all six points.
- A first repair fed vrefc from vref through a resistor and pulled it through a second resistor under the switch.
  The thick-oxide NMOS then acted as a source follower again and pulled vrefc only 0.15 V below mid swing, too
  little to flush the core (fast and -20 C, first 3 ns of the divider deck). With the resistor above the switch the
  stress was gone (1.45 V at most), but the series resistors slowed the release of vrefc: the first count after the
  restart came two to three input periods late, and the restart error went from -143.4 to +189.8 ps at fast and
  -20 C and from -47.3 to +452.5 ps at tt and -20 C. A 2.5 kohm series resistor in place of 5.7 kohm still left it
  one to two periods late (hand runs). The separate divider keeps the release within 1 ps of where it was.
- The largest Vce left is the core tail device xtail's in the bench's 0.3 ns ramp: the oscillator buffer's common
  mode reaches the clock inputs through the coupling capacitors before ib has turned the tail on, so the clock
  pair's emitters sit near 1.5 V above vssx for about 0.1 ns. With the divider bench's source at its common mode
  of VDDC - 0.165 V read by the outbuf bench, ramped with the supplies, and 220 ohm, the same device read 1.628 V at
  slow and -20 C (hand run), so the bench keeps its 300 ohm source at VDDC - 0.3 V until the prescaler is drawn and
  driven through the oscillator buffer's own impedance.

Reference divider with REF stopped
----------------------------------

Stopped reference (review Q10):

- The TSPC toggle held its state only while REF ran. With REF low its output node qb had neither a pull-up nor a
  pull-down, and with REF high node b floated, as did node a with qb low. Held at the operating point, qb settled at
  0.75 V with REF low at tt and 25 C, the 2 um output inverter conducted, and the block drew 7.0 uA. With REF high b
  sat at 0.62 V. The worst of the four stopped states drew 7.9 uA at tt and 85 C, 2.8 uA at slow and 85 C and 15.7
  uA at fast and 85 C, and in two of the four the operating point no longer held q's state (refdiv2 bench, hand
  runs, schematic, on the TSPC toggle of commit 33c61af). The review's transient of the whole top read 26.2 uA.
- We replaced it with a static master-slave flip-flop of transmission gates with a local inverted clock. Each node is
  an inverter output or reaches one through a conducting gate at either clock level, and the circuit has no series
  stack whose middle could float. A TSPC with keepers on qb, b and a would need about the same 18 devices, and each
  keeper would have to lose a ratioed fight at every edge.
- The first static version drove the output inverter through a second inverter behind the slave, and lclk rose 214 ps
  after REF at tt and 25 C, against 156 ps for the TSPC toggle. Its rising edge waited for ckb to open the PMOS half
  of the slave's gate. The output inverter now takes s directly, and a small inverter from q gives the flip-flop its
  data and the slave its keeper. The falling edge of s that raises lclk then passes through the NMOS half, which clk
  turns on itself.
- With REF held low or high and q in either state, every node now sits within 0.01 % of VDD of its rail. The block
  draws at most 0.0001 / 0.0022 uA at tt, 0.0000 / 0.0002 uA at slow and 0.0004 / 0.0147 uA at fast (-20 / 85 C),
  and lclk changes once in each of 20 reference cycles at 200 MHz at all six points (refdiv2 bench, hand runs,
  schematic).
- The bench loads lclk with 37 fF, an estimate of about 100 um of route and one sg13g2_buf_16 input at the root of
  the logic's clock tree, since the top leaves lclk unloaded up to its port. With that load at tt and 25 C, lclk
  rises 143.4 ps and falls 217.4 ps after the rising edge of REF, against 155.8 and 227.0 ps for the TSPC toggle.
  Unloaded, as in the top, the figures are 71.0 and 125.8 ps against 79.5 and 147.8 ps (refdiv2 bench, hand runs,
  schematic).
- The pump bench's load deck reads 4.33 fF on REF at tt from the divider and the lock window, against 4.85 fF before
  (hand runs, schematic).
- For an inverter delay after each clock edge ckb lags clk, and gates of both latches conduct. The node that holds the
  state, m on the rising edge and s on the falling one, moves by at most 12.3 % of VDD at tt and 25 C, fast at -20
  and 85 C and slow at 85 C, and by at most 8.7 % with 500 ps reference edges. With 300 or 500 ps edges, or with the
  lclk load at zero or doubled, the divider still toggles every cycle at tt and 25 C, fast and -20 C and slow and 85
  C (hand runs, schematic).

Reference gaps, clock gating and standby
----------------------------------------

Logic (reviews Q6, Q11):

- A reference gap shorter than the loss detector's wait of eight fb4 cycles lengthened a search window, and the
  search kept a code from the inflated count. In the stand-in, a 40 ns gap inside the first window of 29.625 (the
  lclk cycle ending 300 edges after the enable) left the search on band 3 in place of band 4, and the loop locked
  there (stand-in case gap_sample with the gap's re-arm taken out, as tests/test_logic.py plants it). The sequencer
  now compares the fb count with its value one lclk cycle earlier and takes a move of more than three counts as a
  gap. A gap in the search re-arms it as a loss of the reference does, through the preparation and from its first
  bit. Gaps of 15, 40, 80 and 120 ns on every one of the 1014 lclk cycles from enable to lock now end locked on a
  search whose windows held no gap (tests/test_logic.py, stand-in).
- The harness's first check of the gated clock counted edges from the standby write. A write during the bias
  settling keeps the sequencer in BIAS for up to 150 edges before it rests in STANDBY, so the standby sweep failed
  on its first 145 edges while the clock rightly ran. The check now counts from the sequencer's entry into
  standby.

Sign-off budget
---------------

Divider bench cost:

- In a sign-off run of a clean clone on eight cores the divider bench took 96 CPU minutes for its six runs, where
  the plan allows 8 a run (20.3 / 14.9 at tt, 11.7 / 10.0 at slow and 25.2 / 13.9 at fast, at -20 / 85 C). Each
  point cost about 1.7 CPU minutes. With the fixed 3.3 ps step a point's cost followed its length in time, so a
  6.0 GHz point took 19,700 steps and 2.0 CPU minutes and a 10.0 GHz point 12,400 steps and 1.4 (tt and -20 C).
  The search also ran three points at a time in 0.5 GHz steps, up to two of them past the first failure, for 12
  points at tt and -20 C and 15 at fast and -20 C.
- The step is now 1/12 of the input period, so a point takes 4,700 to 5,200 steps at any input. Against the 3.3 ps
  step the fb, q0 and q1 edges at 6.0 GHz moved by 0.6 ps at most, the restart error by 0.4 ps and the supply
  current by 0.02 % (tt and -20 C). KLU gave the same figures and the same steps as the default solver at 6.0 GHz,
  for about 8 % less CPU.
- The search still runs 6.0, 6.5 and 7.0 GHz first. It then runs 8.5, 10.5, 12.5, 14.5 and 15 GHz one at a time up
  to the first failure, and goes up again in 0.5 GHz steps from the last pass. At fast and -20 C that is 8 points
  in place of 15. Steps of 1 GHz with one refining point would need 10 points there.
- We kept 7.0 GHz among the first points. The Vce of the core's xtail in the supply ramp rises with the input, to
  1.429, 1.443 and 1.454 V at 6.0, 6.5 and 7.0 GHz at fast and -20 C (first 3 ns of the deck at 3.3 ps), and a search
  without the 7.0 GHz run read max_vce_v 14 mV low there, 1.440 V.
- The power-up, the first count with its slack, the hold and the 1 ns after the last due edge take 5, 11, 3 and 3 %
  of the steps at 13.0 GHz, and less at lower inputs. We cut none of them. The applied registers wake in an unknown
  state (the first count after power-up took 28 input periods at 6.0 GHz and 30 at 10.0 GHz, where 29 were
  applied), so every point needs the first count and the restart. The first count after the restart comes up to
  0.28 ns late at 10 to 13 GHz, which the time after the last due edge has to cover.
- A step of 1/20 of the period, without the 7.0 GHz run, read 7.88 CPU minutes at fast and -20 C (hand run), too
  close to the budget on a shared machine. At 1/16 the 6.0 GHz run there stopped with a time step too small at
  33.6 ns in the retiming latch's xhn. ngspice then exits with 1, and the bench's retry looked for those words in
  the error, which held only the exit code, so a stall would have stopped the bench. The retry now acts on the
  stall itself.
- At 1/12 the runs at 85 C stalled at 3 of the 6 points at tt and 4 of 6 at fast. Two that we ran again stopped in
  the same device, at 0.27 ns in the supply ramp and at 9.35 ns just after the restart. The run at 1/14 cleared
  every one, and 1/20 is kept behind it.
- The bench now reads max_input_ghz 10.5 / 8.5 at tt, 7.0 at slow and -20 C and 12.5 / 8.5 at fast, as before,
  with max_vce_v 1.415 / 1.356, 1.318 and 1.452 / 1.372 V, in 4.60 / 3.21, 2.97 and 5.47 / 3.45 CPU minutes (hand
  runs, schematic). At slow and 85 C only single points were run. They pass at 7.0 GHz and fail at 7.5 and 8.5 GHz,
  which gives 7.0 GHz as before.

Relock bench cost:

- The relock bench took 129 CPU minutes for its three corners in the sign-off run of CI on 3985911 (49.8 at tt,
  28.8 at slow and 50.2 at fast), where the plan allows 15 a corner. It fitted the whole loop model at 85 C over
  every channel (24 runs of the top for the band table, seven detector sweeps) only to choose one landing. At tt
  the band runs cost 0.72 CPU minutes each at 85 C against 0.31 at 25 C, most of it in the starts of the top.
- The transistors' static error fell as the lock vctrl rose at all three corners (from +8.1 ps at 0.501 V to
  -3.1 ps at 0.758 V at tt in that run), so the largest lies at an end of the landings' lock vctrl. The bench now
  probes only the bands on the search's paths, takes four tuning points on the band of the lowest landing and
  lends that band's shape to the bands measured at their probe alone, until the lowest landing's own band is
  measured. It sweeps the detector at the lowest and the highest landing, the far one at three times the loop's
  step because only the sign of the difference of the two zeros is read, and fits the views at the chosen landing
  at the loop's own step. The lock points moved by 1.1 mV at most against the full curves.
- Every held and stepped start of the top at 85 C stalled in Newton's search and reached its operating point by
  gmin stepping, which at ngspice's factor of 10 wandered for dozens of steps and took 74 of the 97 s of CPU of a
  tuning run at tt. The start files now carry gminfactor=100 and noopiter, and the stepped start tries first the
  temperature that served the bench's last run (hand runs).
- With the static reference divider the operating point of the top settled with lclk high, so lclk rose on the
  second reference edge of the wake runs, the release was retimed a period later and the compared reference edge
  fell after the run's end (relock bench at tt, slow and fast, hand runs: no reference edge one period after the
  release edge). The TSPC toggle had settled with lclk low. benches/loop.sp now starts the divider's slave node
  high, so lclk rises on the first reference edge as before.

Oscillator start at wake
------------------------

- The relock bench's loop model took vmid from an ideal source, and its oscillator view depends on vctrl alone, so
  the model never saw the oscillator's start after standby. The start run (benches/wake_drift.sp: the bias block,
  the oscillator, its buffer, the prescaler held in reset with its converter and the output buffer into its load,
  the pump off and the filter held, enabled from the standby operating point) on the blocks of commit 881e79c at
  slow and 85 C on band 5 at 0.67 V: vmid rose 0.13 V and was still 41 mV above standby 150 ns after the enable,
  where the loop closes. Against its start enabled from its operating point the tank ran 86 MHz high at 30 ns,
  51 MHz low at 60 ns and 19 MHz low at 150 ns, and at 150 ns it ran 33 MHz below its frequency at 294 ns (hand
  runs, schematic).
- The cause was in the bias block, not in the oscillator's varactor ladder. An output's pin floats up to VDDC while
  the block it feeds is disabled. At the enable the output mirrors' drains fall and kick the shared mirror gate
  pgate down by 55 mV, which the bandgap loop restores over some 60 ns, and the shared cascode line down by
  0.67 V, which its 1.3 uA diode restores over some 450 ns. Both moved the current of vmid's reference branch, and
  vref rose 0.18 V at 30 ns; vmid followed it, and its buffer, which sinks about 18 uA, brought it back slowly. The
  ladder's replica, which returns 40 uA into vmid after xvmid has started to sink them, pulls vmid down by some
  40 mV in the first 30 ns, and that dip is over before the loop closes.
- The relock bench now runs the start at its landing and carries the drift into the model
  (benches/wake_drift.spice), with project rows wake_vmid and wake_drift. On the blocks of commit 881e79c the
  relock bench at slow and 85 C on 29.000 on band 5 (`--landing 29.0 5`, hand run) read 0.915 us, with the drift
  against the enabled start 19.5 MHz at 150 ns and vmid 41 mV off standby there. On the bench's own landing at
  slow, 29.875 on band 7, the drift was 25.4 MHz at 150 ns, and the bench's model run read 0.910 us with it against
  0.340 us without it (hand runs of the model deck on the bench's views, with the first release delay). The 1.5 us
  of the relock row held at both landings in this model, so the rows of the start show the fault.
- The drift was first read against the oscillator's start enabled from its operating point, where the views'
  tuning runs read it. At fast that start runs 4.4 MHz below the settled oscillator, which the model then took as
  a step at wake that the lock before standby never had, and the relock case failed its lock within 3 us (hand run
  on the repaired bias block). The drift is now read against the run's last window, as the settled oscillator that
  locked before standby.
- The model first woke the table through sources with comparisons, and the relock case stopped on a time step too
  small where the cold start enabled the oscillator. The sources take products of levels now.
- The start deck's operating point stalled in the bandgap's diode xqa at slow and 85 C, with and without a
  .nodeset of the bias block's own operating point, and at tt with gminfactor=100. Held at the bias block's own
  operating point it converged, but with the wrong standby level of vmid (8 mV above the deck's own), and which
  solver options served changed with a millivolt of vctrl. The run now takes the operating point at 25 or -20 C,
  carries it to the corner by a DC sweep of temperature and holds every node there, the coil's included, with the
  held bias block behind it. The standby level of vmid then follows the landing: at fast and 85 C it was 0.593 V
  on band 4 at 0.469 V and 0.649 V on band 3 at 0.801 V, and at tt 0.600 and 0.626 V on bands 4 and 3. The
  disabled oscillator's ladder floats, and its leakage reaches vmid through the replica. That is why wake_vmid
  reads vmid against its level at the run's end, not against standby.
- At twice the loop's step (6.6 ps) the run stopped 8 ns after the enable at tt and 85 C, with the output buffer's
  npn13G2 xq3n at a time step too small and its self-heating node at NaN, from every start. Runs of 6 ns had
  passed and misled us into blaming the start. At the loop's own step, and with gear at twice it, the same start
  ran on; the run takes the loop's own step, as the views' tuning runs do.
- On the repaired bias block the relock bench at fast and 85 C chose 30.250 on band 4, at 0.464 V, with a static
  error of +21.8 ps on transistors. Its model run at the long step of 33 ps settled before standby and again after
  wake with a mean error of 45 to 48 ps, and the cycle of the channel's pattern 107 to 111 ps after the reference
  edge, with the 197 ps reset pulse, outlasted the 307.5 ps lock window now and then, so the lock never qualified
  after wake and the relock case failed. The view alone, swept at the loop's step with that run's parameters, puts
  its zero over the channel's pattern at 22.0 ps. The same deck at 11 ps settled at 46 ps and failed as well; at
  the loop's own step of 3.3 ps it relocked, its mean error falling from 43 to 29 ps over 1.6 us after wake (hand
  runs of the bench's deck, 14 CPU minutes against 2 at the long step). At twice the loop's step, 6.6 ps, it
  relocked as well, with its mean error within 3 ps of the 3.3 ps run's after wake, in 7 CPU minutes.
- The sign-off run of CI on b2d236f, with the relock run at the loop's own step, held relock at 0.210, 0.335 and
  1.045 us and the start's rows at every corner, but failed: the outbuf bench at fast had not finished after its
  20 minutes. Every bench took about 2.3 times the CPU minutes of the run on 7a9ae35, with hand runs sharing the
  machine, and the relock bench, whose start run (24 CPU minutes) and relock run (12) follow each other, took up to
  82.6 wall minutes. The relock run now takes twice the loop's step, the start run of the lowest landing, which was
  chosen at every corner, starts before the detector's zeros at the ends are swept, the unit tests run beside the
  sign-off, and the outbuf bench's time-out is 30 minutes.

The attempts on the bias block, each with the start run at slow and 85 C on band 5 at 0.67 V (hand runs,
schematic, drift against the enabled start):

- The outputs' cascodes on a line of their own: from 150 ns the tank drifted from -14.0 to +15.6 MHz and vmid was
  33 mV off, because pgate's kick alone lifted vref by 0.2 V.
- With that line, an RC low-pass (500 kohm, 2 pF) on the gate of vmid's reference mirror: the drift from 150 ns
  stayed within 1.1 MHz, but vmid took over 5 us to start after bias_en (0.23 V at 3 us against 0.61 V at 1.1 us).
  With the buffer's feed on the low-pass as well (4 pF), vmid was at 0.30 V after 6 us. Both were left out.
- With that line, the outputs' mirrors on a gate line of their own, pgateo, from a second driver and diode on the
  amplifier: the drift from 150 ns stayed within 0.45 MHz and vmid within 1.3 mV of standby. The second driver's
  5 uA is then paid for by the fixed sink of vmid's buffer, 12 uA in place of 18, and by the core's cascode line,
  which is no longer kicked, at half its current: the drift from 150 ns stays within 0.84 MHz and vmid within
  2.8 mV, the bias block is ready 3.00 us after bias_en against 3.09 us and draws 51.97 uA in standby at tt
  against 51.92 uA (droop deck, hand runs). vmid sat 7 mV higher in the bias block's own operating point at slow
  and 85 C and the landings' lock points 5 mV higher, because the follower carried less current with the smaller
  sink. The pump bench's start then read 9.06 % at fast against 7.36 % (row pump_start, a listed miss, 23 % worse)
  and 10.84 % at tt against 9.89 %. The feed xfeed at 8.1 uA in place of 7.5 uA gives the follower its current
  back: 7.70 % at fast and 10.05 % at tt, the preset of C1 2244 ns against 2175 ns at fast and 2979 ns against
  2901 ns at tt (pump bench, hand runs), and 51.96 uA in standby at tt. This is in the netlist.
