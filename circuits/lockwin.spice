* Junction areas are left at 0 so that the kit model computes them.

.subckt lockwin VDD VSS ref up dn near
* PULSE WIDTH TIMER
* the timer node charges through R while up or dn is high and empties at once when both fall
xp_nor1 nor1 up VDD VDD sg13_lv_pmos w=2u l=0.13u
xp_nor2 wideb dn nor1 VDD sg13_lv_pmos w=2u l=0.13u
xn_nor1 wideb up VSS VSS sg13_lv_nmos w=1u l=0.13u
xn_nor2 wideb dn VSS VSS sg13_lv_nmos w=1u l=0.13u
xp_charge rtop wideb VDD VDD sg13_lv_pmos w=4u l=0.13u
xr_timer rtop timer VSS rppd w=0.5u l=31u
xc_timer timer VSS cap_cmim w=3.6u l=3.6u
xn_empty timer wideb VSS VSS sg13_lv_nmos w=1u l=0.13u
xp_long longb timer VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xn_long longb timer VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* CYCLE FLAG
* set by a long pulse, cleared by a weak pull-down while ref is low, so a pulse that straddles the ref edge is kept
xp_set flag longb VDD VDD sg13_lv_pmos w=1u l=0.13u
xn_clear flag refb VSS VSS sg13_lv_nmos w=0.3u l=1u
xn_keep flag flagb VSS VSS sg13_lv_nmos w=0.3u l=1u
xp_flagb flagb flag VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xn_flagb flagb flag VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xp_refb refb ref VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xn_refb refb ref VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* SAMPLE ON THE FALLING REF EDGE
* the slow clear leaves the flag in place well past the hold time of this flip-flop
xp_s1 s1 flag VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xp_s2 sx refb s1 VDD sg13_lv_pmos w=0.5u l=0.13u
xn_s1 sx flag VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xp_s3 sy refb VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xn_s2 sy sx s2 VSS sg13_lv_nmos w=0.5u l=0.13u
xn_s3 s2 refb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xp_s4 nearb sy VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xn_s4 nearb refb s4 VSS sg13_lv_nmos w=0.5u l=0.13u
xn_s5 s4 sy VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xp_near near nearb VDD VDD sg13_lv_pmos w=1u l=0.13u
xn_near near nearb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
