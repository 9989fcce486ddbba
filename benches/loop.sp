snipe-synth top in the loop, closed with pump_en = 1 or tuning open-loop with pump_en = 0

* SUPPLIES
vddo VDDO 0 {vdd_osc}
vddc VDDC 0 {vdd_cml}
vdd VDD 0 {vdd}

* CONTROLS
* each static level comes through the 1 kohm output resistance of a logic gate
v_bias_en bias_en_src 0 {vdd}
r_bias_en bias_en_src bias_en 1k
v_osc_en osc_en_src 0 {vdd}
r_osc_en osc_en_src osc_en 1k
v_cml_en cml_en_src 0 {vdd}
r_cml_en cml_en_src cml_en 1k
* A tuning run turns the pump off 100 ps after the operating point, because the operating point with the pump
* off fails at the fast corner.
v_pump_en pump_en_timed 0 pwl(0 {vdd} 100p {vdd} 150p {pump_en*vdd})
b_pump_en pump_en_src 0 V = max(v(pump_en_timed), {logic_sync} * v(logic_run))
r_pump_en pump_en_src pump_en 1k
* the logic holds the acquisition boost off once the loop is locked, and every run of this deck starts in lock
* or tunes open-loop
v_fast fast_src 0 0
r_fast fast_src fast 1k
v_t0 t0_src 0 {t0*vdd}
r_t0 t0_src t0 1k
v_t1 t1_src 0 {t1*vdd}
r_t1 t1_src t1 1k
b_hold hold_src 0 V = {hold*vdd} - {hold*logic_sync} * v(logic_run)
r_hold hold_src hold 1k
v_preset preset_src 0 0
r_preset preset_src preset 1k
v_load load_src 0 {vdd}
r_load load_src load 1k
v_b0 b0_src 0 {b0*vdd}
r_b0 b0_src b0 1k
v_b1 b1_src 0 {b1*vdd}
r_b1 b1_src b1 1k
v_b2 b2_src 0 {b2*vdd}
r_b2 b2_src b2 1k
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

* LOGIC ON LCLK
* With logic_sync = 1, run, pump_en and hold change logic_delay after the first rising edge of lclk that follows
* logic_arm and at least 0.5 ns of lclk low, as the logic's flip-flops change them on wake. Each stage is a 1 F
* integrator that charges only after time zero, since the operating point would charge it to I R. The arming comes
* from a source, which holds its value at time zero in a DC analysis. Armed by time instead, even with logic_sync
* at 0, the stepped start's DC sweep of temperature stopped in its first steps in the wake runs of the relock bench
* at tt and 85 C and in the model bench's first tuning run at slow.
v_arm arm 0 pwl(0 0 {max(logic_arm, 1p)} 0 {max(logic_arm, 1p) + 1p} 1)
b_armed 0 lclk_low I = {logic_sync} * (v(arm) > 0.5 ? 1 : 0) * (v(lclk) < {vdd/2} ? 1 : 0)
+ * (v(lclk_low) < 1 ? 2e9 : 0)
c_armed lclk_low 0 1
b_count 0 lclk_high I = {logic_sync / logic_delay} * (v(lclk_low) >= 1 ? 1 : 0) * (v(lclk) > {vdd/2} ? 1 : 0)
+ * (v(lclk_high) < 2 ? 1 : 0)
c_count lclk_high 0 1
b_logic logic_run 0 V = {vdd} * min(max((v(lclk_high) - 1) * {logic_delay / 50p} + 0.5, 0), 1)

* RELEASE AND REFERENCE
* run otherwise rises at run_rise. The reference edges from ref_switch on are shifted by ref_shift; the switch is
* placed where both sources are low.
vrun run_timed 0 pwl(0 0 {run_rise} 0 {run_rise+50p} {vdd})
brun run_src 0 V = {logic_sync} > 0.5 ? v(logic_run) : v(run_timed)
rrun run_src run 1k
vref ref_first 0 pulse(0 {vdd} {ref_delay} 50p 50p {period/2-50p} {period})
vref_shifted ref_shifted 0 pulse(0 {vdd} {ref_delay+ref_shift} 50p 50p {period/2-50p} {period})
bref ref_src 0 V = time < {ref_switch} ? v(ref_first) : v(ref_shifted)
rref ref_src REF 50

* TOP AND LOAD
xs VDDO VDDC VDD 0 REF OUTP OUTN bias_en osc_en cml_en pump_en t0 t1 hold preset run load
+ b0 b1 b2 s0 s1 f0 f1 f2 near fb4s0 fb4s1 lclk fast synth
rload OUTP OUTN 100
cloadp OUTP 0 200f
cloadn OUTN 0 200f

* START
* every capacitor of the filter sits at vctrl in lock, and the tank gets a small kick to start
* The reference divider's flip-flop starts with lclk low, so that lclk rises on the first reference edge, as the
* wake runs' length takes it; its operating point could settle in either state.
.ic v(xs.vctrl)={vctrl} v(xs.cpout)={vctrl} v(xs.xfilter.net)={vctrl} v(xs.xfilter.zero)={vctrl}
+ v(xs.tp)={vdd_osc+0.1} v(xs.tn)={vdd_osc-0.1} v(xs.xrefdiv2.s)={vdd}

.csparam tstep={tstep}
.csparam tstop={tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
option rshunt=1e12
option klu
save v(REF) v(xs.fb) v(xs.vctrl) v(run) v(lclk) v(xs.release) i(vddo) i(vddc) i(vdd) v(xs.tp) v(xs.tn)
tran $&tstep $&tstop 0 $&tstep
wrdata loop.txt v(REF) v(xs.fb) v(xs.vctrl) v(run) v(lclk) v(xs.release) i(vddo) i(vddc) i(vdd) v(xs.tp) v(xs.tn)
.endc
.end
