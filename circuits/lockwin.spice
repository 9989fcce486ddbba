* Junction areas are left at 0 so that the kit model computes them.

.subckt lockwin VDD VSS ref up dn near
* PULSE WIDTH TIMER
* the timer node charges through R while up or dn is high and empties at once when both fall
xp_nor1 nor1 up VDD VDD sg13_lv_pmos w=2u l=0.13u  ; series pair, twice the NMOS width
xp_nor2 wideb dn nor1 VDD sg13_lv_pmos w=2u l=0.13u  ; matches xp_nor1
xn_nor1 wideb up VSS VSS sg13_lv_nmos w=1u l=0.13u  ; 1 um, wideb falls fast at pulse start
xn_nor2 wideb dn VSS VSS sg13_lv_nmos w=1u l=0.13u  ; matches xn_nor1
xp_charge rtop wideb VDD VDD sg13_lv_pmos w=4u l=0.13u  ; wide, so rppd sets the charge time
xr_timer rtop timer VSS rppd w=0.5u l=31u  ; 16 kohm, 0.32 ns RC with xc_timer
xc_timer timer VSS cap_cmim w=3.6u l=3.6u  ; about 20 fF, sets the RC with xr_timer
xn_empty timer wideb VSS VSS sg13_lv_nmos w=1u l=0.13u  ; 1 um, empties the timer between pulses
xp_long longb timer VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; small, light load on the timer
xn_long longb timer VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; small, light load on the timer

* CYCLE FLAG
* set by a long pulse, cleared by a weak pull-down while ref is low, so a pulse that straddles the ref edge is kept
xp_set flag longb VDD VDD sg13_lv_pmos w=1u l=0.13u  ; 1 um, overpowers xn_clear and xn_keep
xn_clear flag refb VSS VSS sg13_lv_nmos w=0.3u l=1u  ; narrow and 1 um long, weak clear
xn_keep flag flagb VSS VSS sg13_lv_nmos w=0.3u l=1u  ; weak keeper, xp_set overpowers it
xp_flagb flagb flag VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; small, only drives the keeper
xn_flagb flagb flag VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; small, only drives the keeper
xp_refb refb ref VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; small, drives the flip-flop clock
xn_refb refb ref VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; small, drives the flip-flop clock

* SAMPLE ON THE FALLING REF EDGE
* the slow clear leaves the flag in place well past the hold time of this flip-flop
xp_s1 s1 flag VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; small, samples once per ref cycle
xp_s2 sx refb s1 VDD sg13_lv_pmos w=0.5u l=0.13u  ; matches xp_s1, series stack
xn_s1 sx flag VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; small, single pull-down
xp_s3 sy refb VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; small precharge
xn_s2 sy sx s2 VSS sg13_lv_nmos w=0.5u l=0.13u  ; small, series stack with xn_s3
xn_s3 s2 refb VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; matches xn_s2
xp_s4 nearb sy VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; small, single pull-up
xn_s4 nearb refb s4 VSS sg13_lv_nmos w=0.5u l=0.13u  ; small, series stack with xn_s5
xn_s5 s4 sy VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; matches xn_s4
xp_near near nearb VDD VDD sg13_lv_pmos w=1u l=0.13u  ; 1 um, drives the near route
xn_near near nearb VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; half of xp_near, balanced edges
.ends
