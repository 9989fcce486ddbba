* The oscillator view follows the transistors' start at wake: after each enable that ends a standby, wake_drift moves
* the view by the drift that the oscillator showed on transistors with vctrl held, in volts of frequency (1 GHz a
* volt). The standby node comes from benches/standby_droop.spice, which also reads the power-up before the first
* enable as standby, so only a standby after the loop has run wakes the table. age counts microseconds from the
* enable on 1 pF and is cleared in standby, where the view rests at 0. The table holds its last value beyond the
* transistor run. The sources take no comparison: with one, the relock case stopped on a time step too small where
* the cold start enabled the oscillator (slow, 85 C).
bran 0 ran I = 1m * v(run) / {vdd} * (1 - v(ran))
cran ran 0 1p
bwoke 0 woke I = 1m * v(standby) * v(ran) * (1 - v(woke))
cwoke woke 0 1p
bage 0 age I = 1u * (1 - v(standby)) - 1m * v(standby) * v(age)
cage age 0 1p
bwake_drift wake_drift 0 V = v(woke) * (1 - v(standby)) * pwl(v(age), 0, {wake_drift_0}, {wake_age_1}, {wake_drift_1},
+ {wake_age_2}, {wake_drift_2}, {wake_age_3}, {wake_drift_3}, {wake_age_4}, {wake_drift_4},
+ {wake_age_5}, {wake_drift_5}, {wake_age_6}, {wake_drift_6}, {wake_age_7}, {wake_drift_7},
+ {wake_age_8}, {wake_drift_8}, {wake_age_9}, {wake_drift_9}, {wake_age_10}, {wake_drift_10},
+ {wake_age_11}, {wake_drift_11}, {wake_age_12}, {wake_drift_12}, {wake_age_13}, {wake_drift_13},
+ {wake_age_14}, {wake_drift_14}, {wake_age_15}, {wake_drift_15}, 1e6, {wake_drift_15})
.ic v(ran)=0 v(woke)=0 v(age)=0
