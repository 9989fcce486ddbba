* Junction areas are left at 0 so that the kit model computes them.

.subckt filter VDD VSS hold preset vmid in vctrl
* HOLD SWITCH
* one gate between the pump and the whole network, so the held charge stays shared by every capacitor
xp_hold in hold net VDD sg13_lv_pmos w=20u l=0.13u
xn_hold in holdb net VSS sg13_lv_nmos w=10u l=0.13u
xp_holdb holdb hold VDD VDD sg13_lv_pmos w=1u l=0.13u
xn_holdb holdb hold VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* PRESET
* vmid is 0.6 V, so a lone NMOS passes it at every corner, and it charges C1 directly to avoid the R1C1 wait
xn_preset zero preset vmid VSS sg13_lv_nmos w=20u l=0.13u

* NETWORK
xr1 net zero VSS rppd w=1u l=34.77u
xc1 zero VSS cap_cmim w=346.3u l=346.3u
xc2 net VSS cap_cmim w=31.55u l=31.55u
xr3 net vctrl VSS rppd w=1u l=38.66u
* C3 is not drawn, because the oscillator's varactors already load vctrl with 0.60 pF at 0.6 V (0.40 to 0.86 pF over 0.3 to 0.9 V)
cwire vctrl VSS 20f  ; estimate, vctrl route to the oscillator
.ends
