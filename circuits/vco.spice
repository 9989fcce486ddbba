* Junction areas and perimeters are left at 0 so that the kit model computes them.
.subckt vco VDDO VDD VSS en b0 b1 b2 vctrl vmid ib tp tn

* TAIL REFERENCE
* Every mirror device and the enable switch are thick oxide, because ib rises to the
* bias PMOS level (up to VDDC) and ns follows it while en is low.
* The tail drains rise by about 0.2 V as the core starts and kick the gate through their
* overlap capacitance. The reference runs at 80 uA so that the kick settles in about 3 ns,
* because a capacitor on the gate would stretch it over the first tens of ns.
xref ib ib ns VSS sg13_hv_nmos w=2u l=1u m=4           ; four 20 uA units, long for a steady ratio
xtail tail ib ns VSS sg13_hv_nmos w=2u l=1u m=146      ; 3 mA while oscillating
xsink pg ib ns VSS sg13_hv_nmos w=2u l=1u m=2          ; 40 uA for the ladder, short for little gate load
xvmid vmid ib nsv VSS sg13_hv_nmos w=2u l=1u m=2       ; matches xsink, see VARACTOR BIAS
xoff ns en VSS VSS sg13_hv_nmos w=600u l=0.45u ng=30   ; under 40 mV at 3 mA and VDD 1.14 V
* xvmid has its own switch. On ns, with en low, the bias current into ib would find a path
* through xvmid into vmid and lift it to 1.23 V in standby.
xoffv nsv en VSS VSS sg13_hv_nmos w=8u l=0.45u         ; xoff's density at 40 uA, so xvmid's source sits as ns

* CORE
xq1 tp tn tail VSS npn13G2 Nx=2  ; Nx=2 for the 3 mA tail
xq2 tn tp tail VSS npn13G2 Nx=2  ; matches xq1

* VARACTOR BIAS
* The replica sits at vmid plus one threshold of the varactor device, and the ladder
* steps the five slice levels 129 mV apart around it. The top level reaches 1.34 V at
* the cold slow corner, where the PMOS source is at the edge of triode with VDDO at
* 1.425 V and the steps shrink by about 10 %, so the ladder must not grow upwards.
* The varactor gates draw charge from the ladder as the swing builds, so the ladder runs at
* 40 uA through 3.3 kohm steps and settles within a few ns. Capacitors on the levels would
* hold it instead for over 100 ns after a wake from standby. The replica returns the
* ladder current into vmid, whose buffer sinks only a few uA, so xvmid takes the same
* current back to VSS.
xpd pg pg VDDO VDDO sg13_hv_pmos w=320u l=1u ng=40  ; diode for the 40 uA ladder current
xps t4 pg VDDO VDDO sg13_hv_pmos w=320u l=1u ng=40  ; matches xpd, wide for headroom at t4
xrs4 t4 t3 VSS rppd w=5u l=64u                      ; 3.3 kohm, one 129 mV step
xrs3a t3 rg VSS rppd w=5u l=44.72u                  ; 2.3 kohm, one step with xrs3b
xrs3b rg t2 VSS rppd w=5u l=19u                     ; 1.0 kohm, rg 0.3 step above t2
xrs2 t2 t1 VSS rppd w=5u l=64u                      ; 3.3 kohm, one 129 mV step
xrs1 t1 t0 VSS rppd w=5u l=64u                      ; 3.3 kohm, one 129 mV step
xrep t0 rg vmid VSS sg13_lv_nmos w=2u l=0.25u m=9   ; varactor unit size at 4.4 uA each, tracks its threshold
xcmid vmid VSS cap_cmim w=42.4u l=42.4u             ; 2.7 pF, keeps pickup on the long vmid route off the ladder

* VARACTOR SLICES
* Each slice's step spreads over about 0.3 V of vctrl, so the outer slices, which have no
* neighbour beyond them, are about twice the inner ones. The summed C-V slope then holds
* within 20 % over vctrl 0.40 to 0.80 V, where the search lands channels.
xccp0 tp gp0 cap_cmim w=9.6u l=9.6u                               ; 138 fF, series C trims Kvco
xccn0 tn gn0 cap_cmim w=9.6u l=9.6u                               ; matches xccp0
xrbp0 gp0 t0 VSS rppd w=0.5u l=38.22u                             ; 20 kohm, 100x xccp reactance at 6 GHz
xrbn0 gn0 t0 VSS rppd w=0.5u l=38.22u                             ; matches xrbp0
xvp0 vctrl gp0 vctrl VSS sg13_lv_nmos w=2u l=0.25u m=22 rfmode=1  ; 22 units, holds Kvco down to 0.40 V
xvn0 vctrl gn0 vctrl VSS sg13_lv_nmos w=2u l=0.25u m=22 rfmode=1  ; matches xvp0

xccp1 tp gp1 cap_cmim w=9.6u l=9.6u                              ; 138 fF, series C trims Kvco
xccn1 tn gn1 cap_cmim w=9.6u l=9.6u                              ; matches xccp1
xrbp1 gp1 t1 VSS rppd w=0.5u l=38.22u                            ; 20 kohm, 100x xccp reactance at 6 GHz
xrbn1 gn1 t1 VSS rppd w=0.5u l=38.22u                            ; matches xrbp1
xvp1 vctrl gp1 vctrl VSS sg13_lv_nmos w=2u l=0.25u m=13 rfmode=1  ; 13 units, fills Kvco near 0.50 V
xvn1 vctrl gn1 vctrl VSS sg13_lv_nmos w=2u l=0.25u m=13 rfmode=1  ; matches xvp1

xccp2 tp gp2 cap_cmim w=9.6u l=9.6u                              ; 138 fF, series C trims Kvco
xccn2 tn gn2 cap_cmim w=9.6u l=9.6u                              ; matches xccp2
xrbp2 gp2 t2 VSS rppd w=0.5u l=38.22u                            ; 20 kohm, 100x xccp reactance at 6 GHz
xrbn2 gn2 t2 VSS rppd w=0.5u l=38.22u                            ; matches xrbp2
xvp2 vctrl gp2 vctrl VSS sg13_lv_nmos w=2u l=0.25u m=9 rfmode=1  ; 9 units, sets Kvco at vmid
xvn2 vctrl gn2 vctrl VSS sg13_lv_nmos w=2u l=0.25u m=9 rfmode=1  ; matches xvp2

xccp3 tp gp3 cap_cmim w=9.6u l=9.6u                              ; 138 fF, series C trims Kvco
xccn3 tn gn3 cap_cmim w=9.6u l=9.6u                              ; matches xccp3
xrbp3 gp3 t3 VSS rppd w=0.5u l=38.22u                            ; 20 kohm, 100x xccp reactance at 6 GHz
xrbn3 gn3 t3 VSS rppd w=0.5u l=38.22u                            ; matches xrbp3
xvp3 vctrl gp3 vctrl VSS sg13_lv_nmos w=2u l=0.25u m=8 rfmode=1  ; 8 units, xvp4 already reaches down here
xvn3 vctrl gn3 vctrl VSS sg13_lv_nmos w=2u l=0.25u m=8 rfmode=1  ; matches xvp3

xccp4 tp gp4 cap_cmim w=9.6u l=9.6u                               ; 138 fF, series C trims Kvco
xccn4 tn gn4 cap_cmim w=9.6u l=9.6u                               ; matches xccp4
xrbp4 gp4 t4 VSS rppd w=0.5u l=38.22u                             ; 20 kohm, 100x xccp reactance at 6 GHz
xrbn4 gn4 t4 VSS rppd w=0.5u l=38.22u                             ; matches xrbp4
xvp4 vctrl gp4 vctrl VSS sg13_lv_nmos w=2u l=0.25u m=20 rfmode=1  ; 20 units, holds Kvco up to 0.80 V
xvn4 vctrl gn4 vctrl VSS sg13_lv_nmos w=2u l=0.25u m=20 rfmode=1  ; matches xvp4

* BAND BANK
* A low bit switches its pair in. The plates are pulled to the bit itself, so an open
* switch has its junctions reverse biased at VDD and adds the least capacitance.
xb0_n bb0 b0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u      ; small, drives a static gate
xb0_p bb0 b0 VDD VDD sg13_lv_pmos w=1u l=0.13u        ; small, drives a static gate
xcbp0 tp xp0 cap_cmim w=6.9u l=6.9u                   ; 71 fF, LSB of the binary bank
xcbn0 tn xn0 cap_cmim w=6.9u l=6.9u                   ; matches xcbp0
xsw0 xp0 bb0 xn0 VSS sg13_lv_nmos w=20u l=0.13u ng=2  ; 20 um, low Ron keeps the LSB Q
xrxp0 xp0 b0 VSS rppd w=0.5u l=38.22u                 ; 20 kohm, sets plate DC without loading Q
xrxn0 xn0 b0 VSS rppd w=0.5u l=38.22u                 ; matches xrxp0

xb1_n bb1 b1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u      ; small, drives a static gate
xb1_p bb1 b1 VDD VDD sg13_lv_pmos w=1u l=0.13u        ; small, drives a static gate
xcbp1 tp xp1 cap_cmim w=9.758u l=9.758u               ; 143 fF, twice the LSB
xcbn1 tn xn1 cap_cmim w=9.758u l=9.758u               ; matches xcbp1
xsw1 xp1 bb1 xn1 VSS sg13_lv_nmos w=40u l=0.13u ng=4  ; twice xsw0, same Ron times C
xrxp1 xp1 b1 VSS rppd w=0.5u l=38.22u                 ; 20 kohm, sets plate DC without loading Q
xrxn1 xn1 b1 VSS rppd w=0.5u l=38.22u                 ; matches xrxp1

xb2_n bb2 b2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u      ; small, drives a static gate
xb2_p bb2 b2 VDD VDD sg13_lv_pmos w=1u l=0.13u        ; small, drives a static gate
xcbp2 tp xp2 cap_cmim w=13.8u l=13.8u                 ; 286 fF, four times the LSB
xcbn2 tn xn2 cap_cmim w=13.8u l=13.8u                 ; matches xcbp2
xsw2 xp2 bb2 xn2 VSS sg13_lv_nmos w=80u l=0.13u ng=8  ; four times xsw0, same Ron times C
xrxp2 xp2 b2 VSS rppd w=0.5u l=38.22u                 ; 20 kohm, sets plate DC without loading Q
xrxn2 xn2 b2 VSS rppd w=0.5u l=38.22u                 ; matches xrxp2

* FIXED TANK CAPACITANCE
xcf tp tn cap_cmim w=17.36u l=17.36u  ; 452 fF, places the bands with the coil and varactors

* WIRE LOADS
cwp tp VSS 15f   ; estimate, tank routing across pair, varactors and bank
cwn tn VSS 15f   ; estimate, tank routing across pair, varactors and bank
.ends vco
