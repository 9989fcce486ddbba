import sys

import numpy as np

from benches.vco import landing_kvco
from snipe import measure, spice

REF_HZ = 200e6
PERIOD_S = 1 / REF_HZ
EDGE_S = 50e-12
TRIM_CODE = 1
VCTRL_V = 0.6
RUN_CYCLES = 40
FOURIER_CYCLES = 20
SEARCH_CYCLES = 12
SEARCH_LAST = 8
MAX_STEP_S = 5e-12
RETRY_STEP_S = 4.5e-12  # trap integration can stall at an edge; a second step size clears it
START_S = 2e-9  # first reference edge, after the drivers settle
PROBE_OFFSET_S = 20e-12
OFFSET_TOLERANCE_C = 5e-18  # net charge per cycle that counts as zero mean current, under 0.1 ps of phase
SEARCH_STEPS = 8


def deck(env, offset_s, cycles, name, max_step_s=MAX_STEP_S):
    """Detector, pump and filter in lock, fb placed offset_s after ref."""
    vdd = env["vdd"]
    stop = START_S + cycles * PERIOD_S
    high = PERIOD_S / 2 - EDGE_S
    t0 = TRIM_CODE & 1
    t1 = (TRIM_CODE >> 1) & 1
    return f"""detector, pump and filter in lock, fb offset {offset_s * 1e12:.3f} ps
{spice.header()}
{spice.cells()}

* DRIVERS
* ideal 50 ps edges through 200 ohm into a two-inverter CMOS driver, as the clock buffers that feed the detector
.subckt pump_bench_driver VDD VSS a y
xp1 mid a VDD VDD sg13_lv_pmos w=2u l=0.13u
xn1 mid a VSS VSS sg13_lv_nmos w=1u l=0.13u
xp2 y mid VDD VDD sg13_lv_pmos w=2u l=0.13u
xn2 y mid VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends

vdd VDD 0 {vdd}
vdrive VDRV 0 {vdd}
vvdc VDDC 0 {env['vdd_cml']}
vref ref_src 0 PULSE(0 {vdd} {START_S} {EDGE_S} {EDGE_S} {high} {PERIOD_S})
vfb fb_src 0 PULSE(0 {vdd} {START_S + offset_s} {EDGE_S} {EDGE_S} {high} {PERIOD_S})
rref ref_src ref_a 200
rfb fb_src fb_a 200
xdref VDRV 0 ref_a ref pump_bench_driver
xdfb VDRV 0 fb_a fb pump_bench_driver

* CONTROLS
* static levels through the output resistance of a logic gate
vhigh high_src 0 {vdd}
vlow low_src 0 0
rrun high_src run 1k
ren high_src en 1k
rt0 {'high_src' if t0 else 'low_src'} t0 1k
rt1 {'high_src' if t1 else 'low_src'} t1 1k
rhold low_src hold 1k
rpreset low_src preset 1k

* BIAS
* the bias block's pump reference and its buffered vmid, with 200 ohm estimated for the buffer output
iicp VDDC icp 10u
vmid mid_src 0 0.6
rmid mid_src vmid 200

* DEVICE UNDER TEST
xpfd VDD 0 ref fb run up upb dn dnb pfd
* lock window inputs on up and dn, estimated from its NOR gate
clockwin_up up 0 4f
clockwin_dn dn 0 4f
xpump VDD 0 en t0 t1 icp up upb dn dnb vmid cpout pump
* pump current into the filter
vsense cpout cpin 0
xfilter VDD 0 hold preset vmid cpin vctrl filter
* oscillator tuning port, its varactors' small-signal load at vctrl 0.6 V
cvaractor vctrl 0 0.6p

.ic v(vctrl)={VCTRL_V} v(xfilter.net)={VCTRL_V} v(xfilter.zero)={VCTRL_V} v(cpout)={VCTRL_V} v(cpin)={VCTRL_V}

* the detector latches float at DC, and 1 Tohm to ground lets the operating point keep the .ic values at every corner
.options method=trap reltol=1e-4 rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p {stop} 0 {max_step_s}
wrdata {name}.txt v(ref) v(fb) v(up) v(dn) v(vctrl) i(vsense) i(vdd)
.endc
.end
"""


def simulate(env, folder, offset_s, cycles, name):
    try:
        spice.run(deck(env, offset_s, cycles, name), folder, name)
    except spice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        spice.run(deck(env, offset_s, cycles, name, RETRY_STEP_S), folder, name)
    return spice.read_table(folder / f"{name}.txt")


def window(t, cycles):
    """Time window of the last `cycles` whole reference periods, from reference edge to reference edge."""
    stop = START_S + np.floor((t[-1] - START_S) / PERIOD_S + 1e-9) * PERIOD_S
    start = stop - cycles * PERIOD_S
    if start < START_S:
        raise measure.MeasureError("run shorter than the measurement window")
    return start, stop


def charge_per_cycle(table, cycles):
    """Mean charge the pump puts into the filter each reference cycle over the last cycles."""
    t = table["time"]
    start, stop = window(t, cycles)
    grid = np.linspace(start, stop, cycles * 2000 + 1)
    current = np.interp(grid, t, table["i(vsense)"])
    return np.trapezoid(current, grid) / cycles


def zero_offset(env, folder):
    """fb offset that gives zero mean pump current, by a secant search on short runs."""
    points = []
    offset = 0.0
    for step in range(SEARCH_STEPS):
        table = simulate(env, folder, offset, SEARCH_CYCLES, f"search{step}")
        charge = charge_per_cycle(table, SEARCH_LAST)
        points.append((offset, charge))
        if abs(charge) < OFFSET_TOLERANCE_C:
            return offset, points
        if len(points) == 1:
            offset = PROBE_OFFSET_S if charge < 0 else -PROBE_OFFSET_S
            continue
        (x0, q0), (x1, q1) = points[-2], points[-1]
        if q1 == q0:
            raise measure.MeasureError("net charge does not move with the phase offset")
        offset = x1 - q1 * (x1 - x0) / (q1 - q0)
    raise measure.MeasureError(f"no zero-current offset found: {points}")


def ripple_amplitude(table, cycles):
    """Amplitude of the reference-frequency component of vctrl over the last whole cycles, ramp removed."""
    start, stop = window(table["time"], cycles)
    return measure.tone_amplitude(table["time"], table["v(vctrl)"], REF_HZ, start, stop)


def main():
    env = spice.corner()
    folder = spice.workdir("pump")

    kvco_hz_v = landing_kvco(folder)
    if not (np.isfinite(kvco_hz_v) and kvco_hz_v > 0):
        raise measure.MeasureError(f"oscillator gain {kvco_hz_v} is not usable")

    offset_s, points = zero_offset(env, folder)
    slope = np.polyfit([p[0] for p in points], [p[1] for p in points], 1)[0] if len(points) > 1 else float("nan")
    table = simulate(env, folder, offset_s, RUN_CYCLES, "lock")

    ripple_v = ripple_amplitude(table, FOURIER_CYCLES)
    if not (np.isfinite(ripple_v) and ripple_v > 0):
        raise measure.MeasureError("no reference component on vctrl")
    start, stop = window(table["time"], FOURIER_CYCLES)
    supply_a = -np.mean(np.interp(np.linspace(start, stop, 20001), table["time"], table["i(vdd)"]))

    spur_dbc = measure.fm_spur_dbc(kvco_hz_v, ripple_v, REF_HZ)
    print(f"offset_ps = {offset_s * 1e12:.4f}")
    if np.isfinite(slope):
        print(f"detector_gain_ua = {slope * 1e6:.3f}")
    print(f"supply_ma = {supply_a * 1e3:.4f}")
    print(f"ripple_uv = {ripple_v * 1e6:.4f}")
    print(f"kvco_mhz_v = {kvco_hz_v / 1e6:.3f}")
    print(f"ref_spur_dbc = {spur_dbc:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
