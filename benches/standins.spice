* Behavioural stand-ins for closing the loop before the transistors, with the real blocks' ports

.global standin_freq

* BIAS
.subckt bias_standin VDDC VDD VSS en vmid icp ivco ibuf ipsc ic2c iob
vmid vmid_src VSS 0.6
rmid vmid_src vmid 1k
iicp VDDC icp 10u
iivco VDDC ivco 80u
iibuf VDDC ibuf 20u
iipsc VDDC ipsc 20u
iic2c VDDC ic2c 20u
iiob VDDC iob 20u
* keeps the outputs of blocks left out of a stage defined
rleak_icp icp VSS 1meg
rleak_ivco ivco VSS 1meg
rleak_ibuf ibuf VSS 1meg
rleak_ipsc ipsc VSS 1meg
rleak_ic2c ic2c VSS 1meg
rleak_iob iob VSS 1meg
.ends bias_standin

* OSCILLATOR
* phase in cycles on a 1 nF integrator, frequency in GHz on standin_freq
* the integrator is fed only after time zero, because the operating point would charge it to I R
.subckt vco_standin VDDO VDD VSS en b0 b1 b2 vctrl vmid ib tp tn f0=5.925 kv=0.4 v0=0.6 swing=0.4
bfreq standin_freq VSS V = {f0} + {kv} * (v(vctrl) - {v0})
bphase VSS phase I = v(standin_freq) * (time > 0 ? 1 : 0)
cphase phase VSS 1n
rphase phase VSS 1e15
btp tp_src VSS V = v(VDDO) + {swing} * sin(6.283185307 * v(phase))
btn tn_src VSS V = v(VDDO) - {swing} * sin(6.283185307 * v(phase))
rtp tp_src tp 50
rtn tn_src tn 50
rib ib VSS 20k
.ends vco_standin

* FEEDBACK DIVIDER
* counts stand-in oscillator cycles from release, first rising edge after n cycles
.subckt divider_standin VDD VSS run fb n=29.625
bcount VSS count I = v(standin_freq) * (v(run) > 0.6 ? 1 : 0)
ccount count VSS 1n
rcount count VSS 1e15
bfb fb_src VSS V = 0.6 * (1 + tanh(20 * sin(6.283185307 * (max(v(count) / {n}, 0.75) - 1))))
rfb fb_src fb 200
.ends divider_standin

* DETECTOR
.subckt pfd_standin VDD VSS ref fb run up upb dn dnb
ain [ref fb run] [dref dfb drun] pfd_standin_adc
aone one pfd_standin_one
aup one dref null rst dup dupb pfd_standin_dff
adn one dfb null rst ddn ddnb pfd_standin_dff
aboth [dup ddn] both pfd_standin_and
areset [both ~drun] rst pfd_standin_or
aout [dup dupb ddn ddnb] [up upb dn dnb] pfd_standin_dac
.model pfd_standin_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model pfd_standin_one d_pullup
.model pfd_standin_dff d_dff(clk_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p)
.model pfd_standin_and d_and(rise_delay=150p fall_delay=150p)
.model pfd_standin_or d_or(rise_delay=1p fall_delay=1p)
.model pfd_standin_dac dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends pfd_standin

* PUMP
.subckt pump_standin VDD VSS en t0 t1 ib up upb dn dnb vmid out icp=77.5u
bup VSS out I = {icp} * 0.5 * (1 + tanh(20 * (v(up) - 0.6)))
bdn out VSS I = {icp} * 0.5 * (1 + tanh(20 * (v(dn) - 0.6)))
rib ib VSS 50k
.ends pump_standin

* FILTER
.subckt filter_standin VDD VSS hold preset vmid in vctrl
* internal nodes named as in the transistor filter, so one preset serves both
rlink in net 1
r1 net zero 9k
c1 zero VSS 180p
c2 net VSS 1.5p
r3 net vctrl 10k
c3 vctrl VSS 0.6p
.ends filter_standin
