* Junction areas are left at 0 so that the kit models compute them.

.subckt release VDD VSS ref en d q
* CLOCK GATE
* en low stops ck low, and the flip-flop then holds q low. The gate needs no latch: en rises while d is low, and
* while en is low q stays low whatever a short clock pulse at its edge has sampled.
xp_gref ckb ref VDD VDD sg13_lv_pmos w=1u l=0.13u  ; 1 um, ckb falls and rises with ref at once
xp_gen ckb en VDD VDD sg13_lv_pmos w=1u l=0.13u  ; matches xp_gref
xn_gref ckb ref gmid VSS sg13_lv_nmos w=1u l=0.13u  ; ref nearest the output, for the fast edge
xn_gen gmid en VSS VSS sg13_lv_nmos w=1u l=0.13u  ; matches xn_gref, series stack
xp_ck ck ckb VDD VDD sg13_lv_pmos w=1u l=0.13u  ; 1 um, four clock gates and little route
xn_ck ck ckb VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; half of xp_ck, balanced edges

* MASTER
* Clocked inverters, transparent while ck is low. m feeds the slave directly, so a clock overlap cannot pass a new d.
xp_d1 d1p d VDD VDD sg13_lv_pmos w=0.6u l=0.13u  ; small, d has most of a period to arrive
xp_d2 m ck d1p VDD sg13_lv_pmos w=0.6u l=0.13u  ; matches xp_d1, series stack
xn_d2 m ckb d1n VSS sg13_lv_nmos w=0.4u l=0.13u  ; small, series stack with xn_d1
xn_d1 d1n d VSS VSS sg13_lv_nmos w=0.4u l=0.13u  ; matches xn_d2
xp_mb mb m VDD VDD sg13_lv_pmos w=0.3u l=0.13u  ; narrow, only drives the keeper
xn_mb mb m VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; narrow, only drives the keeper
xp_k1 k1p mb VDD VDD sg13_lv_pmos w=0.3u l=0.13u  ; narrow keeper, holds m while ck is high
xp_k2 m ckb k1p VDD sg13_lv_pmos w=0.3u l=0.13u  ; matches xp_k1, series stack
xn_k2 m ck k1n VSS sg13_lv_nmos w=0.3u l=0.13u  ; narrow keeper, series stack with xn_k1
xn_k1 k1n mb VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; matches xn_k2

* SLAVE
* Transparent while ck is high. The NAND closes its loop and clears it while en or d is low, so the release also
* falls with run, and the latch has one state while REF rests low at power-up.
xp_s1 s1p m VDD VDD sg13_lv_pmos w=1u l=0.13u  ; 1 um series pair, sets the rise of the release
xp_s2 s ckb s1p VDD sg13_lv_pmos w=1u l=0.13u  ; matches xp_s1
xn_s2 s ck s1n VSS sg13_lv_nmos w=0.5u l=0.13u  ; half of xp_s2, series stack with xn_s1
xn_s1 s1n m VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; matches xn_s2
xp_ns sb s VDD VDD sg13_lv_pmos w=1u l=0.13u  ; 1 um, drives the output stage
xp_ne sb en VDD VDD sg13_lv_pmos w=1u l=0.13u  ; matches xp_ns, holds sb high while en is low
xp_nd sb d VDD VDD sg13_lv_pmos w=1u l=0.13u  ; matches xp_ns, holds sb high while d is low
xn_ns sb s nmid VSS sg13_lv_nmos w=1.5u l=0.13u  ; s nearest the output, 1.5 um for the three-high stack
xn_ne nmid en ndat VSS sg13_lv_nmos w=1.5u l=0.13u  ; matches xn_ns, series stack
xn_nd ndat d VSS VSS sg13_lv_nmos w=1.5u l=0.13u  ; matches xn_ns, series stack
xp_h1 h1p sb VDD VDD sg13_lv_pmos w=0.3u l=0.13u  ; narrow keeper, holds s while ck is low
xp_h2 s ck h1p VDD sg13_lv_pmos w=0.3u l=0.13u  ; matches xp_h1, series stack
xn_h2 s ckb h1n VSS sg13_lv_nmos w=0.3u l=0.13u  ; narrow keeper, series stack with xn_h1
xn_h1 h1n sb VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; matches xn_h2

* OUTPUT DRIVER
xp_q q sb VDD VDD sg13_lv_pmos w=4u l=0.13u  ; 4 um, five blocks' run inputs and their route, about 30 fF
xn_q q sb VSS VSS sg13_lv_nmos w=2u l=0.13u  ; half of xp_q, balanced edges
.ends release
