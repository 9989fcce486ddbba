* Junction areas are left at 0 so that the kit model computes them.

.subckt pump VDD VSS en t0 t1 ib up upb dn dnb vmid out
* ENABLE
* thick-oxide switch because the open ib pin rises to the bias supply, and its gate caps nin below 0.6 V at start-up
xn_en nin en ib VSS sg13_hv_nmos w=80u l=0.45u  ; passes 10 uA at slow and -20 C with 0.75 V on its gate
xp_enb enb en VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xn_enb enb en VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xn_offn nin enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xp_offp pg en VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xn_offd ng enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xn_offc vcn enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xp_offc vcp en VDD VDD sg13_lv_pmos w=0.5u l=0.13u
* the output cascode sources are parked at the far rail, so each cascode is held off by 0.3 V or more
xn_parkp psrc enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xp_parkn nsink en VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* CASCODE BIAS
xp_biasn vcn vcp VDD VDD sg13_lv_pmos w=3u l=2u
xn_biasn vcn vcn VSS VSS sg13_lv_nmos w=2u l=2u
xn_biasp vcp nin VSS VSS sg13_lv_nmos w=2u l=2u m=4
xp_biasp vcp vcp VDD VDD sg13_lv_pmos w=3u l=2u

* REFERENCE AND TRIM
* one unit is 0.625 uA, so 16 units take ib and the legs sum to 29, 30, 31 or 32 units
xn_refb nref nin VSS VSS sg13_lv_nmos w=2u l=2u m=16
xn_reft nin vcn nref VSS sg13_lv_nmos w=4u l=2u m=16
xn_baseb nbase nin VSS VSS sg13_lv_nmos w=2u l=2u m=29
xn_baset pg vcn nbase VSS sg13_lv_nmos w=4u l=2u m=29
xn_leg0b nleg0 nin VSS VSS sg13_lv_nmos w=2u l=2u m=1
xn_leg0t trim0 vcn nleg0 VSS sg13_lv_nmos w=4u l=2u m=1
xn_leg1b nleg1 nin VSS VSS sg13_lv_nmos w=2u l=2u m=2
xn_leg1t trim1 vcn nleg1 VSS sg13_lv_nmos w=4u l=2u m=2
xp_trim0 pg t0 trim0 VDD sg13_lv_pmos w=2u l=0.13u
xp_trim1 pg t1 trim1 VDD sg13_lv_pmos w=2u l=0.13u

* PMOS MIRROR
xp_diob pdio pg VDD VDD sg13_lv_pmos w=2.5u l=0.5u m=5
xp_diot pg vcp pdio VDD sg13_lv_pmos w=8u l=0.2u m=5
xp_legb pleg pg VDD VDD sg13_lv_pmos w=2.5u l=0.5u m=5
xp_legt ng vcp pleg VDD sg13_lv_pmos w=8u l=0.2u m=5
xp_srcb psrc pg VDD VDD sg13_lv_pmos w=2.5u l=0.5u m=20  ; 0.13 V drop at 80 uA, the headroom limit at vctrl 0.9 V
xp_srct pcas vcp psrc VDD sg13_lv_pmos w=160u l=0.2u ng=40

* NMOS MIRROR
xn_diot ng vcn ndio VSS sg13_lv_nmos w=16u l=0.5u m=2
xn_diob ndio ng VSS VSS sg13_lv_nmos w=2u l=0.5u m=2
xn_sinkt ncas vcn nsink VSS sg13_lv_nmos w=16u l=0.5u m=8
xn_sinkb nsink ng VSS VSS sg13_lv_nmos w=2u l=0.5u m=8  ; same drain voltage as the diode bottom

* STEERING
* the idle current runs to vmid, which sits at the output voltage in lock, so the cascode drains never jump
xp_up out upb pcas VDD sg13_lv_pmos w=8u l=0.13u  ; 0.1 V at 80 uA, wider would add charge at every edge
xp_upd vmid up pcas VDD sg13_lv_pmos w=8u l=0.13u
xn_dn out dn ncas VSS sg13_lv_nmos w=4u l=0.13u
xn_dnd vmid dnb ncas VSS sg13_lv_nmos w=4u l=0.13u
cwire out VSS 10f  ; estimate, route to the filter
.ends
