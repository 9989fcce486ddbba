* snipe-synth top: every analog block of the loop, with the logic's control and status pins as ports
.subckt synth VDDO VDDC VDD VSS REF OUTP OUTN bias_en osc_en cml_en pump_en t0 t1 hold preset run load
+ b0 b1 b2 s0 s1 f0 f1 f2 near fb4s0 fb4s1 lclk fast

* BIAS
xbias VDDC VDD VSS bias_en vmid icp ivco ibuf ipsc ic2c iob bias

* OSCILLATOR
xcoil tp tn VDDO coil
xvco VDDO VDD VSS osc_en b0 b1 b2 vctrl vmid ivco tp tn vco
xvcobuf VDDC VDD VSS cml_en ibuf tp tn bp bn vcobuf

* RELEASE
* the logic's run, retimed on REF, releases the dividers and the detector together
xrelease VDD VSS REF osc_en run release release

* FEEDBACK DIVIDER
xrstinv prst release VDD VSS synth_inv
xprescaler VDDC VDD VSS cml_en ipsc bp bn mc prst pp pn prescaler
xcml2cmos VDDC VDD VSS cml_en ic2c pp pn pclk cml2cmos
xcounters VDD VSS pclk release sa0 sa1 carry mc fb counters
xaccumulator VDD VSS fb release load s0 s1 f0 f1 f2 sa0 sa1 carry accumulator
xfbdiv4 VDD VSS fb release fb4s0 fb4s1 fbdiv4
xrefdiv2 VDD VSS REF lclk refdiv2

* DETECTOR, PUMP AND FILTER
xpfd VDD VSS REF fb release up upb dn dnb pfd
xlockwin VDD VSS REF up dn near lockwin
xpump VDD VSS pump_en t0 t1 icp up upb dn dnb vmid cpout fast boost pump
xfilter VDD VSS hold preset vmid cpout vctrl boost filter

* OUTPUT
xoutbuf VDDC VDD VSS cml_en iob bp bn OUTP OUTN outbuf

* WIRE LOAD ESTIMATES
* about 0.2 fF/um of routing on the long nets between blocks
cw_tp tp VSS 8f        $ about 40 um, tank to buffer inputs
cw_tn tn VSS 8f        $ about 40 um, tank to buffer inputs
cw_bp bp VSS 10f       $ about 50 um, to prescaler and output buffer
cw_bn bn VSS 10f       $ about 50 um, to prescaler and output buffer
cw_fb fb VSS 6f        $ about 30 um, fb to detector, accumulator, divider
cw_ref REF VSS 8f      $ about 40 um, to detector, lock window, divider, release
cw_release release VSS 20f  $ about 100 um, release to the prescaler, counters, accumulator, divide-by-4, detector
cw_vctrl vctrl VSS 4f  $ about 20 um, filter to oscillator
.ends synth

* prescaler reset is the inverse of the release
.subckt synth_inv y a VDD VSS
xp y a VDD VDD sg13_lv_pmos w=1u l=0.13u    $ twice xn, balanced edges
xn y a VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ small, prst drives one gate
.ends synth_inv
