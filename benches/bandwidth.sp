linear phase-domain loop at the lock point: closed-loop response and open-loop gain

.param two_pi=6.283185307179586

* SUPPLIES AND FILTER CONTROLS
vdd VDD 0 {vdd}
vmid vmid 0 {vmid}
vhold hold 0 0
vpreset preset 0 0
vlock lock 0 {vctrl}

* REFERENCE PHASE
vref theta_ref 0 dc 0 ac 1

* CLOSED LOOP
* the pump's mean current is the detector slope times the phase error over 2 pi
bpump 0 cpout i = {icp / two_pi} * (v(theta_ref) - v(theta_fb))
xfilter VDD 0 hold preset vmid cpout vctrl boost filter
cvaractors vctrl 0 {c_vctrl}
cw_vctrl vctrl 0 4f
bosc 0 theta_out i = {two_pi * kvco} * (v(vctrl) - v(lock))
cosc theta_out 0 1
* The leak puts the integrator's pole at 1 Hz, which turns 1/s by 0.06 degrees at 1 kHz and by 4e-5 degrees at
* the 1.4 MHz unity gain, with magnitude errors of 5e-7 and less. It gives theta_out a DC path, and the loop then
* holds vctrl at the lock point. A leak of megohms makes the DC gain on vctrl so high (1e12 S) that op fails.
rosc theta_out 0 {1 / two_pi}
ediv theta_fb 0 theta_out 0 {1 / n_frac}

* OPEN LOOP
* the same loop, closed at DC only through a 0.16 nHz low-pass, so that its filter sits at the same lock point;
* above 1 kHz the low-pass passes under 1e-12 of theta_fb_open back, and theta_fb_open / theta_ref is the
* open-loop gain
bpump_open 0 cpout_open i = {icp / two_pi} * (v(theta_ref) - v(theta_dc))
xfilter_open VDD 0 hold preset vmid cpout_open vctrl_open boost_open filter
cvaractors_open vctrl_open 0 {c_vctrl}
cw_vctrl_open vctrl_open 0 4f
bosc_open 0 theta_out_open i = {two_pi * kvco} * (v(vctrl_open) - v(lock))
cosc_open theta_out_open 0 1
rosc_open theta_out_open 0 {1 / two_pi}
ediv_open theta_fb_open 0 theta_out_open 0 {1 / n_frac}
rbreak theta_fb_open theta_dc 1g
cbreak theta_dc 0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let lock_closed_v = v(vctrl)
let lock_open_v = v(vctrl_open)
print lock_closed_v lock_open_v
ac dec 200 1k 100meg
let closed_re = real(v(theta_fb))
let closed_im = imag(v(theta_fb))
let open_re = real(v(theta_fb_open))
let open_im = imag(v(theta_fb_open))
wrdata bandwidth.txt closed_re closed_im open_re open_im
.endc
.end
