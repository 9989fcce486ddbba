loop model with the logic through d_cosim, under the logic bench's harness

* SUPPLIES
vddo VDDO 0 {vdd_osc}
vddc VDDC 0 {vdd_cml}
vdd VDD 0 {vdd}

* REFERENCE
* the harness can stop it, and it then rests low
vref ref_src 0 pulse(0 {vdd} {ref_delay} 50p 50p {period/2-50p} {period})
bref ref_gated 0 V = v(ref_src) * (1 - v(ref_stop))
rref ref_gated REF 50

* LOGIC AND HARNESS
alogic [lclk fb4s0 fb4s1 near]
+ [fast_d bias_en_d osc_en_d cml_en_d pump_en_d t1_d t0_d hold_d preset_d run_d load_d b2_d b1_d b0_d s1_d s0_d f2_d
+ f1_d f0_d ref_stop_d osc_shift_d freq_step_d phase_pull_d finished_d] logic_view
alogic_out [fast_d bias_en_d osc_en_d cml_en_d pump_en_d t1_d t0_d hold_d preset_d run_d load_d b2_d b1_d b0_d s1_d
+ s0_d f2_d f1_d f0_d]
+ [fast bias_en osc_en cml_en pump_en t1 t0 hold preset run load b2 b1 b0 s1 s0 f2 f1 f0] logic_out
ascenario [ref_stop_d osc_shift_d freq_step_d phase_pull_d finished_d] [ref_stop osc_shift freq_step phase_pull finished]
+ level_out
.model logic_view d_cosim simulation="ivlng" sim_args=["../logic.vvp"] delay=1e-12

* TEST KNOBS
* detune moves the oscillator view in volts of frequency, 1 GHz a volt; wake_drift is the relock bench's, from
* benches/wake_drift.spice, and rests at 0 V in every other case
bdetune detune 0 V = {shift_hz} * 1e-9 * v(osc_shift) + {step_hz} * 1e-9 * v(freq_step)
+ + {pull_hz} * 1e-9 * v(phase_pull) + v(wake_drift)
rwake_drift wake_drift 0 1meg

* MODEL AND LOAD
xs VDDO VDDC VDD 0 REF OUTP OUTN bias_en osc_en cml_en pump_en t0 t1 hold preset run load
+ b0 b1 b2 s0 s1 f0 f1 f2 near fb4s0 fb4s1 lclk fast detune synth_model
rload OUTP OUTN 100
cloadp OUTP 0 200f
cloadn OUTN 0 200f

* START
* the chip starts unpowered: the filter is empty and the pair rests at the feedback edge
.ic v(xs.vctrl)=0 v(xs.cpout)=0 v(xs.xfilter.net)=0 v(xs.xfilter.zero)=0 v(xs.x)=0.99995 v(xs.y)=0.01

.csparam tstep={tstep}
.csparam tstop={tstop}

.control
pre_osdi ../oscillator.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
option rshunt=1e12
option klu
save v(REF) v(xs.fb) v(xs.vctrl) v(xs.xfilter.zero) v(run) v(bias_en) v(pump_en) v(hold) v(finished)
* the run ends once the harness has printed its summary
stop when v(finished) > 0.5
tran $&tstep $&tstop 0 $&tstep
wrdata logic.txt v(REF) v(xs.fb) v(xs.vctrl) v(xs.xfilter.zero) v(run) v(bias_en) v(pump_en) v(hold)
.endc
.end
