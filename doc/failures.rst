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
