detector, pump and filter with the loop's own edges, fb placed cycle by cycle by the script

* SUPPLIES
vddc VDDC 0 {vdd_cml}
vdd VDD 0 {vdd}

* CONTROLS
* each static level comes through the 1 kohm output resistance of a logic gate
v_high high_src 0 {vdd}
v_low low_src 0 0
r_pump_en high_src pump_en 1k
r_hold low_src hold 1k
r_preset low_src preset 1k
v_t0 t0_src 0 {t0*vdd}
r_t0 t0_src t0 1k
v_t1 t1_src 0 {t1*vdd}
r_t1 t1_src t1 1k

* RELEASE AND REFERENCE
* the detector is held in reset until half a nanosecond before the first reference edge, so that it starts from
* a known state and not from the operating point of its floating latches
vrun run_src 0 pwl(0 0 {start-0.55n} 0 {start-0.5n} {vdd})
rrun run_src run 1k
* as in the loop deck
vref ref_src 0 pulse(0 {vdd} {start} 50p 50p {period/2-50p} {period})
rref ref_src REF 50

* FEEDBACK
* the counters' output stage, driven by vx3, the TSPC stage ahead of it, whose edges the included file places
xfbp fb x3 VDD VDD sg13_lv_pmos w=6u l=0.13u
xfbn fb x3 0 0 sg13_lv_nmos w=3u l=0.13u

* BIAS
* the bias block's pump reference and vmid as the bench measures them at the corner, vmid with 200 ohm estimated
* for the buffer output
iicp VDDC icp {icp}
vmid_src mid_src 0 {vmid}
rmid mid_src vmid 200

* LOADS OF fb, REF, up AND dn
* The accumulator, the /4, the reference /2 and the lock window as the charge that their gates take at an edge,
* measured at the corner by the bench, because as transistors they would take two thirds of the run time
cload_fb fb 0 {c_fb}
cload_ref REF 0 {c_ref}
cload_up up 0 {c_up}
cload_dn dn 0 {c_dn}
cw_fb fb 0 6f
cw_ref REF 0 8f

* DETECTOR, PUMP AND FILTER
xpfd VDD 0 REF fb run up upb dn dnb pfd
xpump VDD 0 pump_en t0 t1 icp up upb dn dnb vmid cpout 0 boost pump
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
save v(REF) v(fb) v(up) v(dn) v(vctrl) v(cpout) v(xpump.idle) i(vsense)
tran $&tstep $&tstop 0 $&tstep
wrdata pump.txt v(REF) v(fb) v(up) v(dn) v(vctrl) v(cpout) v(xpump.idle) i(vsense)
.endc
.end
