* Junction areas are left at 0 so that the kit model computes them.

.subckt filter VDD VSS hold preset vmid in vctrl
* HOLD SWITCH
* one gate between the pump and the whole network, so the held charge stays shared by every capacitor
xp_hold in hold net VDD sg13_lv_pmos w=20u l=0.13u  ; wide, little drop at the pump current
xn_hold in holdb net VSS sg13_lv_nmos w=10u l=0.13u  ; half of xp_hold for NMOS mobility
xp_holdb holdb hold VDD VDD sg13_lv_pmos w=1u l=0.13u  ; small, hold is static
xn_holdb holdb hold VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; small, hold is static

* PRESET
* vmid is 0.6 V, so a lone NMOS passes it at every corner, and it charges C1 directly to avoid the R1C1 wait
xn_preset zero preset vmid VSS sg13_lv_nmos w=20u l=0.13u  ; 20 um, charges the 180 pF C1 quickly

* NETWORK
xr1 net zero VSS rppd w=1u l=34.77u  ; 9 kohm R1, 98 kHz zero with C1
xc1 zero VSS cap_cmim w=346.3u l=346.3u  ; 180 pF C1, sets the zero with R1
xc2 net VSS cap_cmim w=31.55u l=31.55u  ; 1.5 pF C2, 12 MHz pole with R1
xr3 net vctrl VSS rppd w=1u l=38.66u  ; 10 kohm R3, third pole with the varactors
* C3 is not drawn, because the oscillator's varactors already load vctrl with 0.60 pF at 0.6 V (0.40 to 0.86 pF over 0.3 to 0.9 V)
cwire vctrl VSS 20f  ; estimate, vctrl route to the oscillator
.ends
