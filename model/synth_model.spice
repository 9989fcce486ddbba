* Loop model with the top's ports: behavioural views of the bias, oscillator, divider, detector, pump and lock
* window around the transistor filter. The views' .model cards and their fitted parameters come from the bench's
* deck. near, fb4s0, fb4s1 and lclk are digital nodes, read by the logic without a bridge. detune is the model's own
* test input, in volts of frequency offset.
.subckt synth_model VDDO VDDC VDD VSS REF OUTP OUTN bias_en osc_en cml_en pump_en t0 t1 hold preset run load
+ b0 b1 b2 s0 s1 f0 f1 f2 near fb4s0 fb4s1 lclk fast detune

* CONTROLS
acontrols [bias_en run load s1 s0 f2 f1 f0] [bias_en_d run_d load_d s1_d s0_d f2_d f1_d f0_d] logic_level
aband [b0 b1 b2] [b0_d b1_d b2_d] logic_level

* BIAS VIEW
* vmid and the pump reference come up the measured start-up time after bias_en
abias bias_en_d bias_ready_d bias_start
abiasout [bias_ready_d] [bias_ready] level_out
bvmid vmid VSS V = {vmid} * v(bias_ready)

* OSCILLATOR AND COUNTERS VIEW
* The pair turns once every feedback period, at the oscillator frequency over the ratio that the applied swallow
* count and the accumulator's carry select. The prescaler and the counters are inside this view.
abandout [b0_d b1_d b2_d] [band0 band1 band2] level_out
bband band VSS V = v(band0) + 2 * v(band1) + 4 * v(band2)
* The pair starts on the reference edge after run and a fitted delay, so that its first feedback edge meets the
* detector with the transistor wake path's error whatever the logic's own delay.
arelsync run_d ref_sync null held_d run_sync null divider_dff
arelease run_sync run_late release_view
arunout [run_late] [run_level] level_out
* The detector's reference input is released half a reference period after the pair, so that the first reference
* edge it sees is the one that the first feedback edge meets, on either side of it, as on transistors, where run
* releases the detector before the first count ends. Released with the pair, it met an edge one period early when
* the wake path's error is negative and the fitted delay wraps to nearly a period, and pumped up for 4.7 ns.
arelpfd run_late run_pfd pfd_release_view
arunpfd [run_pfd] [run_released] logic_out
aratioout [sa1_d sa0_d carry_d] [sa1 sa0 carry] ratio_out
bratio ratio VSS V = 28 + 2 * v(sa1) + v(sa0) + v(carry)  ; 4 P with P = 7
nosc vctrl band detune ratio run_level x y osc_view
cvaractors vctrl VSS {c_vctrl}  ; the varactors' small-signal load on vctrl
aosc [y] [fb_d] osc_edge
afb [fb_d] [fb] fb_edge

* ACCUMULATOR AND /4 VIEW
* As in the transistor counters, the period that starts at an fb edge takes N + 1 when the sum that this edge
* makes overflows, and a load at this edge applies to that period. While the dividers are held the applied
* registers follow a load, the accumulator is clear and the /4 rests at 11.
aheld run_d held_d divider_inv
aloadheld [held_d load_d] load_held divider_and

* applied registers: d = load ? new : old, and set or cleared while held
aapply_s0 [load_d s0_d] s0_new divider_and
akeep_s0 [~load_d sa0_d] s0_old divider_and
anext_s0 [s0_new s0_old] s0_next divider_or
aset_s0 [load_held s0_d] s0_set divider_and
aclr_s0 [load_held ~s0_d] s0_clr divider_and
aff_s0 s0_next fb_d s0_set s0_clr sa0_d null divider_dff
aapply_s1 [load_d s1_d] s1_new divider_and
akeep_s1 [~load_d sa1_d] s1_old divider_and
anext_s1 [s1_new s1_old] s1_next divider_or
aset_s1 [load_held s1_d] s1_set divider_and
aclr_s1 [load_held ~s1_d] s1_clr divider_and
aff_s1 s1_next fb_d s1_set s1_clr sa1_d null divider_dff
aapply_f0 [load_d f0_d] f0_new divider_and
akeep_f0 [~load_d fa0_d] f0_old divider_and
anext_f0 [f0_new f0_old] f0_next divider_or
aset_f0 [load_held f0_d] f0_set divider_and
aclr_f0 [load_held ~f0_d] f0_clr divider_and
aff_f0 f0_next fb_d f0_set f0_clr fa0_d null divider_dff
aapply_f1 [load_d f1_d] f1_new divider_and
akeep_f1 [~load_d fa1_d] f1_old divider_and
anext_f1 [f1_new f1_old] f1_next divider_or
aset_f1 [load_held f1_d] f1_set divider_and
aclr_f1 [load_held ~f1_d] f1_clr divider_and
aff_f1 f1_next fb_d f1_set f1_clr fa1_d null divider_dff
aapply_f2 [load_d f2_d] f2_new divider_and
akeep_f2 [~load_d fa2_d] f2_old divider_and
anext_f2 [f2_new f2_old] f2_next divider_or
aset_f2 [load_held f2_d] f2_set divider_and
aclr_f2 [load_held ~f2_d] f2_clr divider_and
aff_f2 f2_next fb_d f2_set f2_clr fa2_d null divider_dff

* accumulator: acc + f_applied, with the carry of the sum held for the period
axor0 [acc0_d fa0_d] sum0 divider_xor
aand0 [acc0_d fa0_d] carry0 divider_and
axor1a [acc1_d fa1_d] half1 divider_xor
axor1 [half1 carry0] sum1 divider_xor
aand1a [acc1_d fa1_d] gen1 divider_and
aand1b [half1 carry0] prop1 divider_and
aor1 [gen1 prop1] carry1 divider_or
axor2a [acc2_d fa2_d] half2 divider_xor
axor2 [half2 carry1] sum2 divider_xor
aand2a [acc2_d fa2_d] gen2 divider_and
aand2b [half2 carry1] prop2 divider_and
aor2 [gen2 prop2] carry2 divider_or
aacc0 sum0 fb_d null held_d acc0_d null divider_dff
aacc1 sum1 fb_d null held_d acc1_d null divider_dff
aacc2 sum2 fb_d null held_d acc2_d null divider_dff
acarry carry2 fb_d null held_d carry_d null divider_dff

* /4: q0 takes !q1 and q1 takes q0 on each fb edge
aq0 ~fb4s1 fb_d held_d null fb4s0 null divider_dff
aq1 fb4s0 fb_d held_d null fb4s1 null divider_dff

* REFERENCE DIVIDER VIEW
atoggle toggle detector_one
arefdiv toggle refdiv_d null null lclk lclk_b refdiv_view
arefin [REF] [refdiv_d] logic_level
asyncin [REF] [ref_sync] logic_level

* DETECTOR, PUMP AND LOCK WINDOW VIEW
* the detector's reference input is released with the oscillator view
xdetector VSS REF fb run_released pump_en bias_ready t0 t1 cpout near fast boost detector_view

* FILTER
xfilter VDD VSS hold preset vmid cpout vctrl boost filter

* PINS THE MODEL DOES NOT DRIVE
routp OUTP VSS 1meg
routn OUTN VSS 1meg
rosc_en osc_en VSS 1meg
rcml_en cml_en VSS 1meg
rdetune detune VSS 1meg

* WIRE LOAD ESTIMATES
* as in synth.spice
cw_fb fb VSS 6f
cw_ref REF VSS 8f
cw_vctrl vctrl VSS 4f
.ends synth_model

* Detector, pump and lock window of the loop model, with analog pins only so that a bench can sweep it alone.
.subckt detector_view VSS REF fb run pump_en bias_ready t0 t1 cpout near fast boost
acontrols [run pump_en] [run_d pump_en_d] logic_level
abias [bias_ready] [bias_ready_d] level_in

* DETECTOR
* The two inputs' delays put the kink of the measured charge curve where the transistors have it.
aref [REF] [ref_d] detector_ref
afbin [fb] [fbin_d] detector_fb
aone one detector_one
aup one ref_d null reset up_d upb_d detector_dff
adn one fbin_d null reset dn_d dnb_d detector_dff
aboth [up_d dn_d] both detector_and
areset [both ~run_d] reset detector_or

* PUMP
aready [pump_en_d bias_ready_d] pump_ready_d detector_and_fast
aenable [up_d dn_d pump_ready_d] [up_on dn_on en_on] pump_gate
* The transistors' charge is steeper within mid_reach of the kink, so i_mid flows while one pulse runs alone, for
* mid_reach at most.
aupheld up_d up_held_d mid_delay
adnheld dn_d dn_held_d mid_delay
aupmid [up_d ~dn_d ~up_held_d] upmid_d detector_and_fast
adnmid [dn_d ~up_d ~dn_held_d] dnmid_d detector_and_fast
amid [upmid_d dnmid_d] [upmid_on dnmid_on] mid_gate
* the trim legs scale every current, 29 to 32 units of the pump's mirror
bpump VSS cpout I = v(en_on) * ({i_up} * v(up_on) - {i_dn} * v(dn_on) + {i_mid} * (v(upmid_on) - v(dnmid_on))
+ + {i_off}) * (32 - v(t0) / {vdd} - 2 * v(t1) / {vdd}) / {pump_units}
* the acquisition boost, into C1 while fast is high, fitted to the transistors' own boost charge
bboost VSS boost I = v(en_on) * v(fast) / {vdd} * ({b_up} * v(up_on) - {b_dn} * v(dn_on) + {b_off})
+ * (32 - v(t0) / {vdd} - 2 * v(t1) / {vdd}) / {pump_units}
rup_on up_on VSS 1meg
rdn_on dn_on VSS 1meg
ren_on en_on VSS 1meg
rupmid_on upmid_on VSS 1meg
rdnmid_on dnmid_on VSS 1meg

* LOCK WINDOW
* a cycle is flagged when an UP or DN pulse outlasts the window, and the flag is sampled on the falling REF edge
apulse [up_d dn_d] pulse_d detector_or
alate pulse_d late_d window_delay
along [pulse_d late_d] long_d detector_and_fast
aflag zero_d ref_late_d long_d null flag_d null detector_dff
anear flag_d refb_d null null near null detector_dff
arefb ref_d refb_d detector_inv
areflate refb_d ref_late_d window_clear
azero zero_d detector_zero
.ends detector_view
