* Junction areas are left at 0 so that the kit models compute them.

* CML latch, transparent while ck is high; the clock pairs of every latch share one tail
.subckt prescaler_latch d dn q qn ck ckn tail VDDC VSS
xtrack nd ck tail VSS npn13G2 Nx=1
xhold nh ckn tail VSS npn13G2 Nx=1
xdp qn d nd VSS npn13G2 Nx=1
xdn q dn nd VSS npn13G2 Nx=1
xhp qn q nh VSS npn13G2 Nx=1
xhn q qn nh VSS npn13G2 Nx=1
xrp q VDDC VSS rppd w=1u l=4.4u
xrn qn VDDC VSS rppd w=1u l=4.4u
.ends prescaler_latch

* CML latch whose input is OR(a, b) against ref, merged into its data pair; q = NOR(a, b)
.subckt prescaler_norlatch a b ref q qn ck ckn tail VDDC VSS
xtrack nd ck tail VSS npn13G2 Nx=1
xhold nh ckn tail VSS npn13G2 Nx=1
xda q a nd VSS npn13G2 Nx=1
xdb q b nd VSS npn13G2 Nx=1
xdr qn ref nd VSS npn13G2 Nx=1
xhp qn q nh VSS npn13G2 Nx=1
xhn q qn nh VSS npn13G2 Nx=1
xrp q VDDC VSS rppd w=1u l=4.4u
xrn qn VDDC VSS rppd w=1u l=4.4u
.ends prescaler_norlatch

.subckt prescaler VDDC VDD VSS en ib inp inn mc rst outp outn

* POWER DOWN
* Every tail, the reference and the clock bias return through this footer, so en=0 leaves no
* path for ib. Its drop is common to all of them and costs no headroom.
xfooter vssx en VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10

* REFERENCE
xqref ib ib eref VSS npn13G2 Nx=1
xrref eref vssx VSS rppd w=0.5u l=19.18u

* CLOCK INPUT
* AC coupled, biased two diode drops above vssx
xcbias VDDC vcb VSS rppd w=0.5u l=42.53u
xdb1 vcb vcb vmid VSS npn13G2 Nx=1
xdb2 vmid vmid vssx VSS npn13G2 Nx=1
xcp inp ckp cap_cmim w=11.5u l=11.5u
xcn inn ckn cap_cmim w=11.5u l=11.5u
xrbp ckp vcb VSS rppd w=0.5u l=19.18u
xrbn ckn vcb VSS rppd w=0.5u l=19.18u

* DIVIDER CORE
* States q1 q2 q3: 000 100 110 010 with mc=0, 000 100 110 011 001 with mc=1. The output is q1.
xtail ctail ib etail VSS npn13G2 Nx=4
xrtail etail vssx VSS rppd w=4u l=0.71u
xm1 q2 q3 vrefc m1 m1n ckn ckp ctail VDDC VSS prescaler_norlatch
xs1 m1 m1n q1 q1n ckp ckn ctail VDDC VSS prescaler_latch
xm2 q1 q1n m2 m2n ckn ckp ctail VDDC VSS prescaler_latch
xs2 m2 m2n q2 q2n ckp ckn ctail VDDC VSS prescaler_latch
xm3 q2n mcrn vrefc m3 m3n ckn ckp ctail VDDC VSS prescaler_norlatch
xs3 m3 m3n q3 q3n ckp ckn ctail VDDC VSS prescaler_latch

* GATE REFERENCES AND RESET
* vrefc sits at mid swing between q3 and q3n and feeds both gates; rst pulls it low, which forces
* them and flushes the core to 000. vref, at mid swing between q2 and q2n, serves the retiming
* latch only. Keep rst off vref: with mc high in reset, a pulled-down vref left about 1.6 V across
* the retiming latch's off side at fast.
xvrp q2 vref VSS rppd w=0.5u l=19.18u
xvrn q2n vref VSS rppd w=0.5u l=19.18u
xvcp q3 vrefc VSS rppd w=0.5u l=19.18u   ; a divider of its own, so rst leaves vref alone
xvcn q3n vrefc VSS rppd w=0.5u l=19.18u
xrst vrefc rst vssx VSS sg13_hv_nmos w=2u l=0.45u

* OUTPUT FOLLOWERS
* A diode below each follower brings outp and outn two base-emitter drops below q1, the level the
* converter's NMOS pair needs; ep and epn clock the retiming flip-flop. Plain resistors load the
* followers, about 80 uA at slow and 110 uA at fast.
xefp VDDC q1 ep VSS npn13G2 Nx=1
xefn VDDC q1n epn VSS npn13G2 Nx=1
xshp ep ep outp VSS npn13G2 Nx=1
xshn epn epn outn VSS npn13G2 Nx=1
xrfp outp vssx VSS rppd w=1u l=30u
xrfn outn vssx VSS rppd w=1u l=30u

* MODE SHIFTER
* Single ended against vref: mc=1 pulls mcs about 0.4 V below VDDC at slow and -20 C. The
* shifter has its own footer: returned to vssx, its current lifted vssx by 16 mV and with it
* pclk's low level.
xmcs mcs mc nmcs VSS sg13_hv_nmos w=10u l=0.45u
xrmcs nmcs nmcsf VSS rppd w=1u l=2u   ; 7.5 um left mcs 40 mV under vref at slow and -20 C
xrmcl mcs VDDC VSS rppd w=1u l=12.5u   ; lower load for a faster rise of mcs
xmcsf nmcsf en VSS VSS sg13_hv_nmos w=10u l=0.45u   ; as wide as the shifter

* MODE RETIMING
* Clocked by the rising edge of q1, the output edge. The mode is read at the second and third
* input edges after it, so mc from the counters has a whole output period to arrive.
xrrt rtail vssx VSS rppd w=1u l=27u   ; tail set by VDDC less two Vbe, 100 to 130 uA
xrm mcs vref rm rmn epn ep rtail VDDC VSS prescaler_rnorlatch
xrs rm rmn mcr mcrn ep epn rtail VDDC VSS prescaler_rlatch
.ends prescaler

* RETIMING LATCHES
* at the output rate, so a quarter of the core current
.subckt prescaler_rlatch d dn q qn ck ckn tail VDDC VSS
xtrack nd ck tail VSS npn13G2 Nx=1
xhold nh ckn tail VSS npn13G2 Nx=1
xdp qn d nd VSS npn13G2 Nx=1
xdn q dn nd VSS npn13G2 Nx=1
xhp qn q nh VSS npn13G2 Nx=1
xhn q qn nh VSS npn13G2 Nx=1
xrp q VDDC VSS rppd w=1u l=19.18u
xrn qn VDDC VSS rppd w=1u l=19.18u
.ends prescaler_rlatch

.subckt prescaler_rnorlatch a ref q qn ck ckn tail VDDC VSS
xtrack nd ck tail VSS npn13G2 Nx=1
xhold nh ckn tail VSS npn13G2 Nx=1
xda q a nd VSS npn13G2 Nx=1
xdr qn ref nd VSS npn13G2 Nx=1
xhp qn q nh VSS npn13G2 Nx=1
xhn q qn nh VSS npn13G2 Nx=1
xrp q VDDC VSS rppd w=1u l=19.18u
xrn qn VDDC VSS rppd w=1u l=19.18u
.ends prescaler_rnorlatch
