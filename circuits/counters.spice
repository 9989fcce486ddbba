* Junction areas are left at 0 so that the kit models compute them.

* TSPC flip-flop, q = !d after the rising edge of clk
.subckt counters_dff d q clk VDD VSS
xp1 n1 d VDD VDD sg13_lv_pmos w=1u l=0.13u
xp2 x clk n1 VDD sg13_lv_pmos w=1u l=0.13u
xn1 x d VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xp3 y clk VDD VDD sg13_lv_pmos w=1u l=0.13u
xn2 y x n2 VSS sg13_lv_nmos w=1u l=0.13u
xn3 n2 clk VSS VSS sg13_lv_nmos w=1u l=0.13u
xp4 q y VDD VDD sg13_lv_pmos w=1u l=0.13u
xn4 q clk n3 VSS sg13_lv_nmos w=1u l=0.13u
xn5 n3 y VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends counters_dff

* TSPC flip-flop with a NAND input stage, q = NAND(a, b) after the rising edge of clk
.subckt counters_dffnand a b q clk VDD VSS
xp1a n1 a VDD VDD sg13_lv_pmos w=1u l=0.13u
xp1b n1 b VDD VDD sg13_lv_pmos w=1u l=0.13u
xp2 x clk n1 VDD sg13_lv_pmos w=1u l=0.13u
xn1a x a n0 VSS sg13_lv_nmos w=1u l=0.13u
xn1b n0 b VSS VSS sg13_lv_nmos w=1u l=0.13u
xp3 y clk VDD VDD sg13_lv_pmos w=1u l=0.13u
xn2 y x n2 VSS sg13_lv_nmos w=1u l=0.13u
xn3 n2 clk VSS VSS sg13_lv_nmos w=1u l=0.13u
xp4 q y VDD VDD sg13_lv_pmos w=1u l=0.13u
xn4 q clk n3 VSS sg13_lv_nmos w=1u l=0.13u
xn5 n3 y VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends counters_dffnand

.subckt counters VDD VSS clk run sa0 sa1 carry mc fb

* PROGRAM COUNTER
* Twisted ring of seven states s0..s6 = 1010 0010 0110 0100 1101 1001 1011 (x0 x1 x2 x3).
* Three stages invert and the first takes NAND(x2, fb); fb = !x3 rises on entry to s0.
xff0 x2 fb x0 clk VDD VSS counters_dffnand
xff1 x0 x1 clk VDD VSS counters_dff
xff2 x1 x2 clk VDD VSS counters_dff
xff3 x2 x3 clk VDD VSS counters_dff

* FEEDBACK OUTPUT
xfbp fb x3 VDD VDD sg13_lv_pmos w=6u l=0.13u   ; fb clocks the accumulator, which loads sa within the next cycle
xfbn fb x3 VSS VSS sg13_lv_nmos w=3u l=0.13u

* SWALLOW DECODE AND MODE REGISTER
* The decode of state s sets mc for the state after it, registered here, and mc of a state sets the
* mode of the prescaler cycle after next. So sa0 is decoded in s0, sa1 in s2 and s3 and carry in s4;
* the whole decode sits between the mc register and the next clock edge. sa0 is read a full
* prescaler cycle after the fb edge and carry three cycles after it, once the accumulator has settled.
* The first stage of the register is the complex gate !(fb (sa0 x0 + sa1 x1) + carry x0 x1).
* Its pull-up stack is up to four deep and can only act while clk is low, so its PMOS are twice
* the NMOS width to restore xm within that half period at slow.
xgn0 xm fb g1 VSS sg13_lv_nmos w=1u l=0.13u
xgn1 g1 sa0 g2 VSS sg13_lv_nmos w=1u l=0.13u
xgn2 g2 x0 VSS VSS sg13_lv_nmos w=1u l=0.13u
xgn3 g1 sa1 g3 VSS sg13_lv_nmos w=1u l=0.13u
xgn4 g3 x1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xgn5 xm carry g4 VSS sg13_lv_nmos w=1u l=0.13u
xgn6 g4 x0 g5 VSS sg13_lv_nmos w=1u l=0.13u
xgn7 g5 x1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xgp0 h1 fb VDD VDD sg13_lv_pmos w=2u l=0.13u
xgp1 h2 sa0 VDD VDD sg13_lv_pmos w=2u l=0.13u
xgp2 h2 x0 VDD VDD sg13_lv_pmos w=2u l=0.13u
xgp3 h1 sa1 h2 VDD sg13_lv_pmos w=2u l=0.13u
xgp4 h1 x1 h2 VDD sg13_lv_pmos w=2u l=0.13u
xgp5 h3 carry h1 VDD sg13_lv_pmos w=2u l=0.13u
xgp6 h3 x0 h1 VDD sg13_lv_pmos w=2u l=0.13u
xgp7 h3 x1 h1 VDD sg13_lv_pmos w=2u l=0.13u
xgpc xm clk h3 VDD sg13_lv_pmos w=2u l=0.13u
xmp3 ym clk VDD VDD sg13_lv_pmos w=1u l=0.13u
xmn2 ym xm m2 VSS sg13_lv_nmos w=1u l=0.13u
xmn3 m2 clk VSS VSS sg13_lv_nmos w=1u l=0.13u
xmp4 mcb ym VDD VDD sg13_lv_pmos w=2u l=0.13u
xmn4 mcb clk m3 VSS sg13_lv_nmos w=2u l=0.13u
xmn5 m3 ym VSS VSS sg13_lv_nmos w=2u l=0.13u
xmop mc mcb VDD VDD sg13_lv_pmos w=4u l=0.13u   ; drives the shifter gate
xmon mc mcb VSS VSS sg13_lv_nmos w=2u l=0.13u

* HOLD
* run=0 holds s0 with mc=0 while the prescaler is reset and clk rests low; the first count after
* release is then four input periods short of N, which the release latency makes up.
xrbp runb run VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xrbn runb run VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xh0 x0 run VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xh1 x1 runb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xh2 x2 run VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xh3 x3 runb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xhm mcb run VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ends counters
