* Loop model views fitted at tt, written by `python3 -m benches.model fit` from the transistor runs of the model bench; regenerate it after a circuit change.
.param b0=0
.param b1=0
.param b2=1
.param b_dn=0.0007639909029
.param b_off=2.620377131e-06
.param b_up=0.0007931981734
.param bias_delay=1.56589978e-06
.param c_vctrl=7.699695853e-13
.param f0=1
.param f1=0
.param f2=1
.param fb_in_delay=1e-12
.param fb_rise=8.112024784e-11
.param hold=0
.param i_dn=0.0002013866735
.param i_mid=-1.294333921e-06
.param i_off=3.096234597e-06
.param i_up=0.0001799578305
.param logic_arm=0
.param logic_delay=3e-10
.param logic_sync=0
.param mid_reach=5e-11
.param osc_f0_0=5475465984
.param osc_f0_1=5565096088
.param osc_f0_2=5663184810
.param osc_f0_3=5761395690
.param osc_f0_4=5878238027
.param osc_f0_5=5994859375
.param osc_f0_6=6130644522
.param osc_f0_7=6273910133
.param osc_k1_0=473975448.7
.param osc_k1_1=473975448.7
.param osc_k1_2=473975448.7
.param osc_k1_3=487052256.4
.param osc_k1_4=473975448.7
.param osc_k1_5=453419852.4
.param osc_k1_6=425763335.4
.param osc_k1_7=473975448.7
.param osc_k2_0=24083151.36
.param osc_k2_1=24083151.36
.param osc_k2_2=24083151.36
.param osc_k2_3=-99694.25126
.param osc_k2_4=24083151.36
.param osc_k2_5=28335588.45
.param osc_k2_6=-9141267.344
.param osc_k2_7=24083151.36
.param osc_k3_0=-556479016.2
.param osc_k3_1=-556479016.2
.param osc_k3_2=-556479016.2
.param osc_k3_3=-588612202.9
.param osc_k3_4=-556479016.2
.param osc_k3_5=-462534122.1
.param osc_k3_6=-314804590.6
.param osc_k3_7=-556479016.2
.param osc_v0=0.6
.param period=5e-09
.param pump_edge=3e-11
.param pump_en=1
.param pump_units=30
.param ref_delay=2.8e-09
.param ref_in_delay=4.747563512e-11
.param ref_shift=0
.param ref_switch=0
.param release_delay=1e-12
.param reset_pulse=2.577844671e-10
.param run_rise=3e-09
.param s0=1
.param s1=0
.param t0=0
.param t1=1
.param tstep=3.305785124e-12
.param tstop=6.03e-07
.param vctrl=0.6993078178
.param vmid=0.598095
.param window=4.389756351e-10
