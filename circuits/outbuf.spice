* Junction areas are left at 0 so that the kit models compute them.
.subckt outbuf VDDC VDD VSS en ib inp inn outp outn

* REFERENCE
* Every mirror source returns through one switch, so en low opens the ib path and all tails
* together. en drives it straight from the 1.2 V domain because its source sits at VSS.
xswitch common en VSS VSS sg13_hv_nmos w=800u l=0.45u ng=80  $ about 50 mV drop at 8 mA, keeps tail headroom at slow
xref ib ib common VSS sg13_hv_nmos w=4u l=0.5u              $ 4 um finger, the unit for every tail

* PRE-DRIVER
* Input common mode is near 2.1 V, so the collectors stay near VDDC and the level shift follows.
xq1p pren inp tail1 VSS npn13G2 Nx=2                        $ 0.35 mA per side, small for a light load on the oscillator buffer
xq1n prep inn tail1 VSS npn13G2 Nx=2                        $ matches xq1p
xr1p VDDC pren VSS rppd w=2u l=2.83u                        $ 400 ohm, 0.28 V swing keeps Vbc of xq1p under 0.2 V
xr1n VDDC prep VSS rppd w=2u l=2.83u                        $ matches xr1p
xtail1 tail1 ib common VSS sg13_hv_nmos w=120u l=0.5u ng=30  $ 30 units, about 0.7 mA while switching
cwpre1 pren VSS 10f                                         $ wire load estimate, pre-driver to follower
cwpre2 prep VSS 10f                                         $ wire load estimate, pre-driver to follower

* LEVEL SHIFT
xq2p VDDC prep drvp VSS npn13G2 Nx=2                        $ low current density keeps Vbe, and so Vce of xq3 at fast, low
xq2n VDDC pren drvn VSS npn13G2 Nx=2                        $ matches xq2p
xsinkp drvp ib common VSS sg13_hv_nmos w=48u l=0.5u ng=12  $ 12 units, 0.3 mA, the follower bandwidth sets the swing at slow
xsinkn drvn ib common VSS sg13_hv_nmos w=48u l=0.5u ng=12  $ matches xsinkp
cwdrv1 drvp VSS 15f                                         $ wire load estimate, follower to output pair
cwdrv2 drvn VSS 15f                                         $ wire load estimate, follower to output pair

* OUTPUT STAGE
xq3p outn drvp tail3 VSS npn13G2 Nx=6                       $ 6.8 mA peak, Nx=6 keeps both the swing at slow and Vce at fast in range
xq3n outp drvn tail3 VSS npn13G2 Nx=6                       $ matches xq3p
xr3p VDDC outn VSS rppd w=4u l=2.04u                        $ 150 ohm, 4 um wide for the current
xr3n VDDC outp VSS rppd w=4u l=2.04u                        $ matches xr3p
xtail3 tail3 ib common VSS sg13_hv_nmos w=1320u l=0.5u ng=330  $ 330 units, about 6.8 mA while switching
cwout1 outp VSS 20f                                         $ wire load estimate, output stage to pad
cwout2 outn VSS 20f                                         $ wire load estimate, output stage to pad
.ends
