detector and pump view of the loop model, fb sweeping in phase against REF as in the transistor sweep

* SUPPLIES
vdd VDD 0 {vdd}

* CONTROLS
v_high high_src 0 {vdd}
v_low low_src 0 0
v_ready ready 0 1
r_run high_src run 1k
r_pump_en high_src pump_en 1k
r_hold low_src hold 1k
r_preset low_src preset 1k
v_t0 t0_src 0 {t0*vdd}
r_t0 t0_src t0 1k
v_t1 t1_src 0 {t1*vdd}
r_t1 t1_src t1 1k
v_vmid vmid 0 {vmid}

* REFERENCE
* as in the loop deck
vref ref_src 0 pulse(0 {vdd} {start} 50p 50p {period/2-50p} {period})
rref ref_src REF 50
cw_ref REF 0 8f

* FEEDBACK
* the view's own feedback edge; a period longer than REF's by sweep_step moves fb by that much every cycle
vfb fb 0 pulse(0 {vdd} {start+phase} {fb_rise} {fb_rise} {period/2-fb_rise} {period+sweep_step})

* VIEW AND FILTER
xdetector 0 REF fb run pump_en ready t0 t1 cpout near 0 boost detector_view
vsense cpout cpin 0
xfilter VDD 0 hold preset vmid cpin vctrl boost filter
cvaractors vctrl 0 {c_vctrl}
cw_vctrl vctrl 0 4f

.ic v(vctrl)={vctrl} v(xfilter.net)={vctrl} v(xfilter.zero)={vctrl} v(cpout)={vctrl} v(cpin)={vctrl}

.csparam tstep={tstep}
.csparam tstop={tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
option rshunt=1e12
save v(REF) v(fb) i(vsense)
tran $&tstep $&tstop 0 $&tstep
wrdata detector.txt v(REF) v(fb) i(vsense)
.endc
.end
