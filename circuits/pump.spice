* Junction areas are left at 0 so that the kit model computes them.

.subckt pump VDD VSS en t0 t1 ib up upb dn dnb vmid out fast boost
* ENABLE
* The reference, the cascode bias and both mirrors' gates run whenever the bias block runs, standby included, so
* that wake starts only the steering. en gates the steering switches, the follower and the boost.
xn_cap nin VDD ib VSS sg13_hv_nmos w=80u l=0.45u  ; thick oxide, caps nin below 0.6 V while the bias block starts, as the open ib pin rises to the bias supply
xp_enb enb en VDD VDD sg13_lv_pmos w=2u l=0.13u  ; turns the follower's supply switch on within 0.4 ns, well before the release
xn_enb enb en VSS VSS sg13_lv_nmos w=1u l=0.13u  ; half of xp_enb, balanced edges
xp_enp enp enb VDD VDD sg13_lv_pmos w=2u l=0.13u  ; as xp_enb
xn_enp enp enb VSS VSS sg13_lv_nmos w=1u l=0.13u  ; as xn_enb
* the open output is clamped to vmid when off, so that the filter's hold switch sees at most 0.2 V in standby
xn_clamp out enb vmid VSS sg13_lv_nmos w=0.5u l=0.5u  ; small and long, leaks little while the pump runs
* The follower's output, idle, is parked on vmid through a weak, long device, so that the 5 pF of the follower's
* output take about a microsecond to reach vmid (an estimate from the device's size, not simulated). Parked through
* 0.5 um at 0.13 um they put about 0.3 pC into vmid within a few ns each time the pump turned off, and vmid and the
* varactor ladder rose 1 mV over the next 40 ns (0.95 MHz of drift at tt, loop bench). Not parked at all, idle
* started wherever a deck's operating point left it, and the first cycle after wake missed its charge by 102 %
* (pump bench at tt).
xn_idle idle enb vmid VSS sg13_lv_nmos w=0.15u l=10u  ; weak and long, about a microsecond with the follower's 5 pF by estimate

* CASCODE BIAS
xp_biasn vcn vcp VDD VDD sg13_lv_pmos w=3u l=2u  ; matches xp_biasp, 2 uA to vcn
xn_biasn vcn vcn VSS VSS sg13_lv_nmos w=2u l=2u  ; one square at 2 uA, 8x cascode density
xn_biasp vcp nin VSS VSS sg13_lv_nmos w=2u l=2u m=4  ; 4 units, 1.8 uA for the cascode bias
xp_biasp vcp vcp VDD VDD sg13_lv_pmos w=3u l=2u  ; 2 uA diode, sets the PMOS cascode gates

* REFERENCE AND TRIM
* 22 units take ib, so one unit is 0.45 uA here and 7.3 uA at the output, and the legs sum to 29, 30, 31 or 32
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

* GATE RESERVOIRS
* The output legs start with their gates already biased, but their own channels still draw charge from these nodes
* at wake and from every cascode drain that leaves the rail. Without them pg and ng moved by 25 to 30 mV and vcn by
* 80 mV and took 30 to 200 ns to return, which moved the output currents and the balance of UP and DN through the
* first 20 reference cycles.
xc_pg pg VDD cap_cmim w=182.5u l=182.5u  ; 50 pF, holds the PMOS mirror's gate to VDD
xc_ng ng VSS cap_cmim w=182.5u l=182.5u  ; 50 pF, holds the NMOS mirror's gate to VSS
xc_vcp vcp VDD cap_cmim w=258.1u l=258.1u  ; 100 pF, because the 2 uA diode returns a kick only over microseconds
xc_vcn vcn VSS cap_cmim w=258.1u l=258.1u  ; 100 pF, as xc_vcp

* PMOS MIRROR
xp_diob pdio pg VDD VDD sg13_lv_pmos w=2.5u l=0.5u m=5  ; 5 units, 13.2 to 14.5 uA diode
xp_diot pg vcp pdio VDD sg13_lv_pmos w=8u l=0.2u m=5  ; cascode, same density as xp_srct
xp_legb pleg pg VDD VDD sg13_lv_pmos w=2.5u l=0.5u m=5  ; matches xp_diob, feeds the NMOS side
xp_legt ng vcp pleg VDD sg13_lv_pmos w=8u l=0.2u m=5  ; matches xp_diot
xp_srcb psrc pg VDD VDD sg13_lv_pmos w=2.5u l=0.5u m=80  ; sixteen times xp_diob, 0.21 to 0.23 mA for the detector gain
xp_srct pcas vcp psrc VDD sg13_lv_pmos w=640u l=0.2u ng=160  ; sixteen times xp_diot

* NMOS MIRROR
xn_diot ng vcn ndio VSS sg13_lv_nmos w=16u l=0.5u m=2  ; cascode at the shared 0.25 uA per square
xn_diob ndio ng VSS VSS sg13_lv_nmos w=2u l=0.5u m=2  ; 2 units, a sixteenth of xn_sinkb
xn_sinkt ncas vcn nsink VSS sg13_lv_nmos w=16u l=0.5u m=32  ; sixteen times xn_diot
xn_sinkb nsink ng VSS VSS sg13_lv_nmos w=2u l=0.5u m=32  ; same drain voltage as the diode bottom

* STEERING
* The idle current runs to idle, which the follower holds at the output, so the cascode drains never jump. With en
* low all four switches are off: the mirrors then carry no current while their gates stay at the running bias.
* The UP gates pull down through 3 um and the DN gates pull up through 1.3 um, so that both switches turn on and off
* together and the zero of net charge stays within a few ps of REF over the corners.
xgate_up VDD VSS up enp sup pump_nand2 wn=3u  ; low while UP is high with en
xgate_upd VDD VSS upb enp supd pump_nand2 wn=3u  ; low while UP is low with en
xgate_dn VDD VSS dnb enb sdn pump_nor2 wp=1.3u  ; high while DN is high with en
xgate_dnd VDD VSS dn enb sdnd pump_nor2 wp=1.3u  ; high while DN is low with en
xp_up out sup pcas VDD sg13_lv_pmos w=7.5u l=0.13u  ; small for its channel charge, which moves with vctrl, and as wide as the current needs
xp_upd idle supd pcas VDD sg13_lv_pmos w=7.5u l=0.13u  ; matches xp_up
xn_dn out sdn ncas VSS sg13_lv_nmos w=3.75u l=0.13u  ; half of xp_up for NMOS mobility
xn_dnd idle sdnd ncas VSS sg13_lv_nmos w=3.75u l=0.13u  ; matches xn_dn
xfollow VDD VSS vcp vcn enp enb ng out idle pump_follower
cwire out VSS 10f  ; estimate, route to the filter

* ACQUISITION BOOST
* While fast is high, three times the output current is steered to boost, the filter's C1 node, so that the loop's
* integral path runs four times as fast and the slow tail of acquisition, R1 C1, shortens to a quarter. The
* proportional path through R1 is unchanged. The logic holds fast low once the loop is locked.
xgate_fast VDD VSS fast enp fastb pump_nand2  ; fast counts only with en
xp_fasti fasti fastb VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; small, fast changes twice an acquisition
xn_fasti fasti fastb VSS VSS sg13_lv_nmos w=0.3u l=0.13u  ; small, fast changes twice an acquisition
* the boost mirrors take the pump's own gates through pass gates and are held off at the rails otherwise; a
* switch in their sources would drop tens of mV, which these low-overdrive mirrors cannot spare
xp_bpassp pg fastb bpg VDD sg13_lv_pmos w=1u l=0.13u  ; pass gate, carries no DC current
xn_bpassp pg fasti bpg VSS sg13_lv_nmos w=1u l=0.13u  ; pass gate, with xp_bpassp
xp_bpoff bpg fasti VDD VDD sg13_lv_pmos w=0.5u l=0.13u  ; small, holds the boost source off
xp_bpassn ng fastb bng VDD sg13_lv_pmos w=1u l=0.13u  ; pass gate, carries no DC current
xn_bpassn ng fasti bng VSS sg13_lv_nmos w=1u l=0.13u  ; pass gate, with xp_bpassn
xn_bnoff bng fastb VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; small, holds the boost sink off
xp_bsrcb bpsrc bpg VDD VDD sg13_lv_pmos w=2.5u l=0.5u m=240  ; three times xp_srcb
xp_bsrct bpcas vcp bpsrc VDD sg13_lv_pmos w=640u l=0.2u ng=160 m=3  ; three times xp_srct
* the sink is 91 units against the source's 96, so that the idle difference always flows into the follower's
* strong pull-down; it leaves a few ps of offset during acquisition only
xn_bsinkt bncas vcn bnsink VSS sg13_lv_nmos w=16u l=0.5u m=91  ; 91 of the 96 units that match the source
xn_bsinkb bnsink bng VSS VSS sg13_lv_nmos w=2u l=0.5u m=91  ; as xn_bsinkt
* the boost switches take their gates through gates that fast enables, so that in lock they rest off and the UP
* and DN lines carry only these gates' inputs; their kicks on idle at every edge would reach the output's pulses
xbgate_up VDD VSS up fasti bupb pump_nand2 drive=2  ; low while UP is high with fast
xbgate_upd VDD VSS upb fasti bupdb pump_nand2 drive=2  ; low while UP is low with fast
xbgate_dn VDD VSS dnb fastb bdn pump_nor2 drive=2  ; high while DN is high with fast
xbgate_dnd VDD VSS dn fastb bdnd pump_nor2 drive=2  ; high while DN is low with fast
xp_bup boost bupb bpcas VDD sg13_lv_pmos w=22.5u l=0.13u  ; three times xp_up
xp_bupd idle bupdb bpcas VDD sg13_lv_pmos w=22.5u l=0.13u  ; matches xp_bup
xn_bdn boost bdn bncas VSS sg13_lv_nmos w=11.25u l=0.13u  ; three times xn_dn
xn_bdnd idle bdnd bncas VSS sg13_lv_nmos w=11.25u l=0.13u  ; matches xn_bdn
* With fast low the boost cascodes' drains are parked near vmid: left floating, the off mirrors lift bpcas to the
* rail and pull bncas to ground, and the 0.7 V then across the off boost switches leaked 4.6 nA into C1 at ff and
* 85 C. They park on vpark, which follows vmid through an RC of 0.6 us: parked on vmid itself, the charge coupled
* into the large cascodes' drains in the first ns of the run (bpcas moved 0.15 V) reached vmid and the varactor
* ladder, and the oscillator drifted 0.675 MHz from 10 to 40 ns at fast.
xn_bppark bpcas fastb vpark VSS sg13_lv_nmos w=0.5u l=0.13u  ; small, sinks only the off mirror's leakage
xn_bnpark bncas fastb vpark VSS sg13_lv_nmos w=0.5u l=0.13u  ; as xn_bppark, for the sink's cascode
xr_park vpark vmid VSS rhigh w=0.5u l=36u  ; 117 kohm, 24 mV at 0.2 uA of net off-mirror leakage
xc_park vpark VSS cap_cmim w=58u l=58u  ; 5 pF, holds the coupled charge off vmid and its 18 pF
cwire_boost boost VSS 20f  ; estimate, route to C1
.ends

.subckt pump_follower VDD VSS vcp vcn en enb rest in y
* SUPPLY SWITCHES
* Off while en is low, with x and the mirror's diode parked at rest, the NMOS mirror's diode gate, near their own
* bias, so that the output stage starts from its own bias and its Miller capacitor kicks y as little as it can.
xp_supply fvdd enb VDD VDD sg13_lv_pmos w=160u l=0.13u  ; wide, about 5 mV at the follower's 0.4 mA
xn_supply fvss en VSS VSS sg13_lv_nmos w=80u l=0.13u  ; wide, about 5 mV at the follower's 0.4 mA
xn_rest x enb rest VSS sg13_lv_nmos w=0.5u l=0.13u  ; small, passes no current
xn_resta pa enb rest VSS sg13_lv_nmos w=0.5u l=0.13u  ; as xn_rest

* INPUT PAIRS
* 0.40 to 0.80 V is where the loop lands vctrl, not the output's range. A PMOS pair covers the bottom of it and an
* NMOS pair the top. The NMOS pair's drains sit near VDD and fold through PMOS cascodes into the PMOS pair's mirror,
* so both add at x. Every branch runs at tens of uA so that the stage settles within a few ns of wake, and the pairs
* are no larger than their offset needs, because their gates on the pump output pass the tail nodes' start to the
* filter.
xp_tail ps vcp fvdd VDD sg13_lv_pmos w=3u l=2u m=8  ; 16 uA, mirrors the 2 uA vcp diode
xp_fb pa y ps VDD sg13_lv_pmos w=14u l=0.7u  ; weak inversion for headroom
xp_in x in ps VDD sg13_lv_pmos w=14u l=0.7u  ; matches xp_fb
xn_tail ns vcn fvss VSS sg13_lv_nmos w=2u l=2u m=8  ; 16 uA, mirrors the 2 uA vcn diode
xn_fb fa y ns VSS sg13_lv_nmos w=14u l=0.7u  ; weak inversion for headroom
xn_in fx in ns VSS sg13_lv_nmos w=14u l=0.7u  ; matches xn_fb
xp_topa fa vcp fvdd VDD sg13_lv_pmos w=3u l=2u m=12  ; 24 uA, keeps its cascode on with the whole tail on one side
xp_topx fx vcp fvdd VDD sg13_lv_pmos w=3u l=2u m=12  ; matches xp_topa
xp_casa pa vcb fa VDD sg13_lv_pmos w=8u l=0.5u m=4  ; folds the NMOS pair into the mirror
xp_casx x vcb fx VDD sg13_lv_pmos w=8u l=0.5u m=4  ; matches xp_casa
xn_loada pa pa fvss VSS sg13_lv_nmos w=4u l=2u m=4  ; long, low offset
xn_loadx x pa fvss VSS sg13_lv_nmos w=4u l=2u m=4  ; matches xn_loada

* CASCODE GATE
* 16 uA, because vcb falls from its standby level through this sink alone, and at 2 uA it took 100 ns
xn_cbias vcb vcn fvss VSS sg13_lv_nmos w=2u l=2u m=8  ; 16 uA
xp_cbias vcb vcb fvdd VDD sg13_lv_pmos w=1u l=6u m=8  ; long, puts vcb near 0.25 V and the folding nodes 0.4 V under VDD

* OUTPUT STAGE
* class A, so it sources at most 0.32 mA, against the idle current difference and the sink's whole current
* while UP alone is on
xn_out y x fvss VSS sg13_lv_nmos w=10u l=0.5u m=8  ; 0.32 mA, the pull-down
xp_out y vcp fvdd VDD sg13_lv_pmos w=3u l=2u m=160  ; 0.32 mA, headroom to 0.8 V at 1.14 V
xr_zero x xz VSS rppd w=1u l=1.3u  ; 0.4 kohm, near 1/gm of xn_out, moves the Miller zero off the right half plane
xc_miller xz y cap_cmim w=26u l=26u  ; 1 pF, the dominant pole
xc_hold y VSS cap_cmim w=57.7u l=57.7u  ; 5 pF, takes the charge of the steering edges and of the legs' start
.ends

.subckt pump_nand2 VDD VSS a b y drive=1 wn=1.5u wp=1.5u
xp_a y a VDD VDD sg13_lv_pmos w={wp} l=0.13u m={drive}  ; drives a 9 um switch gate in about 20 ps for each drive
xp_b y b VDD VDD sg13_lv_pmos w={wp} l=0.13u m={drive}  ; as xp_a
xn_a y a mid VSS sg13_lv_nmos w={wn} l=0.13u m={drive}  ; two in series, so as wide as the PMOS
xn_b mid b VSS VSS sg13_lv_nmos w={wn} l=0.13u m={drive}  ; as xn_a
.ends

.subckt pump_nor2 VDD VSS a b y drive=1 wn=0.7u wp=2u
xp_a mid a VDD VDD sg13_lv_pmos w={wp} l=0.13u m={drive}  ; two in series, drive a 4.5 um switch gate in about 20 ps for each drive
xp_b y b mid VDD sg13_lv_pmos w={wp} l=0.13u m={drive}  ; as xp_a
xn_a y a VSS VSS sg13_lv_nmos w={wn} l=0.13u m={drive}  ; pulls down a 4.5 um switch gate
xn_b y b VSS VSS sg13_lv_nmos w={wn} l=0.13u m={drive}  ; as xn_a
.ends
