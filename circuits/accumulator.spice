* Junction areas are left at 0 so that the kit models compute them.

* TSPC flip-flop, q = !d after the rising edge of clk; rb high forces q = 1 while clk is high
.subckt accumulator_dff d q clk rb VDD VSS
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
.ends accumulator_dff

* static pulsed latch, n follows d while p is high and is held by a weak feedback inverter
.subckt accumulator_latch d n o p pb VDD VSS
xtn d p n VSS sg13_lv_nmos w=0.5u l=0.13u
xtp d pb n VDD sg13_lv_pmos w=0.5u l=0.13u
xfp o n VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xfn o n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xkp n o VDD VDD sg13_lv_pmos w=0.15u l=0.5u
xkn n o VSS VSS sg13_lv_nmos w=0.15u l=0.5u
.ends accumulator_latch

* transmission-gate mux, y = s ? a : b
.subckt accumulator_mux s sb a b y VDD VSS
xan a s y VSS sg13_lv_nmos w=0.5u l=0.13u
xap a sb y VDD sg13_lv_pmos w=0.5u l=0.13u
xbn b sb y VSS sg13_lv_nmos w=0.5u l=0.13u
xbp b s y VDD sg13_lv_pmos w=0.5u l=0.13u
.ends accumulator_mux

.subckt accumulator_inv a y VDD VSS
xp y a VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xn y a VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends accumulator_inv

.subckt accumulator VDD VSS clk run load s0 s1 f0 f1 f2 sa0 sa1 carry

* LOAD PULSE
* A short pulse after each rising edge of clk while load is high; it writes the applied registers.
xdlp clkd clk VDD VDD sg13_lv_pmos w=0.3u l=1.5u
xdln clkd clk VSS VSS sg13_lv_nmos w=0.3u l=1.5u
* The pulse must open the latches early in the cycle, because sa0 is decoded one prescaler
* cycle after the fb edge.
xpn1 pb clk pn1 VSS sg13_lv_nmos w=2u l=0.13u
xpn2 pn1 clkd pn2 VSS sg13_lv_nmos w=2u l=0.13u
xpn3 pn2 load VSS VSS sg13_lv_nmos w=2u l=0.13u
xpp1 pb clk VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xpp2 pb clkd VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xpp3 pb load VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xpip p pb VDD VDD sg13_lv_pmos w=2u l=0.13u
xpin p pb VSS VSS sg13_lv_nmos w=1u l=0.13u

* APPLIED REGISTERS
xls0 s0 sa0 sa0n p pb VDD VSS accumulator_latch
xls1 s1 sa1 sa1n p pb VDD VSS accumulator_latch
xlf0 f0 af0 af0n p pb VDD VSS accumulator_latch
xlf1 f1 af1 af1n p pb VDD VSS accumulator_latch
xlf2 f2 af2 af2n p pb VDD VSS accumulator_latch

* ACCUMULATOR
* The flip-flops hold the complement of the sum (q = !a), so the hold value q = 1 is a sum of 0.
xrbi run runb VDD VSS accumulator_inv
xff0 d0 q0 clk runb VDD VSS accumulator_dff
xff1 d1 q1 clk runb VDD VSS accumulator_dff
xff2 d2 q2 clk runb VDD VSS accumulator_dff
xa0 q0 a0 VDD VSS accumulator_inv
xa1 q1 a1 VDD VSS accumulator_inv
xa2 q2 a2 VDD VSS accumulator_inv

* ADDER
* t = f xor carry-in; the sum bit is a xor t, and the carry out is a where t = 1, else the carry in.
xd0 af0 af0n q0 a0 d0 VDD VSS accumulator_mux
xc1p c1n a0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xc1q c1n af0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xc1n c1n a0 c1m VSS sg13_lv_nmos w=0.5u l=0.13u
xc1o c1m af0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xc1i c1n c1 VDD VSS accumulator_inv
xt1 af1 af1n c1n c1 t1 VDD VSS accumulator_mux
xt1i t1 t1n VDD VSS accumulator_inv
xd1 t1 t1n q1 a1 d1 VDD VSS accumulator_mux
xc2 t1 t1n a1 c1 c2 VDD VSS accumulator_mux
xc2i c2 c2n VDD VSS accumulator_inv
xt2 af2 af2n c2n c2 t2 VDD VSS accumulator_mux
xt2i t2 t2n VDD VSS accumulator_inv
xd2 t2 t2n q2 a2 d2 VDD VSS accumulator_mux
xco t2 t2n a2 c2 carry VDD VSS accumulator_mux
.ends accumulator
