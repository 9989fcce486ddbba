* Junction areas are left at 0 so that the kit models compute them.
.subckt cml2cmos VDDC VDD VSS en ib inp inn out

* REFERENCE TERMINATION
* The pair needs no tail, so ib is only terminated. The switch opens with en, so the pin then
* carries no current.
xqref ib ib sref VSS sg13_hv_nmos w=2u l=0.45u
xoffref sref en VSS VSS sg13_hv_nmos w=2u l=0.45u

* INPUT PAIR WITH MIRROR LOAD
* The inputs come two base-emitter drops below the prescaler rail, so the low side leaves its
* NMOS nearly off and no tail is needed.
xoff s en VSS VSS sg13_lv_nmos w=4u l=0.13u
xinp a inp s VSS sg13_lv_nmos w=2u l=0.13u
xinn b inn s VSS sg13_lv_nmos w=2u l=0.13u
xlda a a VDD VDD sg13_lv_pmos w=2u l=0.13u
xldb b a VDD VDD sg13_lv_pmos w=2u l=0.13u

* OUTPUT DRIVER
xi1p c b VDD VDD sg13_lv_pmos w=1u l=0.13u
xi1n c b VSS VSS sg13_lv_nmos w=1u l=0.13u
xi2p out c VDD VDD sg13_lv_pmos w=4u l=0.13u
xi2n out c VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends cml2cmos
