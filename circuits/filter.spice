* Junction areas are left at 0 so that the kit model computes them.

.subckt filter VDD VSS hold preset vmid in vctrl boost
* HOLD SWITCH
* one gate between the pump and the whole network, so the held charge stays shared by every capacitor
xp_hold in hold net VDD sg13_lv_pmos w=20u l=0.13u  ; wide, little drop at the pump current
xn_hold in holdb net VSS sg13_lv_nmos w=10u l=0.13u  ; half of xp_hold for NMOS mobility
xp_holdb holdb hold VDD VDD sg13_lv_pmos w=1u l=0.13u  ; small, hold is static
xn_holdb holdb hold VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; small, hold is static

* PRESET
* vmid is 0.6 V, so a lone NMOS passes it at every corner, and it charges C1 directly to avoid the R1C1 wait
xn_preset zero preset vmid VSS sg13_lv_nmos w=40u l=0.13u  ; 40 um, drops little beside the bias block's vmid buffer, which sets the 550 pF C1's charging time

* NETWORK
xr1 net zero VSS rppd w=1u l=11.2u  ; 2.94 kohm R1, 98 kHz zero with C1, and with C2 and C3 the second pole near 7.6 MHz; centres the landings' 1.61 to 2.30 MHz in the bandwidth rows
* the pump's acquisition boost enters C1 directly, past R1 and the hold switch; the pump turns it off in standby
rboost boost zero 1  ; estimate, the route from the pin to the C1 node
xc1 zero VSS cap_cmim w=428.1u l=428.1u m=2  ; 550 pF C1, sets the zero with R1 and the held voltage's droop
xc2 net VSS cap_cmim w=18.2u l=18.2u  ; 0.5 pF C2, small beside C3, so that the second pole stays high
xr3 net vctrl VSS rppd w=1u l=3.19u  ; 0.89 kohm R3, third pole near 25 MHz with C3 and the varactors
xc3 vctrl VSS cap_cmim w=66.3u l=66.3u  ; 6.6 pF C3 at the oscillator's pin, takes the tank's second harmonic off vctrl:
* its 2.0 ohm at 12 GHz, not R3, carries the varactors' second-harmonic current; C2 + C3 set the second pole with R1
cwire vctrl VSS 20f  ; estimate, vctrl route to the oscillator
.ends
