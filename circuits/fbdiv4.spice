* Junction areas are left at 0 so that the kit models compute them.

* TSPC flip-flop, q = !d after the rising edge of clk; rb high forces q = 1 while clk is high
.subckt fbdiv4_dff d q clk rb VDD VSS
xp1 n1 d VDD VDD sg13_lv_pmos w=1u l=0.13u
xp2 x clk n1 VDD sg13_lv_pmos w=1u l=0.13u
xn1 x d VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xp3 y clk VDD VDD sg13_lv_pmos w=1u l=0.13u
xn2 y x n2 VSS sg13_lv_nmos w=1u l=0.13u
xn3 n2 clk VSS VSS sg13_lv_nmos w=1u l=0.13u
xp4 q y VDD VDD sg13_lv_pmos w=1u l=0.13u
xn4 q clk n3 VSS sg13_lv_nmos w=1u l=0.13u
xn5 n3 y VSS VSS sg13_lv_nmos w=1u l=0.13u
xhold y rb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends fbdiv4_dff

.subckt fbdiv4 VDD VSS clk run q0 q1

* JOHNSON RING
* q0' = !q1 and q1' = q0; run=0 holds 11 while fb rests high
xff0 q1 q0 clk runb VDD VSS fbdiv4_dff
xff1 q0n q1 clk runb VDD VSS fbdiv4_dff
xinp q0n q0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xinn q0n q0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xrbp runb run VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xrbn runb run VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends fbdiv4
