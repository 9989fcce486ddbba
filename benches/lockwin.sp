lock window alone: an UP pulse from each reference edge that widens by a step every cycle

* SUPPLIES
vdd VDD 0 {vdd}

* REFERENCE
* as in the loop deck
vref ref_src 0 pulse(0 {vdd} {start} 50p 50p {period/2-50p} {period})
rref ref_src REF 50

* UP PULSES
* cycle k holds UP high from the reference edge for first + k step, through the 1 kohm output resistance of a
* logic gate and the detector's route load; DN stays low
bup up_src 0 V = {vdd} * ((time - {start} - {period} * floor((time - {start}) / {period})) < {first} + {step} * floor((time - {start}) / {period})) * (time >= {start})
rup up_src up 1k
cw_up up 0 5f
rdn dn 0 1k

* LOCK WINDOW
xlockwin VDD 0 REF up dn near lockwin

.csparam tstep={tstep}
.csparam tstop={tstop}

.control
set wr_singlescale
set wr_vecnames
option method=gear
save v(REF) v(up) v(near)
tran $&tstep $&tstop 0 $&tstep
wrdata lockwin.txt v(REF) v(up) v(near)
.endc
.end
