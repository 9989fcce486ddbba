* Junction areas are left at 0 so that the kit models compute them.
.subckt bias VDDC VDD VSS en vmid icp ivco ibuf ipsc ic2c iob

* LEVEL SHIFTER
* xlsn2 takes en on its source with VDD on its gate, which saves an inverter. en therefore
* sinks the latch current for the short time that the latch flips.
xlsn1 enb_hv en VSS VSS sg13_hv_nmos w=2u l=0.45u          $ overpowers xlsp1 at 1.14 V gate drive
xlsn2 en_hv VDD en VSS sg13_hv_nmos w=2u l=0.45u           $ same as xlsn1
xlsp1 enb_hv en_hv VDDC VDDC sg13_hv_pmos w=0.5u l=1u      $ weak, so the latch flips at slow
xlsp2 en_hv enb_hv VDDC VDDC sg13_hv_pmos w=0.5u l=1u      $ same as xlsp1

* POWER DOWN
xoff pgate en_hv VDDC VDDC sg13_hv_pmos w=2u l=0.45u       $ holds every mirror off against leakage

* START-UP
* While nodea sits below one threshold the kick pushes current into amp. Its drain is en_hv, so
* with en low the same device holds amp at ground and xdrv cannot draw current through xoff.
xkickpull kick VSS VDDC VDDC sg13_hv_pmos w=0.5u l=40u     $ about 0.5 uA, the only start-up current left on
xkicksense kick nodea VSS VSS sg13_hv_nmos w=10u l=1u      $ wide, so nodea at one Vbe pulls kick well below threshold
xkick en_hv kick amp VSS sg13_hv_nmos w=0.5u l=2u          $ charges amp in about 0.2 us without a large overshoot

* BANDGAP CORE
* Both branches carry Vbe/R plus dVbe/R2, so the branch current is Vbg over the rppd of xrctata.
* The PTAT share is set above the flat point on purpose. Vbg then rises with temperature, which
* offsets the rppd corners in icp (slow is hot with high rppd, fast is cold with low rppd) while
* vmid moves by about 1.5 % either way.
xpa pa pgate VDDC VDDC sg13_hv_pmos w=8u l=1u              $ 5 uA unit, wide for 0.3 V of saturation headroom
xpac nodea pcasc pa VDDC sg13_hv_pmos w=8u l=1u            $ cascode, same unit as xpa
xpb pb pgate VDDC VDDC sg13_hv_pmos w=8u l=1u              $ matches xpa
xpbc nodeb pcasc pb VDDC sg13_hv_pmos w=8u l=1u            $ matches xpac
xqa nodea nodea VSS VSS npn13G2 Nx=1                      $ unit emitter
xqb nodeq nodeq VSS VSS npn13G2 Nx=8                      $ emitter ratio 8 for dVbe of 54 mV
xrptat nodeb nodeq VSS rppd w=1u l=110.8u                  $ 28.5 kohm, sets the PTAT share
xrctata nodea VSS VSS rppd w=1u l=868.6u                   $ 223 kohm, Vbg/R gives 5 uA per branch
xrctatb nodeb VSS VSS rppd w=1u l=868.6u                   $ matches xrctata

* ERROR AMPLIFIER
* The amplifier drives the mirror gate through xdrv and xdiode, because its own output cannot reach
* the 1.55 to 1.8 V that the wide mirror devices need. The pair bulks sit at VDDC for more Vsg.
xatail atail pgate VDDC VDDC sg13_hv_pmos w=4u l=1u        $ half unit, 2.5 uA tail
xain ngate nodea atail VDDC sg13_hv_pmos w=16u l=4u         $ input pair, large area because its offset is multiplied into Vbg
xaip amp nodeb atail VDDC sg13_hv_pmos w=16u l=4u           $ matches xain
xaload ngate ngate VSS VSS sg13_hv_nmos w=2u l=2u          $ long for gain and for the ngate copies
xaout amp ngate VSS VSS sg13_hv_nmos w=2u l=2u             $ matches xaload
xdrv pgate amp VSS VSS sg13_hv_nmos w=4u l=1u              $ turns amp into mirror current, about 5 uA
xdiode pgate pgate VDDC VDDC sg13_hv_pmos w=8u l=1u        $ one unit, keeps the pgate pole above the loop crossover
xcomp amp VSS cap_cmim w=40u l=40u                        $ 2.4 pF dominant pole, at least 65 deg of phase margin at every corner
cwgate pgate VSS 30f                                      $ wire load estimate, mirror gate bus along the core

* OUTPUT MIRROR GATE
* The outputs' mirrors take a gate line of their own, a copy of pgate from a second driver and diode on amp. The
* pin of an output floats up to VDDC while the block it feeds is disabled, and at the block's enable the mirror's
* drain falls and kicks its gate by some 55 mV. On pgate that moved the core and vmid's reference with it, and vmid
* rose 0.13 V and took some 450 ns to return (slow, 85 C).
xdrvo pgateo amp VSS VSS sg13_hv_nmos w=4u l=1u            $ matches xdrv, so pgateo sits at pgate
xdiodeo pgateo pgateo VDDC VDDC sg13_hv_pmos w=8u l=1u      $ matches xdiode, restores a kick within some 50 ns
cwgateo pgateo VSS 30f                                    $ wire load estimate, mirror gate bus along the output row

* CASCODE BIAS
* The outputs' cascodes have their own line as well, because an enable pulls it down by up to 0.75 V, which its
* diode restores over some 400 ns. The core's line is not kicked, so it runs at half the current.
xcascd pcasc pcasc VDDC VDDC sg13_hv_pmos w=0.5u l=4u      $ long, puts the mirror drains about 0.3 V below VDDC
xcascs pcasc ngate VSS VSS sg13_hv_nmos w=1u l=2u          $ half of xaload, about 0.65 uA
cwcasc pcasc VSS 30f                                      $ wire load estimate, cascode bus along the core
xcascod pcasco pcasco VDDC VDDC sg13_hv_pmos w=1u l=4u     $ twice xcascd at twice its current, the same level
xcascos pcasco ngate VSS VSS sg13_hv_nmos w=2u l=2u        $ copies xaload, about 1.3 uA
cwcasco pcasco VSS 30f                                    $ wire load estimate, cascode bus along the output row

* VMID
* xreplica and xfollow run at the same current density, so vmid copies vref. xfeed and the
* 1:10 mirror xdrived/xdrive close a local loop that sources mA into the preset load and
* sinks up to about 8 uA.
xpv pv pgate VDDC VDDC sg13_hv_pmos w=8u l=1u              $ one unit, 5 uA into the replica
xpvc vgate pcasc pv VDDC sg13_hv_pmos w=8u l=1u            $ cascode, same unit
xreplica vgate vgate vref VSS sg13_hv_nmos w=5u l=1u       $ 1 uA/um, density shared with xfollow
xrmid vref VSS VSS rppd w=1u l=467.1u                      $ 120 kohm, 5 uA gives 0.6 V
xfollow drive vgate vmid VSS sg13_hv_nmos w=8.5u l=1u      $ carries about 8.5 uA at 1 uA/um
xfeed drive pgate VDDC VDDC sg13_hv_pmos w=12.96u l=1u     $ 8.1 uA, sets the follower gm and so the output resistance; with xdrived's 1.2 uA the follower sits at the replica's density
xdrived drive drive VDDC VDDC sg13_hv_pmos w=1u l=0.5u     $ about 1 uA, the low-impedance node of the local loop
xdrive vmid drive VDDC VDDC sg13_hv_pmos w=10u l=0.5u      $ ten times xdrived, sources the preset charge
xsink vmid ngate VSS VSS sg13_hv_nmos w=18.7u l=2u         $ about 12 uA, sets the sink capability
xcmid vmid VSS cap_cmim w=100u l=100u                     $ 15 pF, keeps the local loop stable with no load
cwvmid vmid VSS 100f                                      $ wire load estimate, vmid route to filter, pump and oscillator

* OUTPUTS
xpicp picp pgate VDDC VDDC sg13_hv_pmos w=16u l=1u         $ two units, 10 uA
xpicpc icp pcasc picp VDDC sg13_hv_pmos w=16u l=1u         $ cascode, same width
xclampicp icp icp VSS VSS sg13_hv_nmos w=2u l=1u           $ off at the pump's 0.27 V, holds icp near 0.9 V when the pump is off
xpvco pvco pgateo VDDC VDDC sg13_hv_pmos w=128u l=1u ng=8   $ sixteen units, 80 uA
xpvcoc ivco pcasco pvco VDDC sg13_hv_pmos w=128u l=1u ng=8  $ cascode, same width
xpbuf pbuf pgateo VDDC VDDC sg13_hv_pmos w=32u l=1u ng=2    $ four units, 20 uA
xpbufc ibuf pcasco pbuf VDDC sg13_hv_pmos w=32u l=1u ng=2   $ cascode, same width
xppsc ppsc pgateo VDDC VDDC sg13_hv_pmos w=32u l=1u ng=2    $ four units, 20 uA
xppscc ipsc pcasco ppsc VDDC sg13_hv_pmos w=32u l=1u ng=2   $ cascode, same width
xpc2c pc2c pgateo VDDC VDDC sg13_hv_pmos w=32u l=1u ng=2    $ four units, 20 uA
xpc2cc ic2c pcasco pc2c VDDC sg13_hv_pmos w=32u l=1u ng=2   $ cascode, same width
xpob pob pgateo VDDC VDDC sg13_hv_pmos w=32u l=1u ng=2      $ four units, 20 uA
xpobc iob pcasco pob VDDC sg13_hv_pmos w=32u l=1u ng=2      $ cascode, same width
.ends
