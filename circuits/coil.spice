.subckt coil p n ct
* The kit has no inductor, so this pi model stands in for the drawn coil. It gives
* 0.997 nH and Q 10.0 across p and n at 6 GHz in an AC run. The substrate returns to
* node 0, which is VSS in every deck, because the cell has no VSS pin.

* WINDING HALVES
lp p p_mid 0.49n
rp p_mid ct 1.78
ln n n_mid 0.49n
rn n_mid ct 1.78

* INTERWINDING CAPACITANCE
cw p n 5f

* OXIDE AND SUBSTRATE
cox_p p sub_p 16f
cox_n n sub_n 16f
rsub_p sub_p 0 300
rsub_n sub_n 0 300
csub_p sub_p 0 10f
csub_n sub_n 0 10f
.ends coil
