* Loop model views fitted at tt, written by `python3 -m benches.loop fit` from the transistor runs of the model bench; regenerate it after a circuit change.
.param b0=0
.param b1=0
.param b2=1
.param bias_delay=7.603997395e-07
.param c_vctrl=7.876368809e-13
.param f0=1
.param f1=0
.param f2=1
.param fb_in_delay=2.677228527e-11
.param fb_rise=8.080941273e-11
.param hold=0
.param i_dn=6.278659987e-05
.param i_off=-1.315361457e-06
.param i_up=8.147641052e-05
.param osc_f0_0=5499536921
.param osc_f0_1=5599879882
.param osc_f0_2=5708366708
.param osc_f0_3=5815495155
.param osc_f0_4=5934733595
.param osc_f0_5=6047860721
.param osc_f0_6=6168995987
.param osc_f0_7=6290386879
.param osc_k1_0=364937998.4
.param osc_k1_1=381934275.3
.param osc_k1_2=393202867
.param osc_k1_3=407691632.8
.param osc_k1_4=418662170.1
.param osc_k1_5=429905216.4
.param osc_k1_6=447134288
.param osc_k1_7=460975055.6
.param osc_k2_0=-18502375.61
.param osc_k2_1=-27134650.63
.param osc_k2_2=-23540623.02
.param osc_k2_3=-32151388.6
.param osc_k2_4=-25568600.49
.param osc_k2_5=-30348962.75
.param osc_k2_6=-16657458.99
.param osc_k2_7=-18877552.63
.param osc_k3_0=-310358466
.param osc_k3_1=-384493593.4
.param osc_k3_2=-407013851.3
.param osc_k3_3=-469419920.2
.param osc_k3_4=-511878219.4
.param osc_k3_5=-521663159.3
.param osc_k3_6=-594939907.1
.param osc_k3_7=-562536282
.param osc_v0=0.6
.param period=5e-09
.param pump_edge=3e-11
.param pump_en=1
.param pump_units=31
.param ref_delay=2.8e-09
.param ref_in_delay=1e-12
.param release=3e-09
.param release_delay=1e-12
.param reset_pulse=1.561338901e-10
.param s0=1
.param s1=0
.param t0=1
.param t1=0
.param tstep=3.305785124e-12
.param tstop=6.03e-07
.param vctrl=0.5767683498
.param vmid=0.59728
.param window=4e-10
