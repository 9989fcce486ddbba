bias block start-up from bias_en with the supplies up, its outputs loaded as in the top during a cold start

* SUPPLIES
vddo VDDO 0 {vdd_osc}
vddc VDDC 0 {vdd_cml}
vdd VDD 0 {vdd}

* CONTROLS
* levels through the 1 kohm output resistance of a logic gate; bias_en rises at t_enable
v_bias_en bias_en_src 0 pwl(0 0 {t_enable} 0 {t_enable+50p} {vdd})
r_bias_en bias_en_src bias_en 1k
v_high high_src 0 {vdd}
v_low low_src 0 0
r_pump_en high_src pump_en 1k
r_osc_en low_src osc_en 1k
r_hold high_src hold 1k
r_preset low_src preset 1k
r_run low_src run 1k
v_t0 t0_src 0 {t0*vdd}
r_t0 t0_src t0 1k
v_t1 t1_src 0 {t1*vdd}
r_t1 t1_src t1 1k
r_b0 low_src b0 1k
r_b1 low_src b1 1k
r_b2 low_src b2 1k
r_ref low_src REF 50
r_fb low_src fb 1k

* BIAS
* ibuf, ipsc, ic2c and iob stay open: the CML blocks are enabled only once the bias is ready
xbias VDDC VDD 0 bias_en vmid icp ivco ibuf ipsc ic2c iob bias

* LOADS
* The pump is enabled and idle, so its reference input draws icp as it does in the loop and its idle branches
* load vmid. The oscillator is disabled and the filter held, as before the band search.
v_icp icp icp_pump 0
xpfd VDD 0 REF fb run up upb dn dnb pfd
xpump VDD 0 pump_en t0 t1 icp_pump up upb dn dnb vmid cpout 0 boost pump
xfilter VDD 0 hold preset vmid cpout vctrl boost filter
xcoil tp tn VDDO coil
xvco VDDO VDD 0 osc_en b0 b1 b2 vctrl vmid ivco tp tn vco
cw_vctrl vctrl 0 4f

.csparam tmax={tmax}
.csparam tstop={tstop}

* Gear, because nothing oscillates here and trapezoidal integration rings point to point on the icp current,
* a node with little capacitance, without decaying. With the bias off its core floats, and the operating point
* converges at the slow corner only with a gmin below the default 1e-12 S.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear
option rshunt=1e12
option gmin=1e-15
save v(bias_en) v(vmid) i(v_icp)
tran $&tmax $&tstop 0 $&tmax
wrdata bias_start.txt v(bias_en) v(vmid) i(v_icp)
.endc
.end
