# snipe-synth

snipe-synth is a fractional-N clock synthesizer IP on IHP SG13G2. It makes the 5.80 to 6.05 GHz sampling clock of a
high-speed DAC from a 200 MHz reference. The feedback divider is a pulse-swallow divider: an HBT CML /4/5 prescaler
feeds TSPC swallow and program counters (N = 4P + S, P = 7, S = 1 to 3), and a 3-bit accumulator adds F each
reference cycle and selects N+1 on overflow, so N_frac = N + F/8 in eleven channels from 29.000 to 30.250. The loop
is a charge-pump type-II loop with a third-order passive filter and a 2 MHz closed-loop bandwidth. A cross-coupled
npn13G2 LC oscillator with a 3-bit cap_cmim bank covers the range in eight overlapping bands.

```
 REF 200 MHz ──┬─────────────► PFD ──► pump ──► filter ──vctrl──► oscillator ──► osc buffer ──┬──► output buffer ──► OUTP/OUTN
               │                ▲  └► lock window      ▲ hold, preset     ▲ band[2:0]          │
               └► /2 (TSPC) ─► logic clock             │                                      ▼
                                │ fb                   trim[1:0]            /4/5 prescaler (CML) ◄── mc
                                └── swallow S, program P (TSPC) ◄── CML-to-CMOS ◄──────────┘
                                      ▲ N+1          └──► /4 (TSPC) ──► fb4
                                      accumulator F/8 (TSPC, clocked by fb, static s and f registers)
```

The varactors are inversion-mode sg13_lv_nmos devices (rfmode=1), AC-coupled to the tank, because the kit's
accumulation varactor (svaricap) stops a transient above 50 °C.

## Results

The wake path, the pump's start and the filter were mended after the review of the repaired loop core (cases Q1 to
Q11 in doc/design_review.rst): a release flip-flop in the top retimes the logic's run on REF, the pump's reference,
cascode bias and mirror gates run whenever the bias block runs, the filter's second pole sits near 7.6 MHz (R1 2.94
kohm, C1 550 pF, C2 0.5 pF, R3 0.89 kohm, C3 6.6 pF) with about 2.2 times the detector gain, the oscillator's Kvco
is flatter over its tuning range, and the pump trim raises the detector gain with the channel. The loop model's pump
view has a slope of its own within 50 ps of its kink, where the transistors' charge is steeper than beyond it. The
divider was then mended for both temperature ends (the mode shifter on its own footer, the converter's pair with a
tail fed from a copy of ib on VDD), the prescaler's core gates take a reset reference of their own so that no
npn13G2 passes 1.5 V of Vce, and the output buffer bench drives the buffer from the transistor oscillator through
the oscillator buffer, with the prescaler on the same nodes. The bias block's outputs take a mirror gate and a
cascode line of their own, so that enabling the blocks they feed at wake leaves the bandgap core and vmid at rest,
and the relock bench carries the oscillator's start at wake, measured on transistors, into its model. Every
figure below comes from the schematic or from the loop model fitted to it (no block is drawn yet), and names the run
that made it. "CI" is the sign-off run of `.ci/run` on a clean clone of commit c74efe2, with every bench at the
corners that the locked rows name. Rows that miss stand in signoff/pending with their causes. Lock and relock error
(lock_typical, lock_corners, relock, cold_start) is the mean of the detector's phase error over each accumulator
cycle of eight reference cycles, not the error of one cycle, which carries the accumulator's pattern on a channel with
odd F. Relock counts from the write that ends standby.

| row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| range_low, lowest frequency (GHz) | at most 5.80 | 5.3636 / 5.365 | 5.1515 / 5.1532 | 5.6029 / 5.6034 | vco bench, a band's edges read at vctrl 0.30 and 0.90 V, schematic, CI; at -20 / 85 C |
| range_high, highest frequency (GHz) | at least 6.05 | 6.404 / 6.3917 | 6.1847 / 6.1726 | 6.666 / 6.6477 | vco bench, a band's edges read at vctrl 0.30 and 0.90 V, schematic, CI; at -20 / 85 C |
| band_overlap (%) | at least 20 | 42.43 / 42.51 | 48.11 / 46.03 | 39.56 / 41.0 | vco bench, a band's edges read at vctrl 0.30 and 0.90 V, schematic, CI; at -20 / 85 C |
| vco_drift (MHz) | at most 0.3 | 0.42 | 0.367 | 0.416 | loop bench, the top at its preset with the pump off, 10 to 40 ns, schematic, CI on b2d236f; open |
| ref_spur (dBc) | at most -40 | -90.659 | -85.514 | -95.661 | pump bench, schematic, CI |
| ref_spur_mismatch (dBc) | at most -40 | -84.606 (worst of 8) |  |  | pump bench, fixed-seed samples, schematic, CI |
| pump_zero (ps) | -20 to 20 | -3.315 | -1.745 | 4.473 | pump bench, loop's own edges, vctrl 0.60 V, schematic, CI |
| pump_zero_spread (ps) | at most 20 | 15.946 | 9.61 | 15.903 | pump bench, vctrl 0.40 and 0.80 V, schematic, CI |
| pump_slope_split (%) | at most 5 | 1.5 | 1.42 | 0.91 | pump bench, +-5 and +-10 ps about the zero, schematic, CI |
| pump_trim_steps (%) | at most 20 | 1.45 | 4.02 | 0.85 | pump bench, every trim step at DC and 0.60 V, schematic, CI |
| pump_start (%) | at most 3 | 10.05 | 16.8 | 7.7 | pump bench, first ten cycles after wake with fb 100 ps late and early, schematic, CI on b2d236f; open |
| follower_error (mV) | at most 4 | 0.592 | 1.031 | 0.164 | follower bench, schematic, CI |
| output_swing (mV pp) | at least 400 | 503.9 | 447.4 | 559.7 | outbuf bench, the transistor oscillator at 6.05 GHz through the oscillator buffer, with the prescaler on the same nodes, schematic, CI |
| divider_speed (GHz) | at least 6.5 | 10.5 / 8.5 | 7.0 / 7.0 | 12.5 / 8.5 | divider bench, schematic, CI; at -20 / 85 C, highest input below the first that miscounts: 6.0, 6.5 and 7.0 GHz, then 8.5 to 14.5 GHz in 2 GHz steps up to a failure and 0.5 GHz steps above the last pass |
| prescaler_vce (V) | at most 1.5 | 1.415 / 1.356 | 1.318 / 1.329 | 1.452 / 1.372 | divider bench, every npn13G2 of the prescaler and converter over the 0.3 ns supply ramp and the counting at 6.0 to 7.0 GHz, schematic, CI; at -20 / 85 C |
| refdiv2_stopped_rail (%) | at most 10 | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 | refdiv2 bench, REF held low and high with q in either state, operating point, schematic, CI; at -20 / 85 C |
| refdiv2_stopped_current (uA) | at most 1 | 0.0001 / 0.0022 | 0.0 / 0.0002 | 0.0004 / 0.0147 | as above |
| refdiv2_toggle | 1 | 1.0 / 1.0 | 1.0 / 1.0 | 1.0 / 1.0 | refdiv2 bench, 20 reference cycles at 200 MHz into the estimated lclk route, schematic, CI; at -20 / 85 C |
| bandwidth_low, smallest closed-loop -3 dB bandwidth (MHz) | at least 1.5 | 1.888 | 1.982 | 1.634 | model bench, loop model fitted to the schematic, loop gain about each landing's lock point, CI |
| bandwidth_high, largest closed-loop -3 dB bandwidth (MHz) | at most 2.5 | 2.158 | 2.307 | 1.866 | as above |
| peaking (dB) | at most 1.5 | 0.504 | 0.424 | 0.656 | as above |
| phase_margin (deg) | at least 55 | 70.4 | 67.6 | 73.0 | as above, smallest over every landing |
| cold_start (us) | at most 20 | 9.23 | 9.47 | 9.73 | as above, worst of 29.000, 29.625 and 30.250, with the logic and the acquisition boost |
| relock (us) | at most 1.5 | 0.21 | 0.335 | 1.045 | relock bench at 85 C, loop model with the droop, wake error and oscillator start of the schematic, on the landing with the largest static error, its relock run at the loop's own step, CI on b2d236f |
| wake_vmid (mV) | at most 5 | 0.22 | 0.40 | 0.23 | relock bench's start run at 85 C, largest move of vmid from 150 to 300 ns after the oscillator's enable against its level at 300 ns, schematic, CI on b2d236f |
| wake_drift (MHz) | at most 2 | 0.463 | 0.477 | 1.244 | as above, the oscillator's frequency in 10 ns windows against its last window, 289 to 299 ns |
| model_pump_slope (%) | at most 3 | 0.37 | 2.76 | 1.74 | pump view bench, view against schematic, fits with the slope about the kink at every trim code and the slope about the zero, CI |
| model_pump_offset (%) | at most 3 | 1.13 | 0.87 | 0.74 | as above |
| model_table_long (%) | at most 0.05 | 0.0007 | 0.0008 | 0.0035 | model bench, loop model, CI |
| lock_typical (ps) | at most 50 | 10.12 |  |  | loop bench, loop model fitted to the schematic, CI |
| lock_corners (ps) | at most 50 | 10.12 | 2.72 | 5.92 | as above |
| model_agreement (%) | at most 20 | 3.67 | 4.45 | 3.05 | loop bench, model against schematic, every reference cycle, CI |
| model_correction (%) | at most 10 | 6.62 | 5.72 | 5.1 | loop bench, the model's correction of the 200 ps step against the transistors', CI |
| active_power (mW) | at most 45 | 34.15 |  |  | loop bench, transistor top from lock, schematic, CI |
| transistor_counts (cycles) | 0 | 0 | 0 | 0 | loop bench, transistor top from lock, schematic, CI |
| transistor_correction (ps) | at least 20 | 40.4 | 37.9 | 37.4 | as above |
| model_table (%) | at most 0.05 | 0.0005 | 0.0007 | 0.0004 | loop bench, model, CI |
| vctrl_ripple (mV) | at most 10 | 7.144 | 5.904 | 9.222 | loop bench, transistor top from lock, schematic, CI |
| standin_failures, standin_reset | 0, 0 | 0 of 17 cases, 0 |  |  | stand-in bench, Icarus, CI |
| logic_cases, logic_failures, logic_reset | at least 8, 0, 0 | 17, 0, 0 |  |  | logic bench, loop model with the logic, CI |

Other figures, of the same run:

| figure | tt | slow | fast | run |
|---|---|---|---|---|
| band and vctrl preset of the loop bench on 29.625 (V) | 4, 0.6983 | 6, 0.6486 | 2, 0.6649 | loop bench, schematic, CI |
| detector fit of the loop bench, up and down slopes (uA) | 180.03, 201.49 | 168.18, 178.53 | 193.30, 220.67 | loop bench, schematic, CI |
| largest static error over the channels' phase patterns at their lock vctrl (ps) | +4.7 on 29.125 | +3.4 on 29.875 | +13.4 on 29.750 | model bench, schematic sweeps, CI |
| lock window's threshold on UP and DN (ps) | 392.5 | 497.5 | 312.5 | model bench, lock window alone on transistors, CI |
| acquisition boost's added slopes, up and down (uA) | 793.2, 764.1 | 710.4, 688.8 | 889.0, 843.6 | model bench, detector sweep with the boost on, schematic, CI |
| cold starts on 29.000, 29.625, 30.250 (us) | 9.00, 9.23, 8.93 | 9.20, 9.14, 9.47 | 9.14, 9.73, 9.47 | model bench, loop model with the logic, CI |
| committed fit against the bench's own (%), largest on osc_k2_3, a curvature term of band 3's curve; model/fitted_tt.spice was written before the top's deck started the reference divider with lclk low | 23.328 |  |  | model bench, CI |
| divider restart error (ps) | -37.5 / 8.8 | 103.8 / 94.8 | -102.9 / -28.6 | divider bench, schematic, CI; at -20 / 85 C |

### CPU

CPU minutes of each bench run in the sign-off run of CI on commit 7a9ae35 (clean clone, 8 cores), as the benches
print them, with the benches' own side-by-side runs sharing the machine (wall minutes in brackets):

| bench | tt | slow | fast | other runs | budget |
|---|---|---|---|---|---|
| loop | 17.33 (21.72) | 16.39 (20.05) | 22.34 (24.05) |  | 35 a corner |
| model | 26.10 (20.48) | 24.81 (19.94) | 29.75 (25.48) |  | 25 a corner |
| relock, at 85 C | 15.23 (15.48) | 14.27 (14.44) | 16.38 (17.64) |  | 15 a corner |
| logic | 33.30 (14.94) |  |  |  | 25 |
| pump view | 12.73 (9.75) | 12.88 (9.69) | 12.09 (9.10) |  | 35 in all |
| divider | 4.27 (5.34) | 3.08 (2.91) | 5.14 (4.95) | at -20 C; at 85 C 3.32, 2.86, 3.42 | 8 a run |
| vco | 1.74 (3.36) | 1.72 (3.17) | 1.82 (3.45) | at -20 C; at 85 C 1.56, 1.50, 1.59 | 3 a run |
| pump | 2.26 (2.49) | 2.22 (2.61) | 2.26 (2.56) | 2.25 to 2.28 for each of 8 samples | 25 in all, with the follower |
| follower | 0.02 (0.04) | 0.02 (0.03) | 0.02 (0.04) |  | with the pump |
| outbuf | 4.64 (7.52) | 4.57 (7.51) | 5.88 (8.96) |  | 7 a corner |
| refdiv2 | 0.12 (0.19) | 0.13 (0.16) | 0.13 (0.16) | at -20 C; at 85 C 0.12, 0.12, 0.12 | 0.5 a run |
| stand-in | 0.06 (-) |  |  |  | 1 |

The spec step took 2641 s (44.0 minutes) and 326.4 CPU minutes, and all of .ci/run 49.0 minutes, within the 50 minutes
on 8 cores that the sign-off step may take before the layout, the flow, standby and the noise budget add their runs (the
budgets above sum to about 400 CPU minutes). For its first 20 minutes a hand run of the relock bench shared the machine.
Over their own budgets are relock at tt and fast, the model bench at tt and fast, and the logic bench, whose seventeen
cases in the model take 33.3 CPU minutes against 25.

The sign-off run of CI on b2d236f, with the oscillator's start in the relock bench and its relock run at the loop's own
step, did not pass: all of .ci/run took 7824 s and its spec step 7110 s, and the outbuf bench at fast had not finished
after its 20 minutes. Every bench there took about 2.3 times the CPU minutes of the table above (loop 41.1, 40.8 and
48.9; model 62.7, 59.9 and 71.6; pump view 27.9, 29.0 and 27.0), with hand runs of the relock bench, up to eight
simulations at a time, sharing the machine for about 95 of its minutes. The relock bench took 69.7, 73.7 and 75.7 CPU
minutes at tt, slow and fast (69.5, 72.2 and 82.6 wall), 24 of them in the start run, the longest single simulation of
any bench, which starts once the landing is known. Its relock run now takes twice the loop's step, the start run of the
lowest landing starts before the detector's zeros at the ends are swept, the unit tests run beside the sign-off, and the
outbuf bench's time-out is 30 minutes. So changed, a hand run of the relock bench at tt relocked in 0.210 us with the
same start figures, in 60.7 CPU and 33.3 wall minutes, its relock run 4.8 CPU minutes. The project's CI passed on
35032f6, but its bench figures are not kept here.

### Hand runs

- The whole transistor loop at fast on the same landing on the mended blocks (commit 936917b, `--run-us 1.6`,
  schematic): the group means fall from +8.57 to +8.09 ps, a settled error of +8.32 ps over the last 64 of 319
  reference cycles, still falling about 0.07 ps a group, against +13.4 ps from the model bench for that landing
  (sign-off run of CI on 3985911, loop model fitted to the schematic); lock error 8.57 ps, 41.25 mW, 129.3 CPU
  minutes.
- The whole transistor loop at fast on the landing with the largest static error in the model bench there (29.750 on
  band 3, preset 0.4797 V; `make transistor-loop CORNER=fast LOOP_ARGS="--channel 29.75 --band 3 --run-us 1.2"`,
  schematic, on commit d900dd4, before the divider's repair): the means of the last eight groups of eight reference
  cycles fall from +9.66 to +8.95 ps, a settled error of +9.30 ps over the last 64 cycles and still falling about
  0.1 ps a group, against +13.4 ps that the model bench gives for that landing (CI on c74efe2); 85.5 CPU minutes.
- `make transistor-loop` at fast (the whole transistor loop for 0.6 us on 29.625, schematic, on the blocks of commit
  c789188, with the acquisition boost's fast input held low by the loop deck, the 22-unit pump reference and C3 of 6.6
  pF): band 2 at 0.6584 V, 174.3 ps of first error, lock error 4.73 ps over the last 64 reference cycles, 39.85 mW,
  106.0 CPU minutes. On commit 5f879e8 the same run ended at 10.64 ps, and on the first-cut blocks at 111.1 ps.
- The relock bench at 85 C (`make relock`; figures of the sign-off run of CI on b2d236f, loop model with the droop,
  wake error and oscillator start of the schematic, its relock run at the loop's own step), on the landing with the
  largest static error at each corner. The start run enables the oscillator and the CML blocks from standby with
  vctrl held; vmid and the frequency are read against their levels 300 ns after the enable:

  | corner | landing, static error | droop over 200 us, leakage | wake error, worst of four | vmid and frequency from 150 ns on | relock | CPU minutes, of them the start run |
  |---|---|---|---|---|---|---|
  | tt | 29.125 on band 4, +8.0 ps | +0.06 mV, 0.16 nA | +87.3 ps | 0.22 mV, 0.463 MHz | 0.210 us | 69.7, 24.3 |
  | slow | 29.875 on band 7, +3.4 ps | +0.04 mV, 0.13 nA | +202.5 ps | 0.40 mV, 0.477 MHz | 0.335 us | 73.7, 24.2 |
  | fast | 30.250 on band 4, +21.8 ps | +0.11 mV, 0.28 nA | -358.4 ps | 0.23 mV, 1.244 MHz | 1.045 us | 75.7, 24.7 |

  On the bias block of commit 881e79c, whose outputs shared the core's mirror gate and cascode line, the start run
  at slow on band 5 at 0.67 V left vmid 41 mV above standby 150 ns after the enable and the oscillator 33 MHz below
  its frequency at 294 ns, and the relock model with the start of 29.875 on band 7 read 0.910 us against 0.340 us
  without it (hand runs, doc/failures.rst).
  At tt and 85 C 29.125, 29.625 and 30.250 each land on either of two bands (the search's counts decide near the
  middle between them). On commit 6686334 fast read 2.065 us, with 4.73 nA of leakage from the pump's floating boost
  cascodes and a model detector that met an extra reference edge after a negative wake error (doc/failures.rst).
- A pump view with 0.7 of the fitted gain, in the loop bench's model run at tt against the same transistor run
  (loop model fitted to the schematic, run folder of commit 5a4bafc with the deck repairs of doc/failures.rst),
  corrects 35.4 ps of the 200 ps step against the transistors' 46.3 ps: correction_difference_pct 23.56 % against
  the 10 % of row model_correction, while its per-cycle agreement reads 8.39 %, under model_agreement's 20 %. The
  fitted view reads 4.22 % and 3.33 % (review P1).
- The wake bench's sweep of the logic's delay from 0.3 to 3 ns after the lclk edge (`python3 -m benches.wake wake
  --band B --vctrl V`, schematic), with the top's release flip-flop retiming run on REF:

  | corner | landing | worst wake error of four phases | largest change over the sweep | release after its REF edge | run |
  |---|---|---|---|---|---|
  | slow, 85 C | band 6, 0.656 V | +218.1 ps | 0.05 ps | 321.1 ps | commit 904fcdc |
  | fast, -20 C | band 2, 0.6581 V | -336.5 ps | 0.14 ps | 175.8 ps | commit 5a4bafc with the deck repairs |

  Before the flip-flop, the same slow landing gave 162.3 ps with 300 ps of logic delay and 879.7 ps with 1000 ps
  (review Q2).
- The pump bench's start from standby (schematic): 11.49 % at slow_cold and 20.33 % at fast_hot on the pump of
  commit dd7ad29, against the 3 % of row pump_start (open); at tt, on commit 91e7724, cycles 2 to 10 are within
  1.5 % and the pump draws 33.6 uA in standby (its reference, cascode bias and mirror gates run with the bias
  block). Under the pump_trim_leg fault's patch the bench reads trim_step_error_pct 187.90, 185.43 and 193.04 % at
  tt, slow and fast against the 20 % of pump_trim_steps (hand runs with the benches of commit 91e7724).
- The oscillator's drift (row vco_drift, open): the oscillator's start lifts vctrl by about 1.5 mV, which relaxes
  into C1 with a time constant near 30 ns, inside the 10 to 40 ns window (doc/failures.rst).
- The pump view bench with the view's slope about the kink (commit 5f92f52, hand runs): 0.55 % at tt and 1.64 % at
  slow with 1 ps edges on the new term, 1.78 % at fast with 5 ps edges. Before it, on commit cc6a98c at fast, the
  transistors' slope about the zero read 231.7 uA against a kinked view's 212.1 uA (doc/failures.rst).
- The relock bench at 85 C on commit 904fcdc (hand runs; loop model with the droop and wake error of the schematic):
  slow relocks 29.875 on band 7 in 0.320 us (wake error +159.9 ps, droop +0.04 mV, 25.3 CPU minutes) and fast
  30.250 on band 4 in 0.980 us (wake error -437.7 ps, droop +0.11 mV, 38.5 CPU minutes); at tt on commit 5a4bafc
  with the deck repairs, 29.125 on band 4 in 0.520 us.
- `make cold-start` on the views fitted at tt to commit 936917b (the mended divider): 9.23 us on 29.625 with 0
  failures and a lock error of 10.91 ps (loop model with the logic and the acquisition boost, 0.88 CPU minutes).
- The pump bench at the crossings (schematic, on commit a6e9ff8, before the boost and the 22-unit reference):
  zero_spread_ps 2.61 at slow_cold and 10.31 at fast_hot, with the zero at -13.45 and -1.21 ps and slope splits of
  0.5 and 1.6 %; the follower's error is 1.48 and 0.21 mV there.

doc/plots/tuning_tt.png and doc/plots/lock_tt.png were made by benches/plots.py on the first-cut blocks and have not
been made again.

## Use

| command | what it does |
|---|---|
| `make cold-start` | the loop model's cold start at typical on 29.625, with the logic, from the views fitted at tt in model/fitted_tt.spice; prints its checks and figures in a few minutes. That file is generated and committed; `make fit` writes it again after a circuit change (11.1 CPU minutes on commit 936917b), and the model bench at tt prints how far it lies from its own fit |
| `make test` | runs the unit tests beside `signoff run signoff/snipe.toml` |

Every bench has its own entry point, `python3 -m benches.NAME`, and is also a make target at one corner
(`CORNER=slow` or `CORNER=fast`). Each prints its CPU and wall minutes last.

| target | bench |
|---|---|
| `make loop` | the loop bench: the model's settling run, the transistor top from lock and the oscillator's drift after start |
| `make transistor-loop` | the whole transistor loop for 0.6 us |
| `make model` | the model bench: band table, the views fitted at the landing point with the acquisition boost and the lock window measured on transistors, detector sweeps at the channels' lowest, landing and highest lock vctrl with fine sweeps of 5 ps steps about each zero, the static error and loop gain of every landing over its channel's own phase pattern (a channel near the middle between two bands at vmid lands on either, as the search's counts fall, and each such band is a landing), the linear loop on every landing, and three cold starts with the logic |
| `make pumpview` | the pump view bench: detector sweeps for every trim code against the pump view, and the slope about the zero from a fine sweep against the view's |
| `make relock` | the relock bench at 85 C: probes of the bands on the search's paths, the detector's zero at the lowest and highest landing, then on the end with the larger static error the views fitted there, the droop, the oscillator's start at wake and the wake path on transistors and standby and wake in the model, with the search overridden to that landing's band, the pump view holding its static error and the oscillator view moved by the start's drift (`--landing CHANNEL BAND` names another landing) |
| `make logic` | the logic bench: the reset test and sixteen cases of the harness in the model fitted at tt |
| `make standin` | the stand-in bench: the reset test and the sixteen cases around a behavioural stand-in of the loop in Icarus |
| `make fit` | fits the views at tt again and writes model/fitted_tt.spice, which `make cold-start` reads |

`make swaps` repeats the bring-up of the loop from behavioural stand-ins to transistors, one block at a time
(doc/swaps.rst).

The project needs `signoff`, the sign-off command installed on the machine, as well as ngspice, OpenVAF, Icarus
Verilog, Python 3 with NumPy and pytest, and the IHP SG13G2 kit under `$PDK_ROOT`. signoff judges every locked row
of the specification at the tt, slow and fast corners. Only a run that ends in SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failure is on the list of open items in `signoff/pending`, which CI prints.

## Logic

The logic (rtl/, synthesisable SystemVerilog, top snipe_logic) runs on lclk, the reference divided by two, with
an asynchronous rst_n. It sequences the start-up, searches the band, qualifies lock, holds the registers, controls
standby and watches the reference from the feedback domain. Two of the kit's clock-gating cells (sg13g2_lgcp_1)
stop the clock of all 198 lclk flip-flops in standby and off once the pins have settled. The register bank's
gate opens for each bus write and the core's for the edges after it, so a write in standby is taken and acted on
with the clock otherwise stopped.

| port | direction | function |
|---|---|---|
| lclk, rst_n | in | REF/2 clock; asynchronous active-low reset, released through a synchroniser |
| addr[2:0], wdata[7:0], we | in | register write on the rising lclk edge with we high |
| rdata[7:0] | out | read of addr |
| fb4s0, fb4s1 | in | the /4 Johnson bits of fb; fb4s0 is also the fb4 clock |
| near | in | the lock window's flag of a reference cycle with an UP or DN pulse over 400 ps |
| bias_en, osc_en, cml_en | out | bias, oscillator and CML enables |
| pump_en, hold, preset | out | pump enable, filter hold, vctrl preset to vmid |
| run, load | out | divider and detector release; accumulator load strobe |
| trim[1:0], band[2:0], s[1:0], f[2:0] | out | pump trim, band code, swallow count and fraction |
| fast | out | the pump's acquisition boost: three times the pump current into C1, from the loop's closing until lock is qualified, and again after a loss of lock |

| address | register | bits | field | access | reset |
|---|---|---|---|---|---|
| 0 | CTRL | 0 | enable | RW | 0 |
| | | 1 | standby | RW | 0 |
| | | 2 | band override, taken at the next search | RW | 0 |
| 1 | CHANNEL | 7:3 | N (29 or 30) | RW | 29 |
| | | 2:0 | F; a write outside 29.000 to 30.250 is refused whole | RW | 0 |
| 2 | BAND | 2:0 | override code | RW | 4 |
| | | 6:4 | code in use | R | 4 |
| 3 | STATUS | 0 | locked | R | 0 |
| | | 1 | lock lost | write 1 to clear | 0 |
| | | 2 | search done | R | 0 |
| | | 3 | search failed | R | 0 |
| | | 4 | reference lost | write 1 to clear | 0 |
| | | 5 | write refused | write 1 to clear | 0 |
| | | 7:6 | state: 0 off, 1 starting or searching, 2 loop closed, 3 standby | R | 0 |

| sequence | steps | time in the model at tt (logic bench, hand run) |
|---|---|---|
| cold start | enable: bias, 1.5 us wait, oscillator and CML with vctrl preset to vmid, dividers 150 ns later, band search of three or four windows of 384 reference cycles, loop closed on one edge with the acquisition boost, lock after 64 clean logic cycles, boost off | 8.99 to 10.36 us to the lock flag over the logic bench's cases (logic bench, loop model fitted at tt, CI) |
| channel change | CHANNEL write, in any state: load strobe timed to fb, the loop opened and preset, the search repeated, lock qualified again; a write that lands while a search starts or on the last edge of wake is held as pending and honoured | |
| standby | with the loop closed, pump off and filter held, then oscillator, CML and dividers stopped one cycle later; from any start-up state, everything stopped at once, and no output leaves its standby level while standby is set; bias and reference divider keep running, and the logic's clock stops three edges after standby is reached | |
| wake | oscillator and CML on; 150 ns later the logic raises run on one lclk edge with the pump and the filter, and the top's release flip-flop passes it to the dividers and the detector on the next REF edge; a pending search (set on enable and every CHANNEL write) starts again from its first bit | |
| reference gap | an lclk cycle in which the fb count moves by more than three (a gap of about 10 ns or longer, against the search's margin of about 2.3 counts) re-arms a search under way from its first bit, as a loss of the reference does | |
| reference lost | a counter in the fb4 domain, cleared by lclk's toggles, flags a missing reference after 8 fb4 cycles, turns the pump off and holds the filter without the logic clock | pump off about 200 ns after the reference stops |

The logic bench (`make logic`) runs the harness benches/logic/harness.sv around the RTL in the loop model fitted
at tt, through d_cosim in Icarus, one case a run and the cases side by side: cold starts on three channels, a search
that cannot succeed, 29.875 to 30.000 and back, refused writes, F = 0 and a new channel, standby and wake, standby
during a search, a write in standby, loss of lock from a frequency step, the reference stopped, reset during a
search, search windows whose edges fall across the /4 wrap, a CHANNEL write on the edge where start-up hands over
to the search and again on the last edge of wake, standby 55 ns after the oscillator's enable, and a 40 ns reference
gap inside the first search window. Every case checks that the gated clock stands still in standby. The stand-in
bench (`make standin`) runs the same seventeen cases and the reset test on a behavioural stand-in of the loop in Icarus
alone, in seconds, and carries the planted slip of tests/cases/fault_logic.patch in the sign-off. tests/test_logic.py
also sweeps a CHANNEL write over every lclk edge from enable until lock (1069 edges) and from wake until lock (83),
checking s, f and trim against CHANNEL whenever the pump is on, and standby over every edge of the start-up (1014
edges), checking that run never rises while standby is set, and reference gaps of 15, 40, 80 and 120 ns over every
lclk cycle from enable until lock (1014 cycles each), checking that each start-up ends locked on a search whose
windows held no gap.

## Standby budget

The standby row allows 100 uA from every supply at tt. The standby bench is not built yet (signoff/pending), so
each part below carries its own run or estimate, all at tt and 25 C with the reference running, and is the target
that the bench will hold it to.

| part | supply | figure (uA) | target (uA) | source |
|---|---|---|---|---|
| bias block, every output on | VDDC | 52.0 | 52 | benches/droop.sp (bias, detector, pump, filter and the disabled oscillator) with its supply currents read after 10 us, hand run, schematic |
| pump reference, cascode bias and mirror gates, detector and filter switches | VDD | 32.7 | 33 | the same run; the pump bench reads 33.6 for the pump alone (standby_ua, CI on commit 3985911, schematic) |
| reference divide-by-2 into the lclk route | VDD | 7.5 | 8 | refdiv2 bench's running deck at 200 MHz with the estimated 37 fF of lclk route and clock-tree input, hand run, schematic; under 0.01 with REF stopped |
| logic, clock stopped behind its gates | VDD | about 4 | 5 | estimate from the kit's typical Liberty: the two clock-gating cells' clock pins at 100 MHz (16.1 fJ a cycle inside and 4.9 fF each) and the leakage of the 1126 cells of a generic synthesis; the flow's power report will replace it |
| oscillator, buffers, CML, counters, accumulator, /4 and output buffer, disabled | all | not run | 2 | leakage only once every TSPC node of the counters, accumulator and /4 is driven in standby (standby_tspc in signoff/pending) |
| total | | 96.2 and the disabled blocks | 100 | |

The bias block and the pump's bias take 85 % of the budget, so they are where any later cut must come from.

## Layout

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and synth.spice, the top |
| benches/ | the benches, one entry point each (`python3 -m benches.NAME`: loop, model, pumpview, logic, logic.standin, relock, vco, divider, pump, follower, outbuf, and the hand runs wake, swap and crossings), their plain decks, the logic harness and the stand-ins |
| model/ | the loop model: its top, the views' cards, the oscillator view in Verilog-A and the fitted views at tt |
| rtl/ | the logic in SystemVerilog |
| snipe/ | what the benches share: runs of the transistor top (top.py), the loop model and its fit (loopmodel.py), standby and wake runs (wake.py), the linear loop (bandwidth.py), Icarus runs (verilog.py), detector measurements (detector.py), and the measurement code (edges, frequency, band overlap, Kvco, phase error, power, channel codes) |
| tests/ | unit tests with known-answer signals, the logic's stand-in cases, and test inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | design review, bring-up notes and design failures |
