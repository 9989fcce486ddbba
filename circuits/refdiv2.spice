* Junction areas are left at 0 so that the kit model computes them.

.subckt refdiv2 VDD VSS clk q
* TSPC TOGGLE
* the inverted output of the flip-flop is its own data input
xp_a1 a1 qb VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ small, the divider runs in standby
xp_a2 a clk a1 VDD sg13_lv_pmos w=0.5u l=0.13u  $ matches xp_a1, series stack
xn_a a qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small, single pull-down
xp_b b clk VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ small precharge
xn_b1 b a b1 VSS sg13_lv_nmos w=0.5u l=0.13u  $ small, series stack with xn_b2
xn_b2 b1 clk VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ matches xn_b1
xp_qb qb b VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ small, single pull-up
xn_qb1 qb clk qb1 VSS sg13_lv_nmos w=0.5u l=0.13u  $ small, series stack with xn_qb2
xn_qb2 qb1 b VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ matches xn_qb1

* OUTPUT
xp_q q qb VDD VDD sg13_lv_pmos w=2u l=0.13u  $ 2 um, drives the lclk route
xn_q q qb VSS VSS sg13_lv_nmos w=1u l=0.13u  $ half of xp_q, balanced edges
.ends
