Loop bring-up
=============

The loop was first closed on behavioural stand-ins (benches/standins.spice) and then moved to transistors one
block at a time, keeping it locked after each step. Every stage runs the loop bench's deck on channel
N_frac = 29.625 at tt, with the reference phase set from a short run up to the first feedback edge. `make swaps`
repeats the stages. The figures below come from `python3 -m benches.swap` at tt when the run lasted 0.6 us after
release and the transistor oscillator was preset from tuning decks without the top's wire loads; the stages now run
0.5 us, and a transistor oscillator is preset from tuning runs of the stage's own top.

The stand-ins have the real blocks' ports:

- the bias stand-in gives vmid and the reference currents from ideal sources;
- the oscillator stand-in integrates f0 + Kvco (vctrl - v0) with 400 MHz/V and draws the tank waveform once a
  real divider needs it;
- the divider stand-in counts the stand-in oscillator's cycles from release and gives a feedback edge every
  29.625 cycles, so it has no fractional pattern;
- the detector stand-in is a tri-state XSPICE detector with 150 ps in its reset path, the pump stand-in two ideal
  77.5 uA sources, and the filter stand-in the nominal R1, C1, C2, R3 and C3 as plain elements.

.. list-table::
   :header-rows: 1

   * - stage
     - blocks in transistors
     - first phase error (ps)
     - lock error (ps)
   * - 0
     - none
     - 174.9
     - 7.76
   * - 1
     - filter
     - 174.9
     - 6.98
   * - 2
     - filter, pump
     - 174.7
     - 15.03
   * - 3
     - and detector
     - 175.0
     - 16.82
   * - 4
     - and bias
     - 175.0
     - 16.33
   * - 5
     - and oscillator buffer, prescaler, converter, counters, accumulator
     - -928.3
     - 37.35
   * - 6 and 7
     - and oscillator with its coil, then the blocks outside the loop (the loop bench)
     - 174.0
     - 148.9, missed

Stage 5 ran before the reference phase was taken from the first feedback edge. Its first feedback edge came
1.1 ns earlier than one reference period after release, so it started from -928 ps and was still settling at the
end of the run.

The lock error roughly doubles when the transistor pump goes in. We have not separated the causes; the pump bench
gives a static offset of -8 to +2 ps and a detector gain near lock of 1.2 to 1.45 times Icp.

Stage 7 is the loop bench itself, run by hand at tt with the divider before its last speed change. Stage 6 was not
run on its own. With the transistor oscillator in, the loop no longer settles within the run (doc/failures.rst,
Loop bring-up).

Failures met on the way are in doc/failures.rst under Loop bring-up.
