import sys

import numpy as np

from snipe import measure, spice

FIRST_GHZ = (6.0, 6.5, 7.0)  # the channels, the row, and one step of margin
TOP_GHZ = 15.0  # a divider still counting here means the search, not the divider, set the figure
COARSE_GHZ = (8.5, 10.5, 12.5, 14.5, TOP_GHZ)
STEP_GHZ = 0.5
RESTART_GHZ = 6.0
PROGRAM = 7
# The step is a share of the input period, so every point takes about the same number of steps. At 1/12 of a
# period the fb, q0 and q1 edges at 6.0 GHz move by at most 0.6 ps from a run at 3.3 ps, the old fixed step.
# Trap integration stalls now and then in the retiming latch's xhn, mostly at 85 C, and a shorter step clears it.
STEPS_PER_PERIOD = (12, 14, 20)
RAMP_S = 0.3e-9
FIRST_RELEASE_S = 1.5e-9
HOLD_S = 1.0e-9
EDGE_S = 30e-12
TOLERANCE_PERIODS = 0.3  # a count is right when the fb period is within this many input periods of it
COLUMNS = ("time", "v(fb)", "v(run)", "v(q0)", "v(q1)", "i(vcp)", "i(vcc)", "i(vdc)", "i(vdl)")  # as written by the deck

# oscillator buffer seen by the prescaler, per side
SOURCE_OHM = 300.0
SOURCE_AMPLITUDE_V = 0.2
SOURCE_BELOW_RAIL_V = 0.3

# CHANNEL SEQUENCE
# (s, f) applied in each fb period after the restart. Its ratios are 29 30 29 30 31 31 29 29 31 30 30,
# which holds every ordered pair of 29, 30 and 31, with 30 and 31 reached both through s and
# through the accumulator's carry.
FIRST_CHANNEL = (1, 5)
SEQUENCE = ((1, 5), (1, 5), (1, 5), (2, 7), (3, 0), (1, 1), (1, 1), (3, 0), (1, 7), (2, 3))

JOHNSON = ((1, 1), (0, 1), (0, 0), (1, 0))  # q0 q1 after 0, 1, 2, 3 fb edges from the held state

# blocks whose npn13G2 are checked for collector-emitter stress
PRESCALER = "xprescaler VDDCP VDDL 0 en ipsc bp bn mc prst pp pn prescaler"
CONVERTER = "xcml2cmos VDDCC VDDC2C 0 en ic2c pp pn pclk cml2cmos"


def expected_ratios():
    """Ratio of each fb period after the restart, from the accumulator's own rule."""
    acc = 0
    ratios = []
    for s, f in (FIRST_CHANNEL,) + SEQUENCE:
        carry = int(acc + f >= 8)
        ratios.append(4 * PROGRAM + s + carry)
        acc = (acc + f) % 8
    return ratios


def npn_devices(netlist, instances):
    """(name, collector, emitter) of every npn13G2 below the given top-level instance lines, as ngspice names them."""
    found = spice.subcircuits(netlist)
    devices = []

    def expand(words, prefix, nodes):
        words = [w for w in words if "=" not in w]
        name, pins, cell = words[0], words[1:-1], words[-1]
        pins = [nodes.get(pin, pin if pin == "0" else prefix + pin) for pin in pins]
        if cell == "npn13g2":
            devices.append((prefix + name, pins[0], pins[2]))
        elif cell in found and name.startswith("x"):
            inner = dict(zip(found[cell]["ports"], pins))
            for line in found[cell]["lines"]:
                expand(line, f"{prefix}{name}.", inner)

    for line in instances:
        expand(line.lower().split(), "", {})
    return devices


def stress_checked(f_hz):
    """Vce is read in the runs of the first points only, which hold the channels and the row."""
    return round(f_hz / 1e9, 3) in FIRST_GHZ


def stressed_devices():
    return npn_devices(spice.cells(), (PRESCALER, CONVERTER))


def vce_vectors(devices):
    nodes = sorted({node for _, collector, emitter in devices for node in (collector, emitter)} - {"0"})
    return " ".join(f"v({node})" for node in nodes)


def largest_vce(table, devices):
    """Largest collector-emitter voltage over the run: volts, device and time."""
    t = np.asarray(table["time"], dtype=float)

    def voltage(node, name):
        if node == "0":
            return np.zeros_like(t)
        if f"v({node})" not in table:
            raise measure.MeasureError(f"no vector v({node}) for {name}")
        return np.asarray(table[f"v({node})"], dtype=float)

    worst = None
    for name, collector, emitter in devices:
        vce = voltage(collector, name) - voltage(emitter, name)
        if vce.shape != t.shape or t.size == 0 or not np.all(np.isfinite(vce)):
            raise measure.MeasureError(f"Vce of {name} is empty, misshapen or not finite")
        index = int(np.argmax(vce))
        if worst is None or vce[index] > worst[0]:
            worst = (float(vce[index]), name, float(t[index]))
    if worst is None:
        raise measure.MeasureError("no npn13G2 to check")
    return worst


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def level_source(name, times, levels, vdd):
    """A logic level that steps at the given times; the bench driver inverts, so the source is inverted."""
    points = [(0.0, vdd * (1 - levels[0]))]
    for t, old, new in zip(times, levels, levels[1:]):
        if new != old:
            points += [(t, vdd * (1 - old)), (t + EDGE_S, vdd * (1 - new))]
    return f"v{name} {name}_src 0 {pwl(points)}"


def schedule(f_hz):
    """Release times, channel change times and the end of the run for one input frequency."""
    period = 1 / f_hz
    ratios = expected_ratios()
    # the first count after power-up uses whatever the applied registers woke up with
    hold = FIRST_RELEASE_S + (4 * PROGRAM + 4) * period + 1.2e-9
    release = hold + HOLD_S
    edges = release + np.cumsum(ratios) * period
    starts = np.concatenate(([release], edges[:-1]))
    changes = (starts + edges) / 2
    stop = edges[-1] + 1.0e-9
    return dict(hold=hold, release=release, changes=changes, stop=stop, ratios=ratios)


def deck(env, f_hz, name, max_step_s):
    plan = schedule(f_hz)
    vdd, vcml = env["vdd"], env["vdd_cml"]
    stressed = stressed_devices() if stress_checked(f_hz) else []
    source_cm = vcml - SOURCE_BELOW_RAIL_V

    run_times = [FIRST_RELEASE_S, plan["hold"], plan["release"]]
    run = level_source("run", run_times, [0, 1, 0, 1], vdd)
    channels = (FIRST_CHANNEL,) + SEQUENCE
    bits = []
    for index, name_bit in enumerate(("s0", "s1")):
        levels = [(s >> index) & 1 for s, _ in channels]
        bits.append(level_source(name_bit, plan["changes"], levels, vdd))
    for index, name_bit in enumerate(("f0", "f1", "f2")):
        levels = [(f >> index) & 1 for _, f in channels]
        bits.append(level_source(name_bit, plan["changes"], levels, vdd))
    controls = "\n".join([run] + bits)

    return f"""feedback divider at {f_hz / 1e9:.3f} GHz
{spice.header()}
{spice.cells()}

* BENCH DRIVER
* a logic gate output: 200 ohm from an ideal edge into one inverter
.subckt divider_bench_driver a y VDD VSS
ra a m 200
xp y m VDD VDD sg13_lv_pmos w=2u l=0.13u
xn y m VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends

* SUPPLIES
* ramped from zero, so the run starts from a power-up instead of an operating point
vcp VDDCP 0 pwl(0 0 {RAMP_S} {vcml})
vcc VDDCC 0 pwl(0 0 {RAMP_S} {vcml})
vdc VDDC2C 0 pwl(0 0 {RAMP_S} {vdd})
vdl VDDL 0 pwl(0 0 {RAMP_S} {vdd})
vdrv VDRV 0 pwl(0 0 {RAMP_S} {vdd})
ven en 0 pwl(0 0 {RAMP_S} {vdd})

* REFERENCE CURRENTS
* the bias block's PMOS outputs, with 1 kohm for the PMOS and its routing
iipsc VDDCP ipsc_src 20u
ripsc ipsc_src ipsc 1k
iic2c VDDCC ic2c_src 20u
ric2c ic2c_src ic2c 1k

* OSCILLATOR BUFFER
* differential sine from the buffer's {SOURCE_OHM:g} ohm collector loads, common mode {SOURCE_BELOW_RAIL_V:g} V below VDDC
vbp bp_src 0 sin({source_cm} {SOURCE_AMPLITUDE_V} {f_hz} 0 0 0)
vbn bn_src 0 sin({source_cm} {SOURCE_AMPLITUDE_V} {f_hz} 0 0 180)
rbp bp_src bp {SOURCE_OHM}
rbn bn_src bn {SOURCE_OHM}

* CONTROLS
{controls}
vload load_src 0 0
xdrun run_src run VDRV 0 divider_bench_driver
xdload load_src load VDRV 0 divider_bench_driver
xds0 s0_src s0 VDRV 0 divider_bench_driver
xds1 s1_src s1 VDRV 0 divider_bench_driver
xdf0 f0_src f0 VDRV 0 divider_bench_driver
xdf1 f1_src f1 VDRV 0 divider_bench_driver
xdf2 f2_src f2 VDRV 0 divider_bench_driver
* prescaler reset is the inverse of run, as at the top level
xrst run prst VDRV 0 divider_bench_driver

* DIVIDER
{PRESCALER}
{CONVERTER}
xcounters VDDL 0 pclk run sa0 sa1 carry mc fb counters
xaccumulator VDDL 0 fb run load s0 s1 f0 f1 f2 sa0 sa1 carry accumulator
xfbdiv4 VDDL 0 fb run q0 q1 fbdiv4

* LOADS
* wire estimates at about 0.2 fF/um, and the detector and logic inputs that fb, q0 and q1 drive
cw_bp bp 0 10f
cw_bn bn 0 10f
cw_pp pp 0 6f
cw_pn pn 0 6f
cw_pclk pclk 0 10f
cw_mc mc 0 3f
cw_fb fb 0 6f
cl_fb fb 0 5f
cl_q0 q0 0 4f
cl_q1 q1 0 4f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu
tran 1p {plan['stop']:.6e} 0 {max_step_s} uic
wrdata {name}.txt v(fb) v(run) v(q0) v(q1) i(vcp) i(vcc) i(vdc) i(vdl) {vce_vectors(stressed)}
.endc
.end
"""


def simulate(env, folder, f_hz):
    name = f"divider_{f_hz / 1e9:.2f}ghz".replace(".", "p")
    for steps in STEPS_PER_PERIOD:
        try:
            spice.run(deck(env, f_hz, name, 1 / (f_hz * steps)), folder, name)
        except spice.StalledError:
            if steps == STEPS_PER_PERIOD[-1]:
                raise
        else:
            return spice.read_table(folder / f"{name}.txt")


def check(table, f_hz, vdd):
    """Whether every count and every step of the divide-by-4 is right; the restart error and the currents."""
    missing = [column for column in COLUMNS if column not in table]
    if missing:
        raise measure.MeasureError(f"table at {f_hz / 1e9:.1f} GHz lacks {', '.join(missing)}")
    plan = schedule(f_hz)
    period = 1 / f_hz
    t = table["time"]
    release = measure.crossings(t, table["v(run)"], vdd / 2, "rise")
    release = release[release > plan["release"] - 0.2e-9]
    if release.size == 0:
        raise measure.MeasureError("run never rose for the restart")
    release = release[0]
    edges = measure.crossings(t, table["v(fb)"], vdd / 2, "rise")
    edges = edges[edges > release]
    ratios = plan["ratios"]
    result = dict(passed=True, restart_s=None, current_a=None, notes=[])
    if edges.size < len(ratios):
        result["passed"] = False
        result["notes"].append(f"{edges.size} fb edges after the restart, expected {len(ratios)}")
        if edges.size:
            result["restart_s"] = edges[0] - release - ratios[0] * period
        return result
    edges = edges[:len(ratios)]
    result["restart_s"] = edges[0] - release - ratios[0] * period

    counts = np.diff(edges) / period
    for index, (count, wanted) in enumerate(zip(counts, ratios[1:]), start=1):
        if abs(count - wanted) > TOLERANCE_PERIODS:
            result["passed"] = False
            result["notes"].append(f"period {index}: {count:.2f} input periods, expected {wanted}")

    samples = np.concatenate(([release + 0.5 * (edges[0] - release)], 0.5 * (edges[:-1] + edges[1:])))
    for index, when in enumerate(samples):
        state = tuple(int(np.interp(when, t, table[f"v({pin})"]) > vdd / 2) for pin in ("q0", "q1"))
        if state != JOHNSON[index % 4]:
            result["passed"] = False
            result["notes"].append(f"divide-by-4 after {index} fb edges: q0 q1 = {state}, expected {JOHNSON[index % 4]}")

    # supply current over the checked periods; the VDDC sources also feed both reference pins
    grid = np.linspace(edges[0], edges[-1], 40001)
    result["current_a"] = -sum(np.mean(np.interp(grid, t, table[f"i({source})"]))
                               for source in ("vcp", "vcc", "vdc", "vdl"))
    return result


def search(run_points):
    """Results of every point run and the highest input that passes below the first failing one.

    run_points takes a list of input frequencies in GHz and returns the check of each. Past the first points the
    search runs the coarse points one at a time up to a failure, then goes up in fine steps from the last pass.
    """
    results = {}

    def passes(batch):
        checks = run_points(batch)
        if len(checks) != len(batch) or not all(isinstance(check, dict) and isinstance(check.get("passed"), bool)
                                                for check in checks):
            raise measure.MeasureError(f"no check for some of {', '.join(f'{f:.1f}' for f in batch)} GHz")
        results.update(zip(batch, checks))
        return all(check["passed"] for check in checks)

    if passes(list(FIRST_GHZ)):
        # COARSE POINTS
        last = FIRST_GHZ[-1]
        for coarse in COARSE_GHZ:
            if not passes([coarse]):
                break
            last = coarse
        else:
            raise measure.MeasureError(f"the divider still counts at {TOP_GHZ:.1f} GHz, the top of the search")

        # FINE STEPS
        f_ghz = round(last + STEP_GHZ, 3)
        while f_ghz < coarse and passes([f_ghz]):
            f_ghz = round(f_ghz + STEP_GHZ, 3)

    first_failure = min(f_ghz for f_ghz, result in results.items() if not result["passed"])
    passing = [f_ghz for f_ghz in results if f_ghz < first_failure]
    return results, max(passing) if passing else None


def main():
    env = spice.corner()
    folder = spice.workdir("divider")
    stressed = stressed_devices()
    stress = []

    def run_points(batch):
        tables = spice.side_by_side(lambda f_ghz: simulate(env, folder, f_ghz * 1e9), [(f,) for f in batch],
                                    len(batch))
        stress.extend(largest_vce(table, stressed) + (f_ghz,) for f_ghz, table in zip(batch, tables)
                      if stress_checked(f_ghz * 1e9))
        return [check(table, f_ghz * 1e9, env["vdd"]) for f_ghz, table in zip(batch, tables)]

    results, highest = search(run_points)
    for f_ghz, result in sorted(results.items()):
        for note in result["notes"]:
            print(f"{f_ghz:.1f} GHz: {note}", file=sys.stderr)
    if len(stress) != len(FIRST_GHZ):
        raise measure.MeasureError(f"Vce read in {len(stress)} runs, expected {len(FIRST_GHZ)}")
    vce = max(stress)
    print(f"max_vce_v = {vce[0]:.3f}")
    print(f"* largest Vce: {vce[1]} at {vce[2] * 1e9:.3f} ns of the {vce[3]:.1f} GHz run", file=sys.stderr)
    restart_s = results[RESTART_GHZ]["restart_s"]
    current_a = results[RESTART_GHZ]["current_a"]
    if restart_s is None or current_a is None:
        raise measure.MeasureError(f"no restart edge or current at {RESTART_GHZ} GHz")
    # no point passing is a measured result, printed as zero
    print(f"max_input_ghz = {highest if highest is not None else 0.0:.1f}")
    print(f"restart_error_ps = {restart_s * 1e12:.1f}")
    print(f"divider_current_ma = {current_a * 1e3:.3f}")


if __name__ == "__main__":
    spice.bench("divider", main)
