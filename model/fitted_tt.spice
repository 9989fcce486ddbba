* Loop model views fitted at tt, written by `python3 -m benches.model fit` from the transistor runs of the model bench; regenerate it after a circuit change.
.param b0=0
.param b1=0
.param b2=1
.param bias_delay=1.095080314e-06
.param c_vctrl=6.685253621e-13
.param f0=1
.param f1=0
.param f2=1
.param fb_in_delay=7.67855615e-11
.param fb_rise=8.112113778e-11
.param hold=0
.param i_dn=8.423545736e-05
.param i_off=-1.684608845e-06
.param i_up=9.244723027e-05
.param osc_f0_0=5478750298
.param osc_f0_1=5570174396
.param osc_f0_2=5668872911
.param osc_f0_3=5766531950
.param osc_f0_4=5879210202
.param osc_f0_5=5989457011
.param osc_f0_6=6115254970
.param osc_f0_7=6248350966
.param osc_k1_0=486565436.6
.param osc_k1_1=486565436.6
.param osc_k1_2=486565436.6
.param osc_k1_3=482760080.3
.param osc_k1_4=486565436.6
.param osc_k1_5=481262183
.param osc_k1_6=486565436.6
.param osc_k1_7=486565436.6
.param osc_k2_0=65637671.26
.param osc_k2_1=65637671.26
.param osc_k2_2=65637671.26
.param osc_k2_3=39768462.06
.param osc_k2_4=65637671.26
.param osc_k2_5=91504055.73
.param osc_k2_6=65637671.26
.param osc_k2_7=65637671.26
.param osc_k3_0=-746081082
.param osc_k3_1=-746081082
.param osc_k3_2=-746081082
.param osc_k3_3=-717999862.6
.param osc_k3_4=-746081082
.param osc_k3_5=-736039812.7
.param osc_k3_6=-746081082
.param osc_k3_7=-746081082
.param osc_v0=0.6
.param period=5e-09
.param pump_edge=3e-11
.param pump_en=1
.param pump_units=31
.param ref_delay=2.8e-09
.param ref_in_delay=1e-12
.param release=3e-09
.param release_delay=1e-12
.param reset_pulse=2.440313944e-10
.param s0=1
.param s1=0
.param t0=1
.param t1=0
.param tstep=3.305785124e-12
.param tstop=6.03e-07
.param vctrl=0.6941927683
.param vmid=0.598116
.param window=4e-10
