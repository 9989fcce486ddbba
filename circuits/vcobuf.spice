* Junction areas and perimeters are left at 0 so that the kit model computes them.
.subckt vcobuf VDDC VDD VSS en ib inp inn outp outn

* TAIL REFERENCE
* Thick oxide throughout, because ib rises to the bias PMOS level while en is low.
xref ib ib ns VSS sg13_hv_nmos w=2u l=1u               ; 20 uA unit diode for ib
xtail emit ib ns VSS sg13_hv_nmos w=2u l=1u m=71       ; 1.5 mA with the bias divider
xoff ns en VSS VSS sg13_hv_nmos w=300u l=0.45u ng=15   ; wide, small drop at 1.5 mA

* INPUT BIAS
* The bases sit 0.45 V below VDDC. That keeps Vce under 1.5 V at the fast corner while
* the conducting side's collector-base junction stays under 0.45 V forward at full swing.
xr1 VDDC vb VSS rppd w=0.5u l=43.02u  ; 22 kohm, bases 0.45 V below VDDC
xr2 vb ns VSS rppd w=0.5u l=196.87u   ; 100 kohm, about 20 uA in the divider
xrbp vb bp VSS rppd w=0.5u l=38.22u   ; 20 kohm, 70x xccp reactance at 6 GHz
xrbn vb bn VSS rppd w=0.5u l=38.22u   ; matches xrbp
xccp inp bp cap_cmim w=8u l=8u        ; 96 fF, light load on the tank
xccn inn bn cap_cmim w=8u l=8u        ; matches xccp

* PAIR AND LOADS
xq1 outn bp emit VSS npn13G2 Nx=2     ; Nx=2 for the 1.5 mA tail
xq2 outp bn emit VSS npn13G2 Nx=2     ; matches xq1
xrlp VDDC outp VSS rppd w=2u l=1.45u  ; 220 ohm, 0.33 V swing at 1.5 mA
xrln VDDC outn VSS rppd w=2u l=1.45u  ; matches xrlp

* WIRE LOADS
cwp outp VSS 10f   ; estimate, route to prescaler and output buffer
cwn outn VSS 10f   ; estimate, route to prescaler and output buffer
.ends vcobuf
