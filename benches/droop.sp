filter, pump and oscillator in standby with the filter held, the bias block running

* SUPPLIES
vddo VDDO 0 {vdd_osc}
vddc VDDC 0 {vdd_cml}
vdd VDD 0 {vdd}

* CONTROLS
* standby levels through the 1 kohm output resistance of a logic gate
v_high high_src 0 {vdd}
v_low low_src 0 0
r_bias_en high_src bias_en 1k
r_pump_en low_src pump_en 1k
r_osc_en low_src osc_en 1k
r_hold high_src hold 1k
r_preset low_src preset 1k
r_run low_src run 1k
v_t0 t0_src 0 {t0*vdd}
r_t0 t0_src t0 1k
v_t1 t1_src 0 {t1*vdd}
r_t1 t1_src t1 1k
v_b0 b0_src 0 {b0*vdd}
r_b0 b0_src b0 1k
v_b1 b1_src 0 {b1*vdd}
r_b1 b1_src b1 1k
v_b2 b2_src 0 {b2*vdd}
r_b2 b2_src b2 1k

* DETECTOR INPUTS
* REF is held low: with run low the detector's reset holds up and dn low whatever REF does
r_ref low_src REF 50
r_fb low_src fb 1k

* BLOCKS
* the ibuf, ipsc, ic2c and iob outputs are left open, as the disabled CML blocks leave them
xbias VDDC VDD 0 bias_en vmid icp ivco ibuf ipsc ic2c iob bias
xpfd VDD 0 REF fb run up upb dn dnb pfd
xpump VDD 0 pump_en t0 t1 icp up upb dn dnb vmid cpout 0 boost pump
xfilter VDD 0 hold preset vmid cpout vctrl boost filter
xcoil tp tn VDDO coil
xvco VDDO VDD 0 osc_en b0 b1 b2 vctrl_osc vmid ivco tp tn vco
cw_vctrl vctrl 0 4f

* OSCILLATOR LINK
* osc_link is 1 ohm in standby and 1e15 ohm to measure the filter and pump alone
r_osc_link vctrl vctrl_osc {osc_link}

* TEST CURRENT
* i_test into vctrl from test_from on measures the held network's capacitance
i_test 0 vctrl pwl(0 0 {test_from} 0 {test_from+1n} {i_test})

* START
* every node of the filter and the pump output at the lock vctrl, as at standby entry
.ic v(vctrl)={vctrl} v(xfilter.net)={vctrl} v(xfilter.zero)={vctrl} v(cpout)={vctrl} v(vctrl_osc)={vctrl}

.csparam tmax={tmax}
.csparam tstop={tstop}

* Gear, because nothing oscillates here and trapezoidal integration rings point to point on nodes of little
* capacitance at long steps. The default sparse solver, because KLU fails the operating point at some corners and
* levels with the disabled oscillator's bias ladder floating.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear
option rshunt=1e12
save v(vctrl) v(xfilter.net) v(xfilter.zero) v(cpout) v(vmid) v(icp)
tran $&tmax $&tstop 0 $&tmax
wrdata droop.txt v(vctrl) v(xfilter.net) v(xfilter.zero) v(cpout) v(vmid) v(icp)
.endc
.end
