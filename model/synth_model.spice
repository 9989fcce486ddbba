* Loop model with the top's ports: behavioural views of the oscillator, divider, detector and pump around the
* transistor filter. The views' .model cards and their fitted parameters come from benches/model.sp.
.subckt synth_model VDDO VDDC VDD VSS REF OUTP OUTN bias_en osc_en cml_en pump_en t0 t1 hold preset run load
+ b0 b1 b2 s0 s1 f0 f1 f2 near fb4s0 fb4s1 lclk

* BIAS VIEW
vvmid vmid VSS {vmid}

* OSCILLATOR VIEW
nosc vctrl x y osc_view
cvaractors vctrl VSS {c_vctrl}  ; the varactors' small-signal load on vctrl

* DIVIDER VIEW
aosc [x] [osc_d] osc_edge
acontrols [run s1 s0 f2 f1 f0 pump_en] [run_d s1_d s0_d f2_d f1_d f0_d pump_en_d] logic_level
adivider [osc_d run_d s1_d s0_d f2_d f1_d f0_d] [fb_d] divider_view
afb [fb_d] [fb] fb_edge

* DETECTOR VIEW
* The two inputs' delays put the kink of the measured charge curve where the transistors have it.
aref [REF] [ref_d] detector_ref
afbin [fb] [fbin_d] detector_fb
aone one detector_one
aup one ref_d null reset up_d upb_d detector_dff
adn one fbin_d null reset dn_d dnb_d detector_dff
aboth [up_d dn_d] both detector_and
areset [both ~run_d] reset detector_or

* PUMP VIEW
aenable [up_d dn_d pump_en_d] [up_on dn_on en_on] pump_gate
bpump VSS cpout I = v(en_on) * ({i_up} * v(up_on) - {i_dn} * v(dn_on) + {i_off})
rup_on up_on VSS 1meg
rdn_on dn_on VSS 1meg
ren_on en_on VSS 1meg

* FILTER
xfilter VDD VSS hold preset vmid cpout vctrl filter

* PINS THE MODEL DOES NOT DRIVE YET
routp OUTP VSS 1meg
routn OUTN VSS 1meg
rnear near VSS 1meg
rfb4s0 fb4s0 VSS 1meg
rfb4s1 fb4s1 VSS 1meg
rlclk lclk VSS 1meg

* WIRE LOAD ESTIMATES
* as in synth.spice
cw_fb fb VSS 6f
cw_ref REF VSS 8f
cw_vctrl vctrl VSS 4f
.ends synth_model
