oscillator start at wake: bias block running, filter held, oscillator and CML blocks enabled at t_wake

* SUPPLIES
vddo VDDO 0 {vdd_osc}
vddc VDDC 0 {vdd_cml}
vdd VDD 0 {vdd}

* CONTROLS
* standby levels through the 1 kohm output resistance of a logic gate; the oscillator and CML enables rise at
* t_wake, and run stays low, so the prescaler stays in reset as in the top until the release
v_high high_src 0 {vdd}
v_low low_src 0 0
v_wake wake_src 0 pwl(0 0 {t_wake} 0 {t_wake+50p} {vdd})
r_bias_en high_src bias_en 1k
r_osc_en wake_src osc_en 1k
r_cml_en wake_src cml_en 1k
r_pump_en low_src pump_en 1k
r_hold high_src hold 1k
r_preset low_src preset 1k
r_run low_src run 1k
r_mc low_src mc 1k
r_prst high_src prst 1k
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
r_ref low_src REF 50
r_fb low_src fb 1k

* BLOCKS
xbias VDDC VDD 0 bias_en vmid icp ivco ibuf ipsc ic2c iob bias
xpfd VDD 0 REF fb run up upb dn dnb pfd
xpump VDD 0 pump_en t0 t1 icp up upb dn dnb vmid cpout 0 boost pump
xfilter VDD 0 hold preset vmid cpout vctrl boost filter
xcoil tp tn VDDO coil
xvco VDDO VDD 0 osc_en b0 b1 b2 vctrl vmid ivco tp tn vco
xvcobuf VDDC VDD 0 cml_en ibuf tp tn bp bn vcobuf
xprescaler VDDC VDD 0 cml_en ipsc bp bn mc prst pp pn prescaler
xcml2cmos VDDC VDD 0 cml_en ic2c pp pn pclk cml2cmos
xoutbuf VDDC VDD 0 cml_en iob bp bn outp outn outbuf

* WIRE LOADS AND OUTPUT LOAD
* the top's estimates
cw_tp tp 0 8f
cw_tn tn 0 8f
cw_bp bp 0 10f
cw_bn bn 0 10f
cw_vctrl vctrl 0 4f
cw_pclk pclk 0 10f
rload outp outn 100
cloadp outp 0 200f
cloadn outn 0 200f

* KICK
* a 10 fC triangle across the tank as the enables rise starts the pair
ikick tp tn pwl(0 0 {t_wake+20p} 0 {t_wake+40p} 0.5m {t_wake+60p} 0)

* START
* every node of the filter and the pump output at the lock vctrl, as at standby entry
.ic v(vctrl)={vctrl} v(xfilter.net)={vctrl} v(xfilter.zero)={vctrl} v(cpout)={vctrl}

.csparam tstep={tstep}
.csparam tstop={tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
option rshunt=1e12
save v(tp) v(tn) v(vmid) v(vctrl) v(osc_en)
tran $&tstep $&tstop 0 $&tstep
wrdata wake_drift.txt v(tp) v(tn) v(vmid) v(vctrl) v(osc_en)
.endc
.end
