snipe-synth output buffer at 6.05 GHz into 100 ohm differential and 200 fF on each side

.param freq=6.05g
.param tstep={1/(50*freq)}

* SUPPLIES
* The buffer has its own VDDC source, so outbuf_current_ma leaves out the 20 uA that the bias sends into ib.
vvdd VDD 0 {vdd}
vbias VDDB 0 {vdd_cml}
vout VDDO 0 {vdd_cml}
ven en 0 {vdd}

* BIAS
* The other reference outputs end in diode loads that stand in for their blocks.
xbias VDDB VDD 0 en vmid icp ivco ibuf ipsc ic2c iob bias
xicp icp icp 0 0 sg13_lv_nmos w=4u l=1u
xivco ivco ivco 0 0 sg13_hv_nmos w=20u l=1u
xibuf ibuf ibuf 0 0 sg13_hv_nmos w=20u l=1u
xipsc ipsc ipsc 0 0 sg13_hv_nmos w=20u l=1u
xic2c ic2c ic2c 0 0 sg13_hv_nmos w=20u l=1u

* OSCILLATOR BUFFER STAND-IN
* Thevenin form of a 1.5 mA CML pair with 350 ohm loads: 0.25 V sine on each side around VDDC - 0.4 V.
* The 60 fF on each side is an estimate of that stage's collectors, the prescaler input and the wire.
vsrcp srcp 0 sin({vdd_cml-0.4} 0.25 {freq})
vsrcn srcn 0 sin({vdd_cml-0.4} -0.25 {freq})
rsrcp srcp inp 350
rsrcn srcn inn 350
cwirep inp 0 60f
cwiren inn 0 60f

* DEVICE UNDER TEST
xdut VDDO VDD 0 en iob inp inn outp outn outbuf

* LOAD
rload outp outn 100
cloadp outp 0 200f
cloadn outn 0 200f

* MEASUREMENT
* The run starts from the operating point with en high, so the first 20 cycles only settle the buffer.
.tran {tstep} {30/freq} 0 {tstep}
.meas tran swing_mvpp pp par('1000*(v(outp)-v(outn))') from={20/freq} to={30/freq}
.meas tran outbuf_current_ma avg par('-1000*i(vout)') from={20/freq} to={30/freq}

.control
set num_threads=1
.endc
.end
