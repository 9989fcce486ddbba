gate loads on fb, REF, up and dn of the blocks that the loop hangs there: the charge of a rising and a falling edge

* SUPPLIES AND CONTROLS
vdd VDD 0 {vdd}
v_high high_src 0 {vdd}
v_low low_src 0 0
r_run high_src run 1k
r_load high_src load 1k
r_s0 high_src s0 1k
r_s1 low_src s1 1k
r_f0 low_src f0 1k
r_f1 low_src f1 1k
r_f2 low_src f2 1k

* LOADS
xaccumulator VDD 0 fb run load s0 s1 f0 f1 f2 sa0 sa1 carry accumulator
xfbdiv4 VDD 0 fb run fb4s0 fb4s1 fbdiv4
xrefdiv2 VDD 0 REF lclk refdiv2
xlockwin VDD 0 REF up dn near lockwin

* PROBES
* edges of 60 ps, about the loop's fb edge; the charge includes each gate's Miller share as it switches
vfb fb 0 pulse(0 {vdd} 0.5n 60p 60p 1n 3n)
vref REF 0 pulse(0 {vdd} 0.5n 60p 60p 1n 3n)
vup up 0 pulse(0 {vdd} 0.5n 60p 60p 1n 3n)
vdn dn 0 pulse(0 {vdd} 0.5n 60p 60p 1n 3n)

.control
set num_threads=1
option rshunt=1e12
option method=trap
tran 2p 2.5n 0 5p
meas tran q_fb_rise integ i(vfb) from=0.4n to=1.4n
meas tran q_fb_fall integ i(vfb) from=1.4n to=2.4n
meas tran q_ref_rise integ i(vref) from=0.4n to=1.4n
meas tran q_ref_fall integ i(vref) from=1.4n to=2.4n
meas tran q_up_rise integ i(vup) from=0.4n to=1.4n
meas tran q_up_fall integ i(vup) from=1.4n to=2.4n
meas tran q_dn_rise integ i(vdn) from=0.4n to=1.4n
meas tran q_dn_fall integ i(vdn) from=1.4n to=2.4n
.endc
.end
