* Loop model views fitted at tt, written by `python3 -m benches.model fit` from the transistor runs of the model bench; regenerate it after a circuit change.
.param b0=0
.param b1=0
.param b2=1
.param b_dn=0.0001675964434
.param b_off=-1.072786124e-05
.param b_up=0.0002768236018
.param bias_delay=1.095076271e-06
.param c_vctrl=6.662622148e-13
.param f0=1
.param f1=0
.param f2=1
.param fb_in_delay=7.678555695e-11
.param fb_rise=8.112083422e-11
.param hold=0
.param i_dn=7.67256114e-05
.param i_off=-1.53961109e-06
.param i_up=8.446165007e-05
.param osc_f0_0=5477862626
.param osc_f0_1=5569091025
.param osc_f0_2=5667652712
.param osc_f0_3=5765276414
.param osc_f0_4=5878144439
.param osc_f0_5=5988771132
.param osc_f0_6=6115533470
.param osc_f0_7=6249116258
.param osc_k1_0=487176715.5
.param osc_k1_1=487176715.5
.param osc_k1_2=487176715.5
.param osc_k1_3=484975345.7
.param osc_k1_4=487176715.5
.param osc_k1_5=479536058.2
.param osc_k1_6=453003860.1
.param osc_k1_7=487176715.5
.param osc_k2_0=71261833.49
.param osc_k2_1=71261833.49
.param osc_k2_2=71261833.49
.param osc_k2_3=43003918.13
.param osc_k2_4=71261833.49
.param osc_k2_5=97674837.18
.param osc_k2_6=108593022.7
.param osc_k2_7=71261833.49
.param osc_k3_0=-756261113
.param osc_k3_1=-756261113
.param osc_k3_2=-756261113
.param osc_k3_3=-728782462.6
.param osc_k3_4=-756261113
.param osc_k3_5=-737917380.2
.param osc_k3_6=-607083313.4
.param osc_k3_7=-756261113
.param osc_v0=0.6
.param period=5e-09
.param pump_edge=3e-11
.param pump_en=1
.param pump_units=31
.param ref_delay=2.8e-09
.param ref_in_delay=1e-12
.param release=3e-09
.param release_delay=1e-12
.param reset_pulse=2.503179805e-10
.param s0=1
.param s1=0
.param t0=1
.param t1=0
.param tstep=3.305785124e-12
.param tstop=6.03e-07
.param vctrl=0.6962061559
.param vmid=0.598116
.param window=4.68285557e-10
