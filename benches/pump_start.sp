pump start at wake: bias block, detector, pump and filter from standby, fb at one phase every cycle

* SUPPLIES
* the pump has its own VDD source, so that its supply current reads alone
vddc VDDC 0 {vdd_cml}
vdd VDD 0 {vdd}
vdd_pump VDDP 0 {vdd}

* CONTROLS
* Standby until wake: pump_en rises and hold falls on one logic clock edge, and run follows on the next reference
* edge through the flip-flop that retimes it. Each level comes through the 1 kohm output resistance of a logic gate.
v_high high_src 0 {vdd}
v_low low_src 0 0
r_bias_en high_src bias_en 1k
vpump_en pump_en_src 0 pwl(0 0 {wake} 0 {wake+50p} {vdd})
r_pump_en pump_en_src pump_en 1k
vhold hold_src 0 pwl(0 {vdd} {wake} {vdd} {wake+50p} 0)
r_hold hold_src hold 1k
r_preset low_src preset 1k
vrun run_src 0 pwl(0 0 {run_rise} 0 {run_rise+50p} {vdd})
rrun run_src run 1k
v_t0 t0_src 0 {t0*vdd}
r_t0 t0_src t0 1k
v_t1 t1_src 0 {t1*vdd}
r_t1 t1_src t1 1k

* REFERENCE
vref ref_src 0 pulse(0 {vdd} {start} 50p 50p {period/2-50p} {period})
rref ref_src REF 50

* FEEDBACK
* the counters' output stage, driven by vx3, the TSPC stage ahead of it, whose edges the included file places
xfbp fb x3 VDD VDD sg13_lv_pmos w=6u l=0.13u
xfbn fb x3 0 0 sg13_lv_nmos w=3u l=0.13u

* BIAS
* the bias block runs from the start, as in standby; diode loads stand for the blocks that it feeds and this deck
* leaves out
xbias VDDC VDD 0 bias_en vmid icp ivco ibuf ipsc ic2c iob bias
xivco ivco ivco 0 0 sg13_hv_nmos w=20u l=1u
xibuf ibuf ibuf 0 0 sg13_hv_nmos w=20u l=1u
xipsc ipsc ipsc 0 0 sg13_hv_nmos w=20u l=1u
xic2c ic2c ic2c 0 0 sg13_hv_nmos w=20u l=1u
xiob iob iob 0 0 sg13_hv_nmos w=20u l=1u

* LOADS OF fb, REF, up AND dn
* as in the pump bench, measured at the corner by the bench
cload_fb fb 0 {c_fb}
cload_ref REF 0 {c_ref}
cload_up up 0 {c_up}
cload_dn dn 0 {c_dn}
cw_fb fb 0 6f
cw_ref REF 0 8f

* DETECTOR, PUMP AND FILTER
xpfd VDD 0 REF fb run up upb dn dnb pfd
xpump VDDP 0 pump_en t0 t1 icp up upb dn dnb vmid cpout 0 boost pump
vsense cpout cpin 0
xfilter VDD 0 hold preset vmid cpin vctrl boost filter
cvaractors vctrl 0 {c_vctrl}
cw_vctrl vctrl 0 4f

* the held filter starts at vctrl, and the clamped pump output is left to the operating point
.ic v(vctrl)={vctrl} v(xfilter.net)={vctrl} v(xfilter.zero)={vctrl}

.csparam tstep={tstep}
.csparam tstop={tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
option rshunt=1e12
save v(REF) v(fb) v(run) v(pump_en) v(vctrl) v(cpout) v(xpump.idle) i(vsense) i(vdd_pump)
tran $&tstep $&tstop 0 $&tstep
wrdata start.txt v(REF) v(fb) v(run) v(pump_en) v(vctrl) v(cpout) v(xpump.idle) i(vsense) i(vdd_pump)
.endc
.end
