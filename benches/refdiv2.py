import sys

import numpy as np

from snipe import measure, spice

CELL = "refdiv2"
INSTANCE = "xrefdiv2"
PERIOD_S = 5e-9  # 200 MHz reference
EDGE_S = 50e-12  # the loop bench's reference edge
FIRST_EDGE_S = 1e-9
SETTLING_CYCLES = 2  # the flip-flop wakes in either state, or between them
CHECKED_CYCLES = 20
HOLD_S = 20e-9
MAX_STEP_S = 5e-12

# REFERENCE DRIVE AND LCLK LOAD
# The reference reaches the divider through 50 ohm and the top's 8 fF of route. The top leaves lclk unloaded up to
# its port, so the logic's side is estimated: about 100 um of route at 0.2 fF/um and the input of one sg13g2_buf_16
# at the root of the logic's clock tree (17 fF in the kit's typical Liberty).
REF_OHM = 50.0
REF_WIRE_F = 8e-15
LCLK_WIRE_F = 20e-15
LCLK_ROOT_F = 17e-15

# STOPPED STATES
# After the checked cycles the reference rests low, then high, low and high again, each for HOLD_S, so that q
# stands in both states with the clock at either level.
STOPS = ("low", "high", "low", "high")


def reference_points():
    """Corners of the reference waveform: the running cycles, then the stops; and the end of each stop."""
    points = [(0.0, 0)]
    edges = FIRST_EDGE_S + PERIOD_S * np.arange(SETTLING_CYCLES + CHECKED_CYCLES)
    for edge in edges:
        points += [(edge, 0), (edge + EDGE_S, 1), (edge + PERIOD_S / 2, 1), (edge + PERIOD_S / 2 + EDGE_S, 0)]
    t = points[-1][0]
    ends = []
    for level in STOPS:
        wanted = int(level == "high")
        if points[-1][1] != wanted:
            points += [(t, 1 - wanted), (t + EDGE_S, wanted)]
        t += HOLD_S
        ends.append(t)
    return points + [(t, points[-1][1])], ends


def inner_nodes(netlist):
    """Nets of the divider's subcircuit other than its ports."""
    cell = spice.subcircuits(netlist).get(CELL)
    nets = set()
    for words in cell["lines"] if cell else ():
        words = [word for word in words if "=" not in word]
        if words[0][0] in "xm":
            nets.update(words[1:-1] if words[0][0] == "x" else words[1:5])
    if not nets:
        raise measure.MeasureError(f"no subcircuit {CELL} with devices in the netlist")
    return sorted(nets - set(cell["ports"]))


def vectors(inner):
    return ["v(ref)", "v(lclk)"] + [f"v({INSTANCE}.{net})" for net in inner]


def circuit(env, title, reference):
    return f"""reference divide-by-2, {title}
{spice.header()}
{spice.cells()}

* SUPPLY AND REFERENCE
vdd VDD 0 {env['vdd']}
vref ref_src 0 {reference}
rref ref_src REF {REF_OHM:g}
cw_ref REF 0 {REF_WIRE_F:g}

* DIVIDER AND LCLK LOAD
{INSTANCE} VDD 0 REF lclk {CELL}
cw_lclk lclk 0 {LCLK_WIRE_F:g}
cl_lclk lclk 0 {LCLK_ROOT_F:g}
"""


def toggle_deck(env, inner, name):
    points, ends = reference_points()
    reference = "pwl(" + " ".join(f"{t:.6e} {level * env['vdd']:g}" for t, level in points) + ")"
    return circuit(env, "running and stopped", reference) + f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
tran 1p {ends[-1]:.6e} 0 {MAX_STEP_S:g}
wrdata {name}.txt {' '.join(vectors(inner))} i(vdd)
.endc
.end
"""


def stopped_deck(env, level, guess, name):
    held = env["vdd"] if level == "high" else 0.0
    return circuit(env, f"clock stopped {level}", f"dc {held:g}") + spice.nodeset(guess) + f"""
.control
set num_threads=1
option rshunt=1e12
op
print all > {name}.op
.endc
.end
"""


def read_operating_point(path):
    """Node voltages and branch currents of a print all file."""
    values = {}
    for line in path.read_text().splitlines():
        key, _, value = line.partition(" = ")
        if value:
            values[key.strip().lower()] = float(value)
    if not values:
        raise spice.SimulationError(f"{path} holds no operating point")
    return values


# READING
def toggles(table, vdd):
    """Whether q changes once in each checked reference cycle, with notes on the cycles that miss."""
    for column in ("time", "v(ref)", "v(lclk)"):
        if column not in table:
            raise measure.MeasureError(f"the table lacks {column}")
    t, half = table["time"], vdd / 2
    clock = measure.crossings(t, table["v(ref)"], half, "rise")
    changes = np.sort(np.concatenate([measure.crossings(t, table["v(lclk)"], half, edge) for edge in ("rise", "fall")]))
    if clock.size < SETTLING_CYCLES + CHECKED_CYCLES:
        raise measure.MeasureError(f"{clock.size} reference edges, expected {SETTLING_CYCLES + CHECKED_CYCLES}")
    notes = []
    edges = clock[SETTLING_CYCLES:SETTLING_CYCLES + CHECKED_CYCLES]
    for index, edge in enumerate(edges):
        count = np.count_nonzero((changes > edge) & (changes <= edge + PERIOD_S))
        if count != 1:
            notes.append(f"cycle {index}: q changed {count} times")
    return not notes, notes


def clock_delay(table, vdd):
    """Mean delays from the reference's rising edge to lclk's rising and to its falling edge, over the checked cycles."""
    t, half = table["time"], vdd / 2
    clock = measure.crossings(t, table["v(ref)"], half, "rise")[SETTLING_CYCLES:SETTLING_CYCLES + CHECKED_CYCLES]
    delays = {}
    for edge in ("rise", "fall"):
        out = measure.crossings(t, table["v(lclk)"], half, edge)
        after = [out[out > when][0] - when for when in clock if np.any(out > when)]
        delays[edge] = [delay for delay in after if delay < PERIOD_S / 2]
    if not delays["rise"] or not delays["fall"]:
        raise measure.MeasureError("lclk does not follow the reference both ways")
    return float(np.mean(delays["rise"])), float(np.mean(delays["fall"]))


def stop_samples(table, inner, ends):
    """Every node's voltage at the end of each stop."""
    names = vectors(inner)
    missing = [name for name in ["time"] + names if name not in table]
    if missing:
        raise measure.MeasureError(f"the table lacks {', '.join(missing)}")
    t = table["time"]
    return [{name[2:-1]: float(np.interp(end, t, table[name])) for name in names} for end in ends]


def rail_distance(point, inner, vdd, q_held):
    """Largest distance of the divider's nodes from their nearest rail in % of VDD, and the node.

    q is measured from the rail it stood at when the clock stopped, so a lost state reads as a miss too.
    """
    names = ["lclk"] + [f"{INSTANCE}.{net}" for net in inner]
    missing = [name for name in names if name not in point]
    if missing:
        raise measure.MeasureError(f"the operating point lacks {', '.join(missing)}")
    worst = (-1.0, None)
    for name in names:
        v = point[name]
        if name == "lclk":
            distance = abs(v - vdd * q_held)
        else:
            distance = min(abs(v), abs(vdd - v))
        worst = max(worst, (100 * distance / vdd, name))
    return worst


def stopped_figures(samples, points, inner, vdd):
    """Largest rail distance in % of VDD and largest supply current over the stops, and a line for each stop."""
    if len(samples) != len(STOPS) or len(points) != len(STOPS):
        raise measure.MeasureError(f"{len(samples)} samples and {len(points)} operating points, expected {len(STOPS)}")
    states = [int(sample["lclk"] > vdd / 2) for sample in samples]
    for level in ("low", "high"):
        held = {state for state, stop in zip(states, STOPS) if stop == level}
        if held != {0, 1}:
            raise measure.MeasureError(f"q stood only at {held} with the clock {level}")
    distances, currents, lines = [], [], []
    for level, state, point in zip(STOPS, states, points):
        if "vdd#branch" not in point:
            raise measure.MeasureError("the operating point lacks the supply current")
        distance, node = rail_distance(point, inner, vdd, state)
        current = -point["vdd#branch"]
        distances.append(distance)
        currents.append(current)
        lines.append(f"clock {level}, q {state}: {node} {distance:.2f} % of VDD from its rail, "
                     f"{current * 1e6:.4f} uA")
    return max(distances), max(currents), lines


def main():
    env = spice.corner()
    folder = spice.workdir("refdiv2")
    inner = inner_nodes(spice.cells())
    _, ends = reference_points()

    # RUNNING, THEN STOPPED
    name = "refdiv2_toggle"
    spice.run(toggle_deck(env, inner, name), folder, name)
    table = spice.read_table(folder / f"{name}.txt")
    passed, notes = toggles(table, env["vdd"])
    rise, fall = clock_delay(table, env["vdd"])
    samples = stop_samples(table, inner, ends)

    # OPERATING POINT OF EACH STOP
    def stopped(index, level, sample):
        name = f"refdiv2_stop{index}_{level}"
        spice.run(stopped_deck(env, level, sample, name), folder, name)
        return read_operating_point(folder / f"{name}.op")

    points = spice.side_by_side(stopped, [(index, level, sample)
                                          for index, (level, sample) in enumerate(zip(STOPS, samples))], 1)
    rail_pct, current, lines = stopped_figures(samples, points, inner, env["vdd"])

    for line in notes + lines:
        print(f"* {line}", file=sys.stderr)
    print(f"stopped_rail_pct = {rail_pct:.2f}")
    print(f"stopped_current_ua = {current * 1e6:.4f}")
    print(f"toggle_ok = {int(passed)}")
    print(f"lclk_rise_delay_ps = {rise * 1e12:.1f}")
    print(f"lclk_fall_delay_ps = {fall * 1e12:.1f}")


if __name__ == "__main__":
    spice.bench("refdiv2", main)
