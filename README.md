# snipe-synth

snipe-synth is a fractional-N clock synthesizer IP on IHP SG13G2. It makes the 5.80 to 6.05 GHz sampling clock of a
high-speed DAC from a 200 MHz reference. The feedback divider is a pulse-swallow divider: an HBT CML /4/5 prescaler
feeds TSPC swallow and program counters (N = 4P + S, P = 7, S = 1 to 3), and a 3-bit accumulator adds F each
reference cycle and selects N+1 on overflow, so N_frac = N + F/8 in eleven channels from 29.000 to 30.250. The loop
is a charge-pump type-II loop with a third-order passive filter and a 2 MHz bandwidth. A cross-coupled npn13G2 LC
oscillator with a 3-bit cap_cmim bank covers the range in eight overlapping bands.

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

Every figure below comes from the schematic (no block is drawn yet) and names the bench that made it. Hand runs
were made with `SNIPE_CORNER=<corner> python3 -m benches.<bench>` (loop: `make loop`), and they are the same decks
that `signoff run` runs at each corner. Rows not listed here are open (signoff/pending).

| row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| range_low, lowest frequency (GHz) | at most 5.80 | 5.412 / 5.409 / 5.410 | 5.180 / 5.178 | 5.669 / 5.665 | vco bench, schematic; tt at 25 / -20 / 85 C, slow at 85 / -20 C, fast at -20 / 85 C |
| range_high, highest frequency (GHz) | at least 6.05 | 6.429 / 6.433 / 6.418 | 6.197 / 6.214 | 6.675 / 6.666 | vco bench, schematic, as above |
| band_overlap (%) | at least 20 | 46.1 / 48.3 / 43.6 | 39.4 / 44.2 | 53.4 / 49.6 | vco bench, schematic, as above |
| ref_spur (dBc) | at most -40 | -100.8 | -98.3 | -101.5 | pump bench, schematic |
| ref_spur_mismatch (dBc) | at most -40 | -95.3 (worst of 8) | | | `signoff sim signoff/snipe.toml pump --samples 8`, schematic |
| output_swing (mV pp) | at least 400 | 529.8 | 463.0 | 595.6 | outbuf bench, schematic |
| divider_speed (GHz) | at least 6.5 | 8.0 (top of grid) | 7.0 | 8.0 (top of grid) | divider bench, schematic |
| lock_typical (ps) | at most 50 | 7.27 | | | loop bench, loop model fitted to the schematic, sign-off run of CI |
| lock_corners (ps) | at most 50 | 7.27 | 1.29 | 41.66 | loop bench, loop model fitted to the schematic, sign-off run of CI |
| model_agreement (%) | at most 20 | 5.27 | 1.43 | 22.22, missed | loop bench, model against schematic, sign-off run of CI |
| active_power (mW) | at most 45 | 32.70 | | | loop bench, transistor top from lock, schematic, sign-off run of CI |
| transistor_counts (cycles) | 0 | 0 of 19 | 0 of 19 | 0 of 19 | loop bench, transistor top from lock, schematic, sign-off run of CI |
| transistor_correction (ps) | at least 20 | 39.2 | 29.7 | 80.0 | loop bench, transistor top from lock, schematic, sign-off run of CI |
| model_table (%) | at most 0.05 | 0.0001 | 0.0001 | 0.0002 | loop bench, model, sign-off run of CI |
| vctrl_ripple (mV) | at most 10 | 52.4, missed | 44.9, missed | 59.7, missed | loop bench, transistor top from lock, schematic, sign-off run of CI |

Other figures of the same runs:

| figure | tt | slow | fast | run |
|---|---|---|---|---|
| Kvco over vctrl 0.43 to 0.77 V (MHz/V) | 387 to 423 (25 C), 408 to 455 (-20 C), 358 to 399 (85 C) | 368 to 414 (85 C), 412 to 470 (-20 C) | 403 to 466 (-20 C), 363 to 413 (85 C) | vco bench, schematic |
| oscillator current from VDDO (mA) | 3.04 | 2.98 | 3.10 | vco bench, schematic |
| divider restart error (ps) | -64.7 | +51.9 | -143.4 | divider bench, schematic |
| static phase offset of detector and pump, both inputs from one driver type (ps) | +44.5 | +61.1 | +36.7 | pump bench, schematic, sign-off run of CI |
| zero of net charge with the loop's own edges, fb after REF (ps) | +19.3 | +16.2 | -9.0 | detector sweep of the loop bench, schematic, hand runs |
| detector slopes above and below the kink (uA) | 81.5, 60.7 | 77.0, 57.1 | 88.1, 56.8 | detector sweep of the loop bench, schematic, sign-off run of CI |
| band and vctrl preset of the loop (V) | 4, 0.5666 | 6, 0.5372 | 2, 0.5196 | loop bench, schematic, sign-off run of CI |
| varactor load on vctrl (pF) | 0.798 | 0.826 | 0.870 | loop bench, schematic, small signal with the tank at rest |
| first phase error, model and transistors (ps) | 176.3, 174.3 | 176.5, 174.3 | 175.5, 174.2 | loop bench, sign-off run of CI |
| CPU time of the loop bench (min) | 26.4 | 25.1 | 29.8 | loop bench, one thread, sign-off run of CI |

The sign-off run of CI is `signoff run signoff/snipe.toml` from .ci/run on a clean clone, here on commit 6cdbb7a,
with the pump at 58 to 64 uA; its spec step took 4414 s. Every lock figure is the detector phase error averaged over
each accumulator cycle. The model now starts from the transistor run's own first error, which brought
model_agreement from 15.81 and 14.08 % to 5.27 and 1.43 % at tt and slow. At fast the model settles to a static
-42 ps, and the transistor top there runs about 3.7 MHz above its tuning curve (below), so the agreement misses
with 22.22 %.

The whole transistor loop (`make transistor-loop`, schematic, hand runs of 0.6 us on an earlier commit, with the
pump at 72.5 to 80 uA) gives:

| corner | lock error (ps) | power (mW) | CPU (min) | against the model |
|---|---|---|---|---|
| tt | 10.42 | 32.69 | 74.0 | 11.83 in the model; both settle near +10 ps |
| slow | 24.26 | 27.20 | 77.5 | 10.29 in the model |
| fast | 76.25 | 39.49 | 100.7 | 23.53 in the model; the transistor loop overshoots to -76 ps and is at -71 ps at the end |

At fast the whole transistor loop misses 50 ps, although lock_corners, which takes the model's settling run as the
specification allows, is met there. The loop settles about 7 mV of vctrl below its tuned preset, and the offset
decays through the R1C1 tail. The likely cause is the oscillator's drift after start at fast, described below,
which the tuning window and the model fitted to it leave out. No run with a preset from a settled oscillator has
checked that yet. model_agreement, which misses at fast, is the row that shows the difference.

The reference half of the detector was trimmed with the detector sweep of the loop bench, because the pump bench
drives both inputs through one driver type and misses the slower fb edge of the loop (review L9). Before the
trim the model settled to -49, -71 and -79 ps, and the whole transistor loop to -46 ps at tt and -56 ps at slow.

At fast the transistor top, once it runs in the loop, sits about 3.7 MHz above its open-loop tuning curve at the
same mean vctrl. Its accumulator-cycle mean therefore falls from 82 to -1 ps within the twenty reference cycles,
while the model, fitted to the tuning curve, goes from 92 to 41 ps, and model_agreement misses there. The tuning
runs read the frequency from 3 to 8 ns after release, and a hand run of the tuning deck at fast over 60 ns (band 2,
pump off) shows why that is too early there: the oscillator runs at 5.9248 GHz from 3 to 8 ns, climbs to
5.9388 GHz by 40 ns and then holds within 0.5 MHz, with the mean vctrl within 1.5 mV. The cause of that drift
in the oscillator is not found yet. At the start of every run at fast vctrl also steps about 9 mV above its
initial condition within 3 ns, in the tuning runs and in the loop alike.

doc/plots/tuning_tt.png (the eight bands at tt) and doc/plots/lock_tt.png (the whole transistor loop at tt, `make
transistor-loop`) are generated by benches/plots.py (`make plots`) from the vco and loop benches, on the schematic.

The model bench (`make model`, loop model fitted to the schematic at each corner) lands the eleven channels on
bands 3 to 5 at tt, 5 to 7 at slow and 0 to 3 at fast, with Kvco of 373 to 439 MHz/V at the landing points. With
the pump's reference at 16 units the closed loop reached 2.75 MHz at tt and 2.93 MHz at slow, over bandwidth_high,
because the detector gain runs 10 to 30 % over the pump's DC current (review L8). The reference now takes 20 units
and the pump gives 58 to 64 uA; the rows below come from the model bench in the sign-off run of CI on commit
6cdbb7a (loop model fitted to the schematic at each corner; hand runs gave the same figures):

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| bandwidth_low (MHz) | at least 1.5 | 1.789 | 1.927 | 1.636 |
| bandwidth_high (MHz) | at most 2.5 | 2.106 | 2.265 | 1.837 |
| peaking (dB) | at most 1.5 | 0.52 | 0.42 | 0.67 |
| cold_start (us) | at most 20 | 10.53 | 12.33 | 12.97 |
| model_pump_slope (%) | at most 3 | 1.11 | 2.49 | 2.61 |
| model_pump_offset (%) | at most 3 | 1.72 | 2.21 | 3.41, missed |
| model_table_long (%) | at most 0.05 | 0.0002 | 0.0002 | 0.0025 |
| CPU of the bench, hand runs (min) | | 35.0 | 36.3 | 42.5 |

The cold start runs from bias enable with the logic through d_cosim until the lock flag is up and the
accumulator-cycle mean has stayed within 50 ps; the worst of 29.000, 29.625 and 30.250 is given. At fast the loop
bench with the new pump (hand run on the schematic) gives 41.66 ps of lock error in the model, which now settles
to a static -42 ps there, and model_agreement of 22.22 %, now that the model starts from the transistor run's own
first error (174.2 ps, model 175.5 ps). The logic bench (`make logic`, sign-off run of CI) runs its fourteen cases
with 0 failures and 0 unknown outputs after reset; a hand run at tt took 46 minutes of CPU.

The loop bench takes the specification's two runs, because the whole transistor loop takes longer than 30
minutes a corner. Both start on channel N_frac = 29.625 (N = 29, F = 5) with the reference 200 ps ahead of the
first feedback edge after release.

- The transistor top (benches/loop.sp around circuits/synth.spice) is first tuned at the loop's own time step with
  every wire-load estimate of the top: the pump is turned off 100 ps into the run, the filter holds vctrl from its
  initial condition, and the dividers run as in the loop. The band comes from a successive approximation over the
  band bits at 0.6 V, as the band search makes it, and vctrl from a fit of three points on that band and up to two
  Newton steps, until the top runs within 0.3 MHz of the channel.
- The loop model (benches/model.sp around model/synth_model.spice, with the views' cards in model/views.spice) is
  fitted to transistor runs of the same corner. Its oscillator is a Verilog-A quadrature pair (model/oscillator.va,
  compiled by OpenVAF) that turns once every feedback period, at a cubic fit of the band's tuning points over the
  ratio that the accumulator selects. The accumulator, the applied swallow and fraction registers and the /4 are
  XSPICE gates, and the pair starts on the reference edge after run with a fitted delay, together with the
  detector's reference input. The detector and pump are XSPICE flip-flops driving two currents, fitted to a
  transistor sweep of net charge per reference cycle against phase (benches/detector.sp, with fb from the counters'
  output stage and the reference through its source). The lock window, the reference /2 and the bias start-up are
  views as well. The filter is the transistor subcircuit itself, and vctrl carries the varactors' load measured by
  benches/vctrl_load.sp. The model is preset from its own open-loop run and settles the step over 0.6 us. Its lock
  figure is the detector phase error averaged over each accumulator cycle of 8 reference cycles, the largest over
  the last 64 cycles.
- The transistor top then runs 0.1 us (twenty reference cycles) from its tuned preset with the same step. Every
  fb period must hold the accumulator's ratio of oscillator cycles (row transistor_counts), and the
  accumulator-cycle mean must come back towards zero by at least 20 ps (row transistor_correction). Its step
  response is compared with the model's, cycle by cycle (row model_agreement).

`make transistor-loop` runs the whole transistor loop for 0.6 us instead.

## Use

| command | what it does |
|---|---|
| `make cold-start` | the loop model's cold start at typical on 29.625, with the logic, from the views fitted at tt in model/fitted_tt.spice; prints its checks and figures in a few minutes. That file is generated and committed; `make fit` writes it again after a circuit change (about 20 minutes on two cores), and the model bench at tt prints how far it lies from its own fit |
| `make test` | runs the unit tests and `signoff run signoff/snipe.toml` |

Every bench has its own entry point, `python3 -m benches.NAME`, and is also a make target at one corner
(`CORNER=slow` or `CORNER=fast`). Each prints its CPU and wall minutes last.

| target | bench |
|---|---|
| `make loop` | the loop bench: the model's settling run, the transistor top from lock and the oscillator's drift after start |
| `make transistor-loop` | the whole transistor loop for 0.6 us |
| `make model` | the model bench: band table, the views fitted at the landing point, the detector's zero at the channels' lowest and highest lock vctrl and every channel's static error, the linear loop on all eleven channels, and three cold starts with the logic |
| `make pumpview` | the pump view bench: detector sweeps for every trim code against the pump view |
| `make relock` | the relock bench at 85 C: droop and wake path on transistors, then standby and wake in the model |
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
standby and watches the reference from the feedback domain.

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
| cold start | enable: bias, 1.5 us wait, oscillator and CML with vctrl preset to vmid, dividers 150 ns later, band search of three or four windows of 384 reference cycles, loop closed on one edge, lock after 64 clean logic cycles | 8.50 to 8.74 us to the lock flag on 29.000, 29.625 and 30.250 (earlier pump) |
| channel change | CHANNEL write, in any state: load strobe timed to fb, the loop opened and preset, the search repeated, lock qualified again; a write that lands while a search starts or on the last edge of wake is held as pending and honoured | |
| standby | with the loop closed, pump off and filter held, then oscillator, CML and dividers stopped one cycle later; from any start-up state, everything stopped at once, and no output leaves its standby level while standby is set; bias, reference divider and the standby controller keep running | |
| wake | oscillator and CML on, 150 ns later dividers and the detector's reference input released on one lclk edge with the pump and the filter; a pending search (set on enable and every CHANNEL write) starts again from its first bit | |
| reference lost | a counter in the fb4 domain, cleared by lclk's toggles, flags a missing reference after 8 fb4 cycles, turns the pump off and holds the filter without the logic clock | pump off about 200 ns after the reference stops |

The logic bench (`make logic`) runs the harness benches/logic/harness.sv around the RTL in the loop model fitted
at tt, through d_cosim in Icarus, one case a run and the cases side by side: cold starts on three channels, a search
that cannot succeed, 29.875 to 30.000 and back, refused writes, F = 0 and a new channel, standby and wake, standby
during a search, a write in standby, loss of lock from a frequency step, the reference stopped, reset during a
search, search windows whose edges fall across the /4 wrap, a CHANNEL write on the edge where start-up hands over
to the search and again on the last edge of wake, and standby 55 ns after the oscillator's enable. The stand-in bench
(`make standin`) runs the same sixteen cases and the reset test on a behavioural stand-in of the loop in Icarus
alone, in seconds, and carries the planted slip of tests/cases/fault_logic.patch in the sign-off. tests/test_logic.py
also sweeps a CHANNEL write over every lclk edge from enable until lock (1069 edges) and from wake until lock (83),
checking s, f and trim against CHANNEL whenever the pump is on, and standby over every edge of the start-up (1014
edges), checking that run never rises while standby is set.

## Layout

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and synth.spice, the top |
| benches/ | the benches, one entry point each (`python3 -m benches.NAME`: loop, model, pumpview, logic, logic.standin, relock, vco, divider, pump, follower, and the hand runs wake, swap and crossings), their plain decks, the logic harness and the stand-ins |
| model/ | the loop model: its top, the views' cards, the oscillator view in Verilog-A and the fitted views at tt |
| rtl/ | the logic in SystemVerilog |
| snipe/ | what the benches share: runs of the transistor top (top.py), the loop model and its fit (loopmodel.py), standby and wake runs (wake.py), the linear loop (bandwidth.py), Icarus runs (verilog.py), detector measurements (detector.py), and the measurement code (edges, frequency, band overlap, Kvco, phase error, power, channel codes) |
| tests/ | unit tests with known-answer signals, the logic's stand-in cases, and test inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | design review, bring-up notes and design failures |
