* The held filter is moved by the droop that 200 us of standby gives on transistors, within the shorter standby of
* the run. The standby is told from start-up by preset, which is low in standby and high before the search.
bstandby standby 0 V = (v(hold) > {vdd/2}) * (v(preset) < {vdd/2}) * (v(osc_en) < {vdd/2})
bentry track 0 V = 1 - v(standby)
etrack zero_copy 0 xs.xfilter.zero 0 1
strack zero_copy held track 0 droop_track
cheld held 0 1p
bdroop 0 xs.xfilter.zero I = 1m * v(standby) * (v(held) + {droop_v} - v(xs.xfilter.zero))
.model droop_track sw(vt=0.5 vh=0.1 ron=1k roff=1e12)
