* Junction areas are left at 0 so that the kit model computes them.

.subckt pump VDD VSS en t0 t1 ib up upb dn dnb vmid out
* ENABLE
* thick-oxide switch because the open ib pin rises to the bias supply, and its gate caps nin below 0.6 V at start-up
xn_en nin en ib VSS sg13_hv_nmos w=80u l=0.45u  ; passes 10 uA at slow and -20 C with 0.75 V on its gate
xp_enb enb en VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; small, en is static
xn_enb enb en VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; small, en is static
xn_offn nin enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; small, static, grounds nin when off
xp_offp pg en VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; small, static, lifts pg when off
xn_offd ng enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; small, static, grounds ng when off
xn_offc vcn enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; small, static, grounds vcn when off
xp_offc vcp en VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; small, static, lifts vcp when off
* the output cascode sources are parked at the far rail, so each cascode is held off by 0.3 V or more
xn_parkp psrc enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; small, parks psrc low when off
xp_parkn nsink en VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; small, parks nsink high when off

* CASCODE BIAS
xp_biasn vcn vcp VDD VDD sg13_lv_pmos w=3u l=2u  ; matches xp_biasp, 2 uA to vcn
xn_biasn vcn vcn VSS VSS sg13_lv_nmos w=2u l=2u  ; one square at 2 uA, 8x cascode density
xn_biasp vcp nin VSS VSS sg13_lv_nmos w=2u l=2u m=4  ; 4 units, 2 uA for the cascode bias
xp_biasp vcp vcp VDD VDD sg13_lv_pmos w=3u l=2u  ; 2 uA diode, sets the PMOS cascode gates

* REFERENCE AND TRIM
* one unit is 0.5 uA, so 20 units take ib and the legs sum to 29, 30, 31 or 32 units. The detector gain, the
* slope of charge against phase, runs 10 to 30 % over the DC current, and 20 units put the loop's bandwidth
* in the middle of its rows at every corner
xn_refb nref nin VSS VSS sg13_lv_nmos w=2u l=2u m=20  ; 20 units take the 10 uA ib
xn_reft nin vcn nref VSS sg13_lv_nmos w=4u l=2u m=20  ; cascode at the shared 0.25 uA per square
xn_baseb nbase nin VSS VSS sg13_lv_nmos w=2u l=2u m=29  ; 29 units, 14.5 uA base
xn_baset pg vcn nbase VSS sg13_lv_nmos w=4u l=2u m=29  ; cascode of xn_baseb, same density
xn_leg0b nleg0 nin VSS VSS sg13_lv_nmos w=2u l=2u m=1  ; 1 unit, 0.5 uA trim step
xn_leg0t trim0 vcn nleg0 VSS sg13_lv_nmos w=4u l=2u m=1  ; cascode of xn_leg0b, same density
xn_leg1b nleg1 nin VSS VSS sg13_lv_nmos w=2u l=2u m=2  ; 2 units, 1 uA trim step
xn_leg1t trim1 vcn nleg1 VSS sg13_lv_nmos w=4u l=2u m=2  ; cascode of xn_leg1b, same density
xp_trim0 pg t0 trim0 VDD sg13_lv_pmos w=2u l=0.13u  ; switch only, carries one unit
xp_trim1 pg t1 trim1 VDD sg13_lv_pmos w=2u l=0.13u  ; matches xp_trim0, carries two units

* PMOS MIRROR
xp_diob pdio pg VDD VDD sg13_lv_pmos w=2.5u l=0.5u m=5  ; 5 units, 14.5 to 16 uA diode
xp_diot pg vcp pdio VDD sg13_lv_pmos w=8u l=0.2u m=5  ; cascode, same density as xp_srct
xp_legb pleg pg VDD VDD sg13_lv_pmos w=2.5u l=0.5u m=5  ; matches xp_diob, feeds the NMOS side
xp_legt ng vcp pleg VDD sg13_lv_pmos w=8u l=0.2u m=5  ; matches xp_diot
xp_srcb psrc pg VDD VDD sg13_lv_pmos w=2.5u l=0.5u m=20  ; 0.13 V drop at 80 uA, so 58 to 64 uA keep headroom at vctrl 0.9 V
xp_srct pcas vcp psrc VDD sg13_lv_pmos w=160u l=0.2u ng=40  ; four times xp_diot, 58 to 64 uA

* NMOS MIRROR
xn_diot ng vcn ndio VSS sg13_lv_nmos w=16u l=0.5u m=2  ; cascode at the shared 0.25 uA per square
xn_diob ndio ng VSS VSS sg13_lv_nmos w=2u l=0.5u m=2  ; 2 units, a quarter of xn_sinkb
xn_sinkt ncas vcn nsink VSS sg13_lv_nmos w=16u l=0.5u m=8  ; four times xn_diot, 58 to 64 uA
xn_sinkb nsink ng VSS VSS sg13_lv_nmos w=2u l=0.5u m=8  ; same drain voltage as the diode bottom

* STEERING
* the idle current runs to vmid, which sits at the output voltage in lock, so the cascode drains never jump
xp_up out upb pcas VDD sg13_lv_pmos w=8u l=0.13u  ; under 0.1 V at 64 uA, wider would add charge at every edge
xp_upd vmid up pcas VDD sg13_lv_pmos w=8u l=0.13u  ; matches xp_up
xn_dn out dn ncas VSS sg13_lv_nmos w=4u l=0.13u  ; half of xp_up for NMOS mobility
xn_dnd vmid dnb ncas VSS sg13_lv_nmos w=4u l=0.13u  ; matches xn_dn
cwire out VSS 10f  ; estimate, route to the filter
.ends
