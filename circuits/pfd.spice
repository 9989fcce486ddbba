* Junction areas are left at 0 so that the kit model computes them.

.subckt pfd_half VDD VSS clk rst q qb latch wedge=2u
* ARMING NODE
* arm rises once clk is low with reset released, so a reset while clk is still high waits for the next edge
xp_arm1 arm1 clk VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; small, arm has half a period to rise
xp_arm2 arm rst arm1 VDD sg13_lv_pmos w=0.5u l=0.13u  ; matches xp_arm1, series stack
xn_arm arm rst VSS VSS sg13_lv_nmos w=0.4u l=0.13u  ; sets most of the reset pulse with the latch pull-up

* EDGE LATCH
xp_hold latch arm VDD VDD sg13_lv_pmos w=2u l=0.13u  ; 2 um, restores the latch to end reset
xn_edge latch clk mid VSS sg13_lv_nmos w={wedge} l=0.13u  ; set per half, sets the edge delay
xn_armed mid arm VSS VSS sg13_lv_nmos w=2u l=0.13u  ; 2 um, keeps the edge path fast

* OUTPUT DRIVERS
* q goes through a pass gate and qb through an inverter, so both outputs take two stages and cross together
xp_inv inv latch VDD VDD sg13_lv_pmos w=1u l=0.13u  ; 1.5 um inverter drives 4.5 um, fanout 3
xn_inv inv latch VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; half of xp_inv, balanced edges
xn_pass pass VDD latch VSS sg13_lv_nmos w=0.5u l=0.13u  ; same as xn_inv, delay matches the inverter
xp_pass pass VSS latch VDD sg13_lv_pmos w=1u l=0.13u  ; same as xp_inv, delay matches the inverter
xp_q q pass VDD VDD sg13_lv_pmos w=3u l=0.13u  ; pump switch gates and route
xn_q q pass VSS VSS sg13_lv_nmos w=1.5u l=0.13u  ; half of xp_q, balanced edges
xp_qb qb inv VDD VDD sg13_lv_pmos w=3u l=0.13u  ; matches xp_q, and drives the reset gate too
xn_qb qb inv VSS VSS sg13_lv_nmos w=1.5u l=0.13u  ; matches xn_q
.ends

.subckt pfd VDD VSS ref fb run up upb dn dnb
* HALVES
* The reference half evaluates through a narrower edge device and is slower than the fb half. In the loop fb comes
* from the counters' output stage with a slower edge than the reference, and with the loop's own edges the net
* charge per cycle is zero with fb between 13 ps before and 6 ps after REF at slow, tt and fast.
xref VDD VSS ref rst up upb ref_latch pfd_half wedge=0.7u
xfb VDD VSS fb rst dn dnb fb_latch pfd_half
cwire_up up VSS 5f    ; estimate, route to the pump
cwire_upb upb VSS 5f  ; estimate, route to the pump
cwire_dn dn VSS 5f    ; estimate, route to the pump
cwire_dnb dnb VSS 5f  ; estimate, route to the pump

* RESET GATE
* reset = (up and dn) or not run, taken from the buffered outputs upb and dnb, which are low while asserted. The
* latch nodes would end the reset pulse at a time that moves with the reference half's slow latch fall.
xp_ra r0a upb VDD VDD sg13_lv_pmos w=2u l=0.13u  ; 2 um series pair, fast reset rise
xp_rb rst dnb r0a VDD sg13_lv_pmos w=2u l=0.13u  ; matches xp_ra
xp_run rst run VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; small, run is static
xn_ra rst upb r0n VSS sg13_lv_nmos w=0.5u l=0.13u  ; small, its fall only re-arms the halves
xn_rb rst dnb r0n VSS sg13_lv_nmos w=0.5u l=0.13u  ; matches xn_ra
xn_run r0n run VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; small, run is static

.ends
