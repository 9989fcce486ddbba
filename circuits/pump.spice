* Junction areas are left at 0 so that the kit model computes them.

.subckt pump VDD VSS en t0 t1 ib up upb dn dnb vmid out fast boost
* ENABLE
* thick-oxide switch because the open ib pin rises to the bias supply, and its gate caps nin below 0.6 V at start-up
xn_en nin en ib VSS sg13_hv_nmos w=80u l=0.45u  ; passes 10 uA at slow and -20 C with 0.75 V on its gate
xp_enb enb en VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; small, en is static
xn_enb enb en VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; small, en is static
xn_offn nin enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; small, static, grounds nin when off
xp_offp pg en VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; small, static, lifts pg when off
xn_offd ng enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; small, static, grounds ng when off
xn_offc vcn enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; small, static, grounds vcn when off
xp_offc vcp en VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; small, static, lifts vcp when off
* the output cascode sources are parked at the far rail, so each cascode is held off by 0.3 V or more
xn_parkp psrc enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; small, parks psrc low when off
xp_parkn nsink en VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; small, parks nsink high when off
* the open output is clamped to vmid when off, so that the filter's hold switch sees at most 0.2 V in standby
xn_clamp out enb vmid VSS sg13_lv_nmos w=0.5u l=0.5u  ; small and long, leaks little while the pump runs

* CASCODE BIAS
xp_biasn vcn vcp VDD VDD sg13_lv_pmos w=3u l=2u  ; matches xp_biasp, 2 uA to vcn
xn_biasn vcn vcn VSS VSS sg13_lv_nmos w=2u l=2u  ; one square at 2 uA, 8x cascode density
xn_biasp vcp nin VSS VSS sg13_lv_nmos w=2u l=2u m=4  ; 4 units, 1.8 uA for the cascode bias
xp_biasp vcp vcp VDD VDD sg13_lv_pmos w=3u l=2u  ; 2 uA diode, sets the PMOS cascode gates

* REFERENCE AND TRIM
* 22 units take ib, so one unit is 0.45 uA here and 2.7 uA at the output, and the legs sum to 29, 30, 31 or 32
* units: the loop gain, the slope about each channel's lock point, then spans the bandwidth rows over the corners
xn_refb nref nin VSS VSS sg13_lv_nmos w=2u l=2u m=22  ; 22 units take the 10 uA ib
xn_reft nin vcn nref VSS sg13_lv_nmos w=4u l=2u m=22  ; cascode at the shared 0.23 uA per square
xn_baseb nbase nin VSS VSS sg13_lv_nmos w=2u l=2u m=29  ; 29 units, 13.2 uA base
xn_baset pg vcn nbase VSS sg13_lv_nmos w=4u l=2u m=29  ; cascode of xn_baseb, same density
xn_leg0b nleg0 nin VSS VSS sg13_lv_nmos w=2u l=2u m=1  ; 1 unit, 0.45 uA trim step
xn_leg0t trim0 vcn nleg0 VSS sg13_lv_nmos w=4u l=2u m=1  ; cascode of xn_leg0b, same density
xn_leg1b nleg1 nin VSS VSS sg13_lv_nmos w=2u l=2u m=2  ; 2 units, 0.9 uA trim step
xn_leg1t trim1 vcn nleg1 VSS sg13_lv_nmos w=4u l=2u m=2  ; cascode of xn_leg1b, same density
xp_trim0 pg t0 trim0 VDD sg13_lv_pmos w=2u l=0.13u  ; switch only, carries one unit
xp_trim1 pg t1 trim1 VDD sg13_lv_pmos w=2u l=0.13u  ; matches xp_trim0, carries two units

* PMOS MIRROR
xp_diob pdio pg VDD VDD sg13_lv_pmos w=2.5u l=0.5u m=5  ; 5 units, 13.2 to 14.5 uA diode
xp_diot pg vcp pdio VDD sg13_lv_pmos w=8u l=0.2u m=5  ; cascode, same density as xp_srct
xp_legb pleg pg VDD VDD sg13_lv_pmos w=2.5u l=0.5u m=5  ; matches xp_diob, feeds the NMOS side
xp_legt ng vcp pleg VDD sg13_lv_pmos w=8u l=0.2u m=5  ; matches xp_diot
xp_srcb psrc pg VDD VDD sg13_lv_pmos w=2.5u l=0.5u m=30  ; six times xp_diob, 79 to 87 uA for the detector gain
xp_srct pcas vcp psrc VDD sg13_lv_pmos w=240u l=0.2u ng=60  ; six times xp_diot

* NMOS MIRROR
xn_diot ng vcn ndio VSS sg13_lv_nmos w=16u l=0.5u m=2  ; cascode at the shared 0.25 uA per square
xn_diob ndio ng VSS VSS sg13_lv_nmos w=2u l=0.5u m=2  ; 2 units, a sixth of xn_sinkb
xn_sinkt ncas vcn nsink VSS sg13_lv_nmos w=16u l=0.5u m=12  ; six times xn_diot
xn_sinkb nsink ng VSS VSS sg13_lv_nmos w=2u l=0.5u m=12  ; same drain voltage as the diode bottom

* STEERING
* the idle current runs to idle, which the follower holds at the output, so the cascode drains never jump
xp_up out upb pcas VDD sg13_lv_pmos w=3u l=0.13u  ; small, because its channel charge at each edge moves with vctrl
xp_upd idle up pcas VDD sg13_lv_pmos w=3u l=0.13u  ; matches xp_up
xn_dn out dn ncas VSS sg13_lv_nmos w=1.5u l=0.13u  ; half of xp_up for NMOS mobility
xn_dnd idle dnb ncas VSS sg13_lv_nmos w=1.5u l=0.13u  ; matches xn_dn
xfollow VDD VSS vcp vcn out idle pump_follower
cwire out VSS 10f  ; estimate, route to the filter

* ACQUISITION BOOST
* While fast is high, three times the output current is steered to boost, the filter's C1 node, so that the loop's
* integral path runs four times as fast and the slow tail of acquisition, R1 C1, shortens to a quarter. The
* proportional path through R1 is unchanged. The logic holds fast low once the loop is locked.
xp_fastb fastb fast VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; small, fast changes twice an acquisition
xn_fastb fastb fast VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; small, fast changes twice an acquisition
* the boost mirrors take the pump's own gates through pass gates and are held off at the rails otherwise; a
* switch in their sources would drop tens of mV, which these low-overdrive mirrors cannot spare
xp_bpassp pg fastb bpg VDD sg13_lv_pmos w=1u l=0.13u  ; pass gate, carries no DC current
xn_bpassp pg fast bpg VSS sg13_lv_nmos w=1u l=0.13u  ; pass gate, with xp_bpassp
xp_bpoff bpg fast VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; small, holds the boost source off
xp_bpassn ng fastb bng VDD sg13_lv_pmos w=1u l=0.13u  ; pass gate, carries no DC current
xn_bpassn ng fast bng VSS sg13_lv_nmos w=1u l=0.13u  ; pass gate, with xp_bpassn
xn_bnoff bng fastb VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; small, holds the boost sink off
xp_bsrcb bpsrc bpg VDD VDD sg13_lv_pmos w=2.5u l=0.5u m=90  ; three times xp_srcb
xp_bsrct bpcas vcp bpsrc VDD sg13_lv_pmos w=240u l=0.2u ng=60 m=3  ; three times xp_srct
* the sink is 34 units against the source's 36, so that the idle difference always flows into the follower's
* strong pull-down; it leaves a few ps of offset during acquisition only
xn_bsinkt bncas vcn bnsink VSS sg13_lv_nmos w=16u l=0.5u m=34  ; 34 of the 36 units that match the source
xn_bsinkb bnsink bng VSS VSS sg13_lv_nmos w=2u l=0.5u m=34  ; as xn_bsinkt
* the boost switches take their gates through gates that fast enables, so that in lock they rest off and the UP
* and DN lines carry only these gates' inputs; their kicks on idle at every edge would reach the output's pulses
xbgate_up VDD VSS up fast bupb pump_nand2  ; low while UP is high with fast
xbgate_upd VDD VSS upb fast bupdb pump_nand2  ; low while UP is low with fast
xbgate_dn VDD VSS dnb fastb bdn pump_nor2  ; high while DN is high with fast
xbgate_dnd VDD VSS dn fastb bdnd pump_nor2  ; high while DN is low with fast
xp_bup boost bupb bpcas VDD sg13_lv_pmos w=9u l=0.13u  ; three times xp_up
xp_bupd idle bupdb bpcas VDD sg13_lv_pmos w=9u l=0.13u  ; matches xp_bup
xn_bdn boost bdn bncas VSS sg13_lv_nmos w=4.5u l=0.13u  ; three times xn_dn
xn_bdnd idle bdnd bncas VSS sg13_lv_nmos w=4.5u l=0.13u  ; matches xn_bdn
* With fast low the boost cascodes' drains are parked near vmid: left floating, the off mirrors lift bpcas to the
* rail and pull bncas to ground, and the 0.7 V then across the off boost switches leaked 4.6 nA into C1 at ff and
* 85 C. They park on vpark, which follows vmid through an RC of 0.6 us: parked on vmid itself, the charge coupled
* into the large cascodes' drains in the first ns of the run (bpcas moved 0.15 V) reached vmid and the varactor
* ladder, and the oscillator drifted 0.675 MHz from 10 to 40 ns at fast.
xn_bppark bpcas fastb vpark VSS sg13_lv_nmos w=0.5u l=0.13u  ; small, sinks only the off mirror's leakage
xn_bnpark bncas fastb vpark VSS sg13_lv_nmos w=0.5u l=0.13u  ; as xn_bppark, for the sink's cascode
xr_park vpark vmid VSS rhigh w=0.5u l=36u  ; 117 kohm, 24 mV at the 0.2 uA of off-mirror leakage at ff and 85 C
xc_park vpark VSS cap_cmim w=58u l=58u  ; 5 pF, holds the coupled charge off vmid and its 18 pF
cwire_boost boost VSS 20f  ; estimate, route to C1
.ends

.subckt pump_follower VDD VSS vcp vcn in y
* INPUT PAIRS
* The output runs 0.40 to 0.80 V, so a PMOS pair covers the bottom of the range and an NMOS pair the top. The NMOS
* pair's drains sit near VDD and fold through PMOS cascodes into the PMOS pair's mirror, so both add at x.
xp_tail ps vcp VDD VDD sg13_lv_pmos w=3u l=2u m=2  ; 4 uA, mirrors the 2 uA vcp diode
xp_fb pa y ps VDD sg13_lv_pmos w=20u l=1u  ; weak inversion for headroom, large for offset
xp_in x in ps VDD sg13_lv_pmos w=20u l=1u  ; matches xp_fb
xn_tail ns vcn VSS VSS sg13_lv_nmos w=2u l=2u m=2  ; 4 uA, mirrors the 2 uA vcn diode
xn_fb fa y ns VSS sg13_lv_nmos w=20u l=1u  ; weak inversion for headroom, large for offset
xn_in fx in ns VSS sg13_lv_nmos w=20u l=1u  ; matches xn_fb
xp_topa fa vcp VDD VDD sg13_lv_pmos w=3u l=2u m=3  ; 6 uA, keeps its cascode on with the whole tail on one side
xp_topx fx vcp VDD VDD sg13_lv_pmos w=3u l=2u m=3  ; matches xp_topa
xp_casa pa vcb fa VDD sg13_lv_pmos w=8u l=0.5u  ; folds the NMOS pair into the mirror
xp_casx x vcb fx VDD sg13_lv_pmos w=8u l=0.5u  ; matches xp_casa
xn_loada pa pa VSS VSS sg13_lv_nmos w=4u l=2u  ; long, low offset
xn_loadx x pa VSS VSS sg13_lv_nmos w=4u l=2u  ; matches xn_loada

* CASCODE GATE
xn_cbias vcb vcn VSS VSS sg13_lv_nmos w=2u l=2u  ; 2 uA
xp_cbias vcb vcb VDD VDD sg13_lv_pmos w=1u l=6u  ; long, puts vcb near 0.25 V and the folding nodes 0.4 V under VDD

* OUTPUT STAGE
* class A, so it sources at most 16 uA, against a few uA of idle current difference between the two sources
xn_out y x VSS VSS sg13_lv_nmos w=4u l=0.5u  ; 16 uA, the pull-down
xp_out y vcp VDD VDD sg13_lv_pmos w=3u l=2u m=8  ; 16 uA, headroom to 0.8 V at 1.14 V
xr_zero x xz VSS rppd w=1u l=15u  ; 4 kohm, near 1/gm of xn_out, moves the Miller zero off the right half plane
xc_miller xz y cap_cmim w=26u l=26u  ; 1 pF, the dominant pole
xc_hold y VSS cap_cmim w=26u l=26u  ; 1 pF, takes the charge of the steering edges
.ends

.subckt pump_nand2 VDD VSS a b y
xp_a y a VDD VDD sg13_lv_pmos w=1.5u l=0.13u  ; drives a 9 um switch gate in about 20 ps
xp_b y b VDD VDD sg13_lv_pmos w=1.5u l=0.13u  ; as xp_a
xn_a y a mid VSS sg13_lv_nmos w=1.5u l=0.13u  ; two in series, so as wide as the PMOS
xn_b mid b VSS VSS sg13_lv_nmos w=1.5u l=0.13u  ; as xn_a
.ends

.subckt pump_nor2 VDD VSS a b y
xp_a mid a VDD VDD sg13_lv_pmos w=2u l=0.13u  ; two in series, drive a 4.5 um switch gate in about 20 ps
xp_b y b mid VDD sg13_lv_pmos w=2u l=0.13u  ; as xp_a
xn_a y a VSS VSS sg13_lv_nmos w=0.7u l=0.13u  ; pulls down a 4.5 um switch gate
xn_b y b VSS VSS sg13_lv_nmos w=0.7u l=0.13u  ; as xn_a
.ends
