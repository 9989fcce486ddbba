* Loop model views fitted at tt, written by `python3 -m benches.model fit` from the transistor runs of the model bench; regenerate it after a circuit change.
.param b0=0
.param b1=0
.param b2=1
.param b_dn=0.0007640119915
.param b_off=2.646317718e-06
.param b_up=0.0007932426883
.param bias_delay=1.501677492e-06
.param c_vctrl=7.699953677e-13
.param f0=1
.param f1=0
.param f2=1
.param fb_in_delay=1e-12
.param fb_rise=8.112024749e-11
.param hold=0
.param i_dn=0.0002013269044
.param i_mid=-1.342342391e-06
.param i_off=3.098902069e-06
.param i_up=0.0001799658749
.param logic_arm=0
.param logic_delay=3e-10
.param logic_sync=0
.param mid_reach=5e-11
.param osc_f0_0=5475081624
.param osc_f0_1=5564705374
.param osc_f0_2=5662786468
.param osc_f0_3=5760979597
.param osc_f0_4=5877836480
.param osc_f0_5=5994475797
.param osc_f0_6=6130296229
.param osc_f0_7=6273500927
.param osc_k1_0=474139754.5
.param osc_k1_1=474139754.5
.param osc_k1_2=474139754.5
.param osc_k1_3=487147249.1
.param osc_k1_4=474139754.5
.param osc_k1_5=453632431.5
.param osc_k1_6=426105350.2
.param osc_k1_7=474139754.5
.param osc_k2_0=25954514.91
.param osc_k2_1=25954514.91
.param osc_k2_2=25954514.91
.param osc_k2_3=1776310.683
.param osc_k2_4=25954514.91
.param osc_k2_5=30099839.96
.param osc_k2_6=-7957788.958
.param osc_k2_7=25954514.91
.param osc_k3_0=-558578488.4
.param osc_k3_1=-558578488.4
.param osc_k3_2=-558578488.4
.param osc_k3_3=-588934422.5
.param osc_k3_4=-558578488.4
.param osc_k3_5=-465144712.2
.param osc_k3_6=-319273373.5
.param osc_k3_7=-558578488.4
.param osc_v0=0.6
.param period=5e-09
.param pump_edge=3e-11
.param pump_en=1
.param pump_units=30
.param ref_delay=2.8e-09
.param ref_in_delay=4.7656869e-11
.param ref_shift=0
.param ref_switch=0
.param release_delay=1e-12
.param reset_pulse=2.57784475e-10
.param run_rise=3e-09
.param s0=1
.param s1=0
.param t0=0
.param t1=1
.param tstep=3.305785124e-12
.param tstop=6.03e-07
.param vctrl=0.7001050192
.param vmid=0.59898
.param window=4.39156869e-10
