* Junction areas are left at 0 so that the kit models compute them.
.subckt cml2cmos VDDC VDD VSS en ib inp inn out

* TAIL BIAS
* ib is copied into the VDD domain before it reaches the thin-oxide tail. The switch opens with
* en, so the pin then carries no current and rises to the bias block's PMOS level, which only
* the thick-oxide devices see.
xqref ib ib sref VSS sg13_hv_nmos w=2u l=0.45u
xoffref sref en VSS VSS sg13_hv_nmos w=2u l=0.45u
xcopy pd ib sref VSS sg13_hv_nmos w=2u l=0.45u   ; one to one
xpd pd pd VDD VDD sg13_lv_pmos w=2u l=0.5u   ; long for the copy's accuracy
xpm g pd VDD VDD sg13_lv_pmos w=2.2u l=0.5u   ; 10 % over, for the copy's loss at slow
xdiode g g sd VSS sg13_lv_nmos w=2u l=0.13u   ; tail at 20 times ib; 13 times lost 0.5 GHz at slow and 85 C
xoffd sd en VSS VSS sg13_lv_nmos w=1u l=0.13u   ; the tail switch's current density

* INPUT PAIR WITH MIRROR LOAD
* The inputs sit two base-emitter drops below the prescaler rail: 0.4 to 0.7 V at slow and
* -20 C, but 0.9 to 1.2 V at fast and 85 C, where a pair without a tail ran both sides on and b
* never rose. At slow and cold the tail runs in triode and acts as a switch, so it is wide.
* The pair is crossed so that b falls on the rising edge of inp, which lets a single inverter
* drive out.
xtail t g s VSS sg13_lv_nmos w=40u l=0.13u   ; wide for its triode drop at slow and cold
xoff s en VSS VSS sg13_lv_nmos w=20u l=0.13u   ; in series with the tail, so wide
xinp a inn t VSS sg13_lv_nmos w=10u l=0.13u   ; 2.5 um took 300 to 340 ps from q1 to pclk at slow and cold
xinn b inp t VSS sg13_lv_nmos w=10u l=0.13u
xlda a a VDD VDD sg13_lv_pmos w=8u l=0.13u   ; scaled with the pair
xldb b a VDD VDD sg13_lv_pmos w=8u l=0.13u

* OUTPUT DRIVER
* Equal widths skew the threshold low against the slow rise of b, which keeps the clock near
* 50 % duty. The counters' decode needs the whole low phase at slow.
xop out b VDD VDD sg13_lv_pmos w=3u l=0.13u
xon out b VSS VSS sg13_lv_nmos w=3u l=0.13u
.ends cml2cmos
