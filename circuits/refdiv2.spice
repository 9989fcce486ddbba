* Junction areas are left at 0 so that the kit model computes them.

.subckt refdiv2 VDD VSS clk q
* STATIC TOGGLE
* A master-slave flip-flop of transmission gates whose data is k, the inverse of q. Every node is an inverter output
* or joined to one through a conducting gate at either clock level, so nothing floats while the reference is stopped.
* For an inverter delay after each clk edge ckb lags, and gates of both latches conduct at once. The node that holds
* the state, m on the rising edge and s on the falling one, then moves by at most about 12 % of VDD at every corner,
* also with 500 ps reference edges.
xp_ck ckb clk VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ small, four gates on ckb
xn_ck ckb clk VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small, balances xp_ck

* MASTER
* transparent while clk is low
xp_t1 k clk m VDD sg13_lv_pmos w=0.3u l=0.13u  $ small, m has half a period to follow k
xn_t1 k ckb m VSS sg13_lv_nmos w=0.3u l=0.13u  $ matches xp_t1
xp_m mb m VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ small, with xp_t3 sets the falling edge of q
xn_m mb m VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ small, with xn_t3 sets the rising edge of q
xp_mk mk mb VDD VDD sg13_lv_pmos w=0.15u l=0.13u  $ narrowest, only holds m
xn_mk mk mb VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ narrowest, only holds m
xp_t2 mk ckb m VDD sg13_lv_pmos w=0.15u l=0.13u  $ narrowest, closes the master while clk is high
xn_t2 mk clk m VSS sg13_lv_nmos w=0.15u l=0.13u  $ matches xp_t2

* SLAVE
* transparent while clk is high; k closes its loop through q while clk is low
xp_t3 mb ckb s VDD sg13_lv_pmos w=0.5u l=0.13u  $ small, keeps lclk's delay after REF where the TSPC toggle had it
xn_t3 mb clk s VSS sg13_lv_nmos w=0.5u l=0.13u  $ matches xp_t3, and on with clk itself so q rises without waiting for ckb
xp_k k q VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ small, drives the master's input and the slave's keeper gate
xn_k k q VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ small, as xp_k
xp_t4 k clk s VDD sg13_lv_pmos w=0.15u l=0.13u  $ narrowest, only holds s
xn_t4 k ckb s VSS sg13_lv_nmos w=0.15u l=0.13u  $ matches xp_t4

* OUTPUT
xp_q q s VDD VDD sg13_lv_pmos w=2u l=0.13u  $ 2 um, drives the lclk route
xn_q q s VSS VSS sg13_lv_nmos w=1u l=0.13u  $ half of xp_q, balanced edges
.ends
