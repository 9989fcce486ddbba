* Loop model views fitted at tt, written by `python3 -m benches.model fit` from the transistor runs of the model bench; regenerate it after a circuit change.
.param b0=0
.param b1=0
.param b2=1
.param b_dn=0.0007640626011
.param b_off=2.650042997e-06
.param b_up=0.0007931899222
.param bias_delay=1.56589978e-06
.param c_vctrl=7.699573734e-13
.param f0=1
.param f1=0
.param f2=1
.param fb_in_delay=1e-12
.param fb_rise=8.112024749e-11
.param hold=0
.param i_dn=0.0002013968766
.param i_mid=-1.361747611e-06
.param i_off=3.100716775e-06
.param i_up=0.0001799954944
.param logic_arm=0
.param logic_delay=3e-10
.param logic_sync=0
.param mid_reach=5e-11
.param osc_f0_0=5475465755
.param osc_f0_1=5565096133
.param osc_f0_2=5663184204
.param osc_f0_3=5761393065
.param osc_f0_4=5878235845
.param osc_f0_5=5994859764
.param osc_f0_6=6130643808
.param osc_f0_7=6273907722
.param osc_k1_0=473943983.6
.param osc_k1_1=473943983.6
.param osc_k1_2=473943983.6
.param osc_k1_3=487018049.5
.param osc_k1_4=473943983.6
.param osc_k1_5=453422375.3
.param osc_k1_6=425753801.2
.param osc_k1_7=473943983.6
.param osc_k2_0=24078099.44
.param osc_k2_1=24078099.44
.param osc_k2_2=24078099.44
.param osc_k2_3=-72464.04585
.param osc_k2_4=24078099.44
.param osc_k2_5=28292742.24
.param osc_k2_6=-9139371.205
.param osc_k2_7=24078099.44
.param osc_k3_0=-556117537.3
.param osc_k3_1=-556117537.3
.param osc_k3_2=-556117537.3
.param osc_k3_3=-588104600.5
.param osc_k3_4=-556117537.3
.param osc_k3_5=-462725954.6
.param osc_k3_6=-314684468.5
.param osc_k3_7=-556117537.3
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
.param reset_pulse=2.577844459e-10
.param run_rise=3e-09
.param s0=1
.param s1=0
.param t0=0
.param t1=1
.param tstep=3.305785124e-12
.param tstop=6.03e-07
.param vctrl=0.6993186382
.param vmid=0.598095
.param window=4.39156869e-10
