* Loop model views fitted at tt, written by `python3 -m benches.model fit` from the transistor runs of the model bench; regenerate it after a circuit change.
.param b0=0
.param b1=0
.param b2=1
.param b_dn=0.0001743670257
.param b_off=-8.685062447e-06
.param b_up=0.0002750463792
.param bias_delay=1.095100801e-06
.param c_vctrl=6.662423297e-13
.param f0=1
.param f1=0
.param f2=1
.param fb_in_delay=7.678559475e-11
.param fb_rise=8.112046093e-11
.param hold=0
.param i_dn=7.980063204e-05
.param i_off=-1.402035916e-06
.param i_up=8.393792189e-05
.param osc_f0_0=5477863266
.param osc_f0_1=5569091458
.param osc_f0_2=5667650665
.param osc_f0_3=5765278050
.param osc_f0_4=5878142327
.param osc_f0_5=5988762259
.param osc_f0_6=6115211447
.param osc_f0_7=6249117167
.param osc_k1_0=487093774.9
.param osc_k1_1=487093774.9
.param osc_k1_2=487093774.9
.param osc_k1_3=484963343
.param osc_k1_4=487093774.9
.param osc_k1_5=479427781.7
.param osc_k1_6=487093774.9
.param osc_k1_7=487093774.9
.param osc_k2_0=71312875.29
.param osc_k2_1=71312875.29
.param osc_k2_2=71312875.29
.param osc_k2_3=42960642.26
.param osc_k2_4=71312875.29
.param osc_k2_5=97868489.3
.param osc_k2_6=71312875.29
.param osc_k2_7=71312875.29
.param osc_k3_0=-754962551.4
.param osc_k3_1=-754962551.4
.param osc_k3_2=-754962551.4
.param osc_k3_3=-728781717.1
.param osc_k3_4=-754962551.4
.param osc_k3_5=-736163378.5
.param osc_k3_6=-754962551.4
.param osc_k3_7=-754962551.4
.param osc_v0=0.6
.param period=5e-09
.param pump_edge=3e-11
.param pump_en=1
.param pump_units=31
.param ref_delay=2.8e-09
.param ref_in_delay=1e-12
.param release=3e-09
.param release_delay=1e-12
.param reset_pulse=2.555013029e-10
.param s0=1
.param s1=0
.param t0=1
.param t1=0
.param tstep=3.305785124e-12
.param tstop=6.03e-07
.param vctrl=0.6962237933
.param vmid=0.598116
.param window=4.682855947e-10
