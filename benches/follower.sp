pump follower: idle node against the pump output, swept over the range where the search lands vctrl

* SUPPLIES AND CONTROLS
vdd VDD 0 {vdd}
vvdc VDDC 0 {vdd_cml}
v_high high_src 0 {vdd}
v_low low_src 0 0
r_en high_src en 1k
v_t0 t0_src 0 {t0*vdd}
r_t0 t0_src t0 1k
v_t1 t1_src 0 {t1*vdd}
r_t1 t1_src t1 1k

* SWITCHES
* every steering switch off, so each source's whole current and their difference reach the follower's output
r_up low_src up 1k
r_upb high_src upb 1k
r_dn low_src dn 1k
r_dnb high_src dnb 1k

* BIAS
iicp VDDC icp 10u
vmid vmid 0 0.6

* PUMP WITH ITS OUTPUT HELD
xpump VDD 0 en t0 t1 icp up upb dn dnb vmid out 0 out pump
vout out 0 {v_low}

.csparam v_low={v_low}
.csparam v_high={v_high}
.csparam v_step={v_step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option rshunt=1e12
dc vout $&v_low $&v_high $&v_step
wrdata follower.txt v(out) v(xpump.idle)
.endc
.end
