bias block alone, with a diode load on each reference output

vddc VDDC 0 {vdd_cml}
vdd VDD 0 {vdd}
v_en en_src 0 {vdd}
r_en en_src en 1k

xbias VDDC VDD 0 en vmid icp ivco ibuf ipsc ic2c iob bias
xicp icp icp 0 0 sg13_hv_nmos w=20u l=1u
xivco ivco ivco 0 0 sg13_hv_nmos w=20u l=1u
xibuf ibuf ibuf 0 0 sg13_hv_nmos w=20u l=1u
xipsc ipsc ipsc 0 0 sg13_hv_nmos w=20u l=1u
xic2c ic2c ic2c 0 0 sg13_hv_nmos w=20u l=1u
xiob iob iob 0 0 sg13_hv_nmos w=20u l=1u
.end
