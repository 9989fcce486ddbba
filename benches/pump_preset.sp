filter preset from a cold start: C1 from 0 V to the bias block's vmid through the preset switch

* SUPPLIES
vddc VDDC 0 {vdd_cml}
vdd VDD 0 {vdd}

* CONTROLS
* the bias block runs, the pump is off and the filter held; preset rises at preset_from, each level through the
* 1 kohm output resistance of a logic gate
v_high high_src 0 {vdd}
v_low low_src 0 0
r_bias_en high_src bias_en 1k
r_pump_en low_src pump_en 1k
r_hold high_src hold 1k
vpreset preset_src 0 pwl(0 0 {preset_from} 0 {preset_from+50p} {vdd})
r_preset preset_src preset 1k
r_run low_src run 1k
r_t0 high_src t0 1k
r_t1 low_src t1 1k
r_ref low_src REF 50
r_fb low_src fb 1k

* BLOCKS
* The oscillator stands in as its 2.7 pF decoupling on vmid: its ladder current is returned to vmid by its own
* replica, and as transistors, even disabled, it took thirty times the Newton iterations of the rest. A diode
* takes its bias current, and the CML blocks' bias outputs are left open, as before the band search.
xbias VDDC VDD 0 bias_en vmid icp ivco ibuf ipsc ic2c iob bias
xpfd VDD 0 REF fb run up upb dn dnb pfd
xpump VDD 0 pump_en t0 t1 icp up upb dn dnb vmid cpout 0 boost pump
xfilter VDD 0 hold preset vmid cpout vctrl boost filter
xosc_mid vmid 0 cap_cmim w=42.4u l=42.4u
xivco ivco ivco 0 0 sg13_hv_nmos w=20u l=1u
cvaractors vctrl 0 0.77p
cw_vctrl vctrl 0 4f

* every filter node starts at 0 V, as at a cold start
.ic v(vctrl)=0 v(xfilter.net)=0 v(xfilter.zero)=0

.csparam tmax={tmax}
.csparam tstop={tstop}

* Gear, because nothing oscillates here and trapezoidal integration rings on the bias block's nodes of little
* capacitance, as in the bias start-up deck.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear
option rshunt=1e12
save v(preset) v(vmid) v(xfilter.zero) v(vctrl)
tran $&tmax $&tstop 0 $&tmax
wrdata preset.txt v(preset) v(vmid) v(xfilter.zero) v(vctrl)
.endc
.end
