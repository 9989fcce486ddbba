detector and pump with the loop's own edges, fb sweeping in phase against REF

* SUPPLIES
vddc VDDC 0 {vdd_cml}
vdd VDD 0 {vdd}

* CONTROLS
* each static level comes through the 1 kohm output resistance of a logic gate
v_high high_src 0 {vdd}
v_low low_src 0 0
r_bias_en high_src bias_en 1k
r_run high_src run 1k
r_pump_en high_src pump_en 1k
r_hold low_src hold 1k
r_preset low_src preset 1k
r_load high_src load 1k
* fast turns on the pump's acquisition boost
v_fast fast_src 0 {fast*vdd}
r_fast fast_src fast 1k
v_t0 t0_src 0 {t0*vdd}
r_t0 t0_src t0 1k
v_t1 t1_src 0 {t1*vdd}
r_t1 t1_src t1 1k
v_s0 s0_src 0 {s0*vdd}
r_s0 s0_src s0 1k
v_s1 s1_src 0 {s1*vdd}
r_s1 s1_src s1 1k
v_f0 f0_src 0 {f0*vdd}
r_f0 f0_src f0 1k
v_f1 f1_src 0 {f1*vdd}
r_f1 f1_src f1 1k
v_f2 f2_src 0 {f2*vdd}
r_f2 f2_src f2 1k

* REFERENCE
* as in the loop deck
vref ref_src 0 pulse(0 {vdd} {start} 50p 50p {period/2-50p} {period})
rref ref_src REF 50

* FEEDBACK
* the counters' output stage, driven with the edge of the TSPC stage ahead of it; a period longer than REF's by
* sweep_step moves fb by that much against REF every cycle
vx3 x3 0 pulse({vdd} 0 {start+phase} {x3_edge} {x3_edge} {period/2-x3_edge} {period+sweep_step})
xfbp fb x3 VDD VDD sg13_lv_pmos w=6u l=0.13u
xfbn fb x3 0 0 sg13_lv_nmos w=3u l=0.13u

* BIAS
xbias VDDC VDD 0 bias_en vmid icp ivco ibuf ipsc ic2c iob bias
xivco ivco ivco 0 0 sg13_hv_nmos w=20u l=1u
xibuf ibuf ibuf 0 0 sg13_hv_nmos w=20u l=1u
xipsc ipsc ipsc 0 0 sg13_hv_nmos w=20u l=1u
xic2c ic2c ic2c 0 0 sg13_hv_nmos w=20u l=1u
xiob iob iob 0 0 sg13_hv_nmos w=20u l=1u

* LOADS OF fb AND REF
xaccumulator VDD 0 fb run load s0 s1 f0 f1 f2 sa0 sa1 carry accumulator
xfbdiv4 VDD 0 fb run fb4s0 fb4s1 fbdiv4
xrefdiv2 VDD 0 REF lclk refdiv2
cw_fb fb 0 6f
cw_ref REF 0 8f

* DETECTOR, PUMP AND FILTER
xpfd VDD 0 REF fb run up upb dn dnb pfd
xlockwin VDD 0 REF up dn near lockwin
xpump VDD 0 pump_en t0 t1 icp up upb dn dnb vmid cpout fast boost pump
vsense cpout cpin 0
* the boost's own current is read apart from the pump's
vbsense boost bin 0
xfilter VDD 0 hold preset vmid cpin vctrl bin filter
cvaractors vctrl 0 {c_vctrl}
cw_vctrl vctrl 0 4f

.ic v(vctrl)={vctrl} v(xfilter.net)={vctrl} v(xfilter.zero)={vctrl} v(cpout)={vctrl} v(cpin)={vctrl} v(boost)={vctrl} v(bin)={vctrl}

.csparam tstep={tstep}
.csparam tstop={tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
option rshunt=1e12
save v(REF) v(fb) v(up) v(dn) i(vsense) i(vbsense)
tran $&tstep $&tstop 0 $&tstep
wrdata detector.txt v(REF) v(fb) v(up) v(dn) i(vsense) i(vbsense)
.endc
.end
