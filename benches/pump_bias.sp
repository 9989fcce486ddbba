bias block alone: the pump reference current at the corner, with a diode load on each reference output

vddc VDDC 0 {vdd_cml}
vdd VDD 0 {vdd}
v_en en_src 0 {vdd}
r_en en_src en 1k

xbias VDDC VDD 0 en vmid icp ivco ibuf ipsc ic2c iob bias
vicp icp icp_load 0
xicp icp_load icp_load 0 0 sg13_hv_nmos w=20u l=1u
xivco ivco ivco 0 0 sg13_hv_nmos w=20u l=1u
xibuf ibuf ibuf 0 0 sg13_hv_nmos w=20u l=1u
xipsc ipsc ipsc 0 0 sg13_hv_nmos w=20u l=1u
xic2c ic2c ic2c 0 0 sg13_hv_nmos w=20u l=1u
xiob iob iob 0 0 sg13_hv_nmos w=20u l=1u

.control
set num_threads=1
option rshunt=1e12
op
let icp_a = i(vicp)
let vmid_v = v(vmid)
print icp_a
print vmid_v
.endc
.end
