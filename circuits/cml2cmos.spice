* Junction areas are left at 0 so that the kit models compute them.
.subckt cml2cmos VDDC VDD VSS en ib inp inn out

* REFERENCE TERMINATION
* The pair needs no tail, so ib is only terminated. The switch opens with en, so the pin then
* carries no current.
xqref ib ib sref VSS sg13_hv_nmos w=2u l=0.45u
xoffref sref en VSS VSS sg13_hv_nmos w=2u l=0.45u

* INPUT PAIR WITH MIRROR LOAD
* The inputs come two base-emitter drops below the prescaler rail, so the low side leaves its
* NMOS nearly off and no tail is needed. The pair is crossed so that b falls on the rising edge
* of inp, which lets a single inverter drive out.
xoff s en VSS VSS sg13_lv_nmos w=5u l=0.13u
xinp a inn s VSS sg13_lv_nmos w=2.5u l=0.13u
xinn b inp s VSS sg13_lv_nmos w=2.5u l=0.13u
xlda a a VDD VDD sg13_lv_pmos w=2.5u l=0.13u
xldb b a VDD VDD sg13_lv_pmos w=2.5u l=0.13u

* OUTPUT DRIVER
* Equal widths skew the threshold low against the slow rise of b, which keeps the clock near
* 50 % duty. The counters' decode needs the whole low phase at slow.
xop out b VDD VDD sg13_lv_pmos w=3u l=0.13u
xon out b VSS VSS sg13_lv_nmos w=3u l=0.13u
.ends cml2cmos
