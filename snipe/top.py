"""Runs of the transistor top that the benches share: its deck, operating-point guesses, open-loop tuning, the
detector sweep with the loop's own edges, and the phase error at the detector."""

import re

import numpy as np

from snipe import measure, spice
from snipe.channel import REF_HZ

N_FRAC = 29.625  # the channel of the loop, relock and wake runs
PHASE_STEP_S = 200e-12
RELEASE_S = 3e-9
RELEASE_EDGE_S = RELEASE_S + 0.25 / REF_HZ  # the loop's first reference edge, which takes run in the top
RUN_S = 0.6e-6  # the whole transistor loop, a make target
STEP_S = 1 / (6.05e9 * 50)  # 50 time steps a cycle at the top of the range
TUNING_POINTS_V = (0.45, 0.6, 0.75)
BAND_PROBE_V = 0.6
TUNING_FROM_S = 10e-9  # the oscillator's bias has settled: within 0.33 MHz of 50 to 60 ns at tt and fast
TUNING_STOP_S = 15e-9
PRESET_TOLERANCE_HZ = 0.3e6  # 5.5 ps of held phase error
PRESET_TRIES = 3

DECK = spice.ROOT / "benches" / "loop.sp"
DETECTOR_DECK = spice.ROOT / "benches" / "detector.sp"
LOAD_DECK = spice.ROOT / "benches" / "vctrl_load.sp"
WINDOW_DECK = spice.ROOT / "benches" / "lockwin.sp"
BIAS_DECK = spice.ROOT / "benches" / "bias_alone.sp"
TOP = spice.ROOT / "circuits" / "synth.spice"
STANDINS = (spice.ROOT / "benches" / "standins.spice").read_text()


def bits(value, count):
    return [(value >> k) & 1 for k in range(count)]


def deck_params(entry, band, vctrl, pump_en=1, ref_delay=None, step=STEP_S, stop=None):
    """Parameters of benches/loop.sp for one channel, band and vctrl preset.

    run rises at run_rise, the reference is not shifted, and the logic's run on lclk is off (logic_sync)."""
    period = 1 / REF_HZ
    if ref_delay is None:
        # a reference edge 200 ps before run rises, so the top's release flip-flop takes run on the next one
        ref_delay = (RELEASE_S + period - PHASE_STEP_S) % period
    # The logic never turns the pump off without holding the filter, and the pump clamps its open output to vmid.
    # run rises at run_rise in every deck: a parameter named release is undefined in a deck that includes the top's
    # release cell (ngspice, "Undefined parameter [release]").
    params = dict(pump_en=pump_en, hold=0 if pump_en else 1, vctrl=vctrl, run_rise=RELEASE_S,
                  ref_delay=ref_delay, ref_shift=0.0, ref_switch=0.0, logic_sync=0, logic_delay=300e-12,
                  logic_arm=0.0, period=period, tstep=step, tstop=stop or RELEASE_S + RUN_S)
    params.update(zip(["t0", "t1"], bits(entry["trim"], 2)))
    params.update(zip(["b0", "b1", "b2"], bits(band, 3)))
    params.update(zip(["s0", "s1"], bits(entry["s"], 2)))
    params.update(zip(["f0", "f1", "f2"], bits(entry["f"], 3)))
    return params


def bench_files(folder, top_text=None):
    """Corner header, block netlist and top netlist as include files of the bench's folder."""
    top = folder / "top.spice"
    files = spice.write_includes(folder)
    top.write_text(top_text if top_text is not None else TOP.read_text())
    return files + [top]


def run_top(folder, name, files, params, solved, timeout_s=3600, deck_path=DECK, steering=None):
    """One run of benches/loop.sp in its own folder, and its table.

    The run starts from the bench's last initial solution where it has one, then from the two partial operating
    points, and last from the top's own operating point found at a start temperature and carried to the corner's
    (see guess_for). A start whose run stalls with a time step too small gives way to the next start as one that
    fails to find the operating point does. solved then takes the run's own initial solution.

    At a temperature other than the corner's own the stepped start goes first: in the relock bench at tt and 85 C,
    29 of 46 runs of the top failed from the other two starts, at about 20 s of CPU each, before the stepped start
    (about 7 s) served. Ahead of it goes the held start, every node held at the bench's last initial solution as the
    stepped start holds them, where that solution comes from a run with the same static control pins (see
    held_start): only vctrl and the filter differ, and the deck's own .ic sets those.

    steering, where given, is a dict that a bench's runs share. The stepped start keeps in "temp" the start
    temperature that served and tries it first (see guess_for), and "options", where present, are .option lines
    that the held and stepped starts' files carry.
    """
    starts = ["solved", "partial", "stepped"] if solved else ["partial", "stepped"]
    held_options = (steering or {}).get("options", ())
    env = spice.corner()
    if env["temp"] != spice.CORNERS.get(env["name"], {}).get("temp", env["temp"]):
        starts = ["stepped"] + [start for start in starts if start != "stepped"]
        if solved and same_controls(solved, params):
            starts = ["held"] + starts
    failure = spice.OperatingPointError(f"{name}: no start found")
    for start in starts:
        try:
            if start == "solved":
                guess = folder / f"{name}_nodeset.spice"
                guess.write_text(spice.nodeset(solved))
            elif start == "held":
                guess = held_start(folder, name, files, params, solved, deck_path, held_options)
            else:
                guess = guess_for(folder, name, files, params, stepped=start == "stepped", steering=steering)
                if guess is None and start == "stepped":
                    raise failure
            deck = spice.fill(deck_path, files + ([guess] if guess else []), params)
            log = spice.run(deck, folder / name, name, timeout_s=timeout_s)
        except (spice.OperatingPointError, spice.StalledError) as error:
            if start == starts[-1]:
                raise
            failure = error
            continue
        solved.clear()
        solved.update(spice.initial_solution(log))
        return spice.read_table(folder / name / "loop.txt")


# OPERATING POINT
# The bandgap and the CML latches together defeat the operating-point search at some corners and bands, so a
# run starts from a guess: the deck's own operating point with a stand-in bias, and the bias block's own
# operating point with diode loads on its outputs. A top with the stand-in bias needs no guess.
#
# An npn13G2 that is off or barely on (Vbe below about 0.4 V) can stall ngspice's Newton search from its junction
# start, even from a .nodeset at the exact solution, and which devices stall changes from one degree to the next:
# at tt the top converges at 25 C and stalls at 26 C. The stepped start therefore finds the top's operating point
# at a start temperature, follows it with a DC temperature sweep, whose points start from the previous one, and
# holds every node at the result with .ic, under which gmin stepping settles each device alone.
def guess_for(folder, name, files, params, stepped=False, step_c=5.0, steering=None):
    """A start file for one run of the top: a .nodeset from the two partial operating points, or with stepped an .ic
    on every node from the top's own operating point carried to the corner's temperature in steps of step_c.

    steering, where given, is a dict that keeps in "temp" the start temperature that served, which a later stepped
    start with the same dict tries first; its "options" go into the start file as .option lines.
    """
    *common, top = files
    text = top.read_text()
    standin = with_standin_bias(text)
    if standin == text:
        return None
    standin_top = folder / f"{name}_standin.spice"
    standin_top.write_text(STANDINS + "\n" + standin)
    if not stepped:
        return partial_guess(folder, name, spice.fill(DECK, common + [standin_top], params), common, "xs.")

    # TEMPERATURE STEPS
    env = spice.corner()
    target = env["temp"]
    nominal = spice.CORNERS.get(env["name"], {}).get("temp", 25.0)
    tried = []
    # the nearest start first: it takes the fewest steps, each a DC point of the whole top. Half a degree under the
    # target goes first: at slow and 85 C a wake run's start from the partial guess failed in the transient's
    # operating point, and so did a DC point at 85 C itself and every sweep from 25 C and -20 C, while DC points at
    # 84.5, 85.0001 and 85.3 C served from the same guess (hand runs); the stepping is a numerical aid only.
    order = sorted((t for t in dict.fromkeys((target - 0.5, nominal, 25.0, -20.0)) if t != target),
                   key=lambda t: abs(t - target))
    # the bench's own first start, or the one that served it last
    if steering and steering.get("temp") in order:
        order.insert(0, order.pop(order.index(steering["temp"])))
    for start in order:
        tried.append(start)
        header = folder / f"{name}_start_header.spice"
        header.write_text(re.sub(r"^\.temp .*$", f".temp {start:g}", common[0].read_text(), flags=re.MULTILINE))
        start_common = [header, *common[1:]]
        steps = max(1, int(np.ceil(abs(target - start) / step_c)))
        control = (".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption rshunt=1e12\n"
                   f"option klu\ndc temp {start:g} {target:g} {(target - start) / steps:.10g}\n"
                   "wrdata steps.txt all\n.endc\n.end\n")
        try:
            nodeset = partial_guess(folder, f"{name}_start", spice.fill(DECK, start_common + [standin_top], params),
                                    start_common, "xs.")
            sweep = held_initial_conditions(spice.fill(DECK, files + [nodeset], params))[0]
            spice.run(re.sub(r"^\.control.*", control, sweep, flags=re.MULTILINE | re.DOTALL),
                      folder / f"{name}_steps", f"{name}_steps")
        except spice.SimulationError:
            continue
        lines = (folder / f"{name}_steps" / "steps.txt").read_text().splitlines()
        if len(lines) < 2 or len(lines[0].split()) != len(lines[-1].split()) or lines[0].split()[0] != "temp-sweep":
            raise spice.SimulationError(f"{name}: unreadable temperature sweep in {folder / f'{name}_steps'}")
        values = dict(zip(lines[0].lower().split(), map(float, lines[-1].split())))
        if abs(values["temp-sweep"] - target) > 1e-6 or not np.all(np.isfinite(list(values.values()))):
            continue

        values.pop("temp-sweep")
        if steering is not None:
            steering["temp"] = start
        return every_node_held(folder / f"{name}_start.spice", files, params, values,
                               options=steering.get("options", ()) if steering else ())
    raise spice.OperatingPointError(f"{name}: no operating point from the start temperatures "
                                    + ", ".join(f"{t:g}" for t in tried) + f" C carried to {target:g} C")


# HELD NODES
# A held start gives every node an .ic at a solution of the top, except the deck's own .ic nodes and every node that
# a source drives, which keep their own values in the run. The nodes of a block with an inductor stay free too: an
# .ic on a node with a branch current replaces its current balance, and the inductors would start without the current
# of the tank kick.
STATIC_PINS = ("t0", "t1", "b0", "b1", "b2", "s0", "s1", "f0", "f1", "f2")  # set by constant sources from params


def every_node_held(path, files, params, values, deck_path=DECK, free_ic_blocks=False, options=()):
    """An .ic file at path holding every node that may be held at its value in values; with free_ic_blocks, none of
    a block that holds one of the deck's .ic nodes either. options go into the file as .option lines."""
    *common, top = files
    deck = spice.fill(deck_path, files, params)
    _, pinned = held_initial_conditions(deck)
    driven = {node.lower() for node, _ in pinned}
    driven |= {node.lower() for line in deck.splitlines() if line.startswith(("v", "V", "b", "B"))
               for node in line.split()[1:3]}
    coils = {block.group(1).lower()
             for block in re.finditer(r"^\.subckt (\S+).*?^\.ends", common[1].read_text(),
                                      flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
             if re.search(r"^l", block.group(0), flags=re.MULTILINE | re.IGNORECASE)}
    free = tuple(f"xs.{line.split()[0].lower()}." for line in top.read_text().splitlines()
                 if line.startswith(("x", "X")) and line.split()[-1].lower() in coils)
    if free_ic_blocks:
        free += tuple({node.lower().rsplit(".", 1)[0] + "." for node, _ in pinned if node.count(".") >= 2})
    pairs = [f"v({key})={value:.10g}" for key, value in values.items()
             if "#" not in key and key.lower() not in driven and not key.lower().startswith(free)]
    if not pairs:
        raise spice.SimulationError(f"{path.name}: no node to hold")
    path.write_text("".join(("+ " if index else ".ic ") + " ".join(pairs[index:index + 8]) + "\n"
                            for index in range(0, len(pairs), 8))
                    + "".join(f".option {option}\n" for option in options))
    return path


def same_controls(solved, params):
    """Whether a run's initial solution has every static control pin of params at its level, within a quarter of
    the supply: a band, trim or channel bit that differs leaves the nodes behind it away from their solution."""
    vdd = spice.corner()["vdd"]
    for pin in STATIC_PINS:
        if pin in params:
            if f"{pin}_src" not in solved or abs(solved[f"{pin}_src"] - params[pin] * vdd) > vdd / 4:
                return False
    return True


def held_start(folder, name, files, params, solved, deck_path=DECK, options=()):
    """The held start: every node held at solved, the bench's last initial solution, but those of a block that holds
    one of the deck's .ic nodes. The filter's capacitors have inner nodes that sit at the last run's vctrl, and held
    there they pulled a point of 0.35 V to 0.575 V in the window at fast and 85 C. options as in every_node_held."""
    return every_node_held(folder / f"{name}_held.spice", files, params, solved, deck_path, free_ic_blocks=True,
                           options=options)


def held_initial_conditions(deck):
    """The deck with its .ic nodes held by sources instead, and the held nodes with their values.

    An operating point ignores .ic, and a node left to float there (the pump output, which the follower tracks)
    can start the search far from the run's own solution.
    """
    held = re.search(r"^\.ic [^\n]*\n(?:\+[^\n]*\n)*", deck, flags=re.MULTILINE)
    if held is None:
        raise spice.SimulationError("the deck has no .ic line to hold")
    pinned = re.findall(r"v\(([^)]+)\)=(\{[^}]*\}|\S+)", held.group(0))

    # nodes that the deck's own voltage sources tie together take one source between them, or none where one side is
    # ground, because a loop of voltage sources has no solution
    group = {"0": "0"}

    def root(node):
        node = node.lower()
        while group.setdefault(node, node) != node:
            node = group[node]
        return node

    inside = False
    for line in deck.splitlines():
        words = line.split()
        if words and words[0].lower() in (".subckt", ".ends"):
            inside = words[0].lower() == ".subckt"
        elif not inside and len(words) >= 3 and words[0][0] in "vV":
            first, second = root(words[1]), root(words[2])
            if first == "0":
                first, second = second, first
            group[first] = second
    sources, taken = [], {"0"}
    for node, value in pinned:
        if root(node) not in taken:
            taken.add(root(node))
            sources.append(f"v_held{len(sources)} {node} 0 {value}\n")
    return deck.replace(held.group(0), "".join(sources)), pinned


def with_standin_bias(text):
    return re.sub(r"^(xbias .*) bias\s*$", r"\1 bias_standin", text, count=1, flags=re.MULTILINE)


def partial_guess(folder, name, standin_deck, common, prefix="", hold=True):
    """.nodeset file from a deck's operating point with the stand-in bias and the bias block's own.

    prefix is the path of the bias instance's parent in the deck. common starts with the corner header and the block
    netlist. With hold the deck's .ic nodes are held by sources in its operating point; a deck without .ic takes
    hold=False.
    """
    held_deck = held_initial_conditions(standin_deck)[0] if hold else standin_deck
    guess = {key: value for key, value in spice.operating_point(held_deck, folder, f"{name}_guess").items()
             if not key.startswith(prefix + "xbias.")}
    for key, value in spice.operating_point(spice.fill(BIAS_DECK, common[:2]), folder, f"{name}_bias").items():
        if key.startswith("xbias."):
            guess[prefix + key] = value
    path = folder / f"{name}_nodeset.spice"
    path.write_text(spice.nodeset(guess))
    return path


# OPEN-LOOP TUNING
# The preset comes from the top itself, with its wire loads and at the loop's own step: the pump is off, the
# filter holds vctrl from its initial condition, and the dividers run as in the loop.
def oscillator_frequency(folder, files, solved, entry, band, vctrl):
    name = f"tune_b{band}_{vctrl:.4f}"
    params = deck_params(entry, band, vctrl, pump_en=0, stop=TUNING_STOP_S)
    table = run_top(folder, name, files, params, solved)
    return measure.frequency(table["time"], table["v(xs.tp)"] - table["v(xs.tn)"], 0.0, t_from=TUNING_FROM_S)


def preset_from_tuning(folder, files, solved, entry, band=None):
    """Band whose mid-range frequency lies nearest the channel, or the band given, and vctrl on its curve."""
    target = entry["f_out_hz"]
    if band is None:
        band, at_mid = measure.nearest_band(
            lambda code: oscillator_frequency(folder, files, solved, entry, code, BAND_PROBE_V), target)
    else:
        at_mid = {band: oscillator_frequency(folder, files, solved, entry, band, BAND_PROBE_V)}
    curve = [at_mid[band] if v == BAND_PROBE_V else oscillator_frequency(folder, files, solved, entry, band, v)
             for v in TUNING_POINTS_V]
    points = np.array(TUNING_POINTS_V)
    if np.any(np.diff(curve) <= 0):
        raise measure.MeasureError(f"band {band} does not tune upward: {curve}")
    fit = np.polyfit(points, curve, 2)
    roots = np.roots(fit - np.array([0, 0, target]))
    roots = [r.real for r in roots if abs(r.imag) < 1e-12 and 0.3 <= r.real <= 0.9]
    if not roots:
        raise measure.MeasureError(f"band {band} does not reach {target / 1e9:.4f} GHz in 0.3 to 0.9 V")

    # the fit's residual is taken out by Newton steps on the fitted slope
    vctrl = min(roots, key=lambda r: abs(r - BAND_PROBE_V))
    error = oscillator_frequency(folder, files, solved, entry, band, vctrl) - target
    tuned = list(zip(TUNING_POINTS_V, curve)) + [(vctrl, target + error)]
    for _ in range(PRESET_TRIES - 1):
        if abs(error) <= PRESET_TOLERANCE_HZ:
            break
        vctrl -= error / np.polyval(np.polyder(fit), vctrl)
        error = oscillator_frequency(folder, files, solved, entry, band, vctrl) - target
        tuned.append((vctrl, target + error))
    return dict(band=band, vctrl=vctrl, error_hz=error, at_mid=at_mid, curve=curve, points=sorted(tuned))


def phase_errors(env, table, release=RELEASE_S):
    """Detector phase error of every reference cycle after release, fb edge minus reference edge."""
    t = table["time"]
    half = env["vdd"] / 2
    ref_edges = measure.crossings(t, table["v(ref)"], half)
    fb_edges = measure.crossings(t, table["v(xs.fb)"], half)
    ref_edges = ref_edges[ref_edges > release]
    fb_edges = fb_edges[fb_edges > release]
    if fb_edges.size == 0:
        raise measure.MeasureError("no feedback edge after release")
    # the model's oscillator view starts on a reference edge, which no feedback edge meets
    ref_edges = ref_edges[(ref_edges > fb_edges[0] - 0.5 / REF_HZ) & (ref_edges < fb_edges[-1] + 0.5 / REF_HZ)]
    return measure.phase_errors(ref_edges, fb_edges), fb_edges


def supply_power(env, table, window_s):
    t = table["time"]
    window = t >= t[-1] - window_s
    return measure.average_power(t[window], [
        (env["vdd_osc"], -table["i(vddo)"][window]),
        (env["vdd_cml"], -table["i(vddc)"][window]),
        (env["vdd"], -table["i(vdd)"][window])])



def lock_figures(env, table):
    """Lock error, first error and power of a closed-loop run of the top from its preset."""
    errors, _ = phase_errors(env, table)
    return dict(lock_error_ps=1e12 * measure.lock_error(errors), start_error_ps=1e12 * errors[0],
                power_mw=1e3 * supply_power(env, table, 100e-9), cycles=errors.size)


# FIRST EDGE AFTER RELEASE
# The release flip-flop takes the logic's run on a reference edge and releases the dividers and the detector. The
# detector arms once the reference is low, so it compares the first fb edge with the reference edge a period later.
STEP_REACH_S = 1e-9  # the shifted edges must stay low with the unshifted ones at the switch


def first_error(ref_edges, release_edges, fb_edges, period):
    """The first fb edge after the release against the reference edge that the detector compares with it.

    The release edge is the last reference edge before the release rises, within half a period.
    """
    edges = [np.asarray(e, dtype=float) for e in (ref_edges, release_edges, fb_edges)]
    for name, e in zip(("reference", "release", "fb"), edges):
        if e.ndim != 1 or not np.all(np.isfinite(e)) or np.any(np.diff(e) <= 0):
            raise measure.MeasureError(f"{name} edges are garbled")
    ref_edges, release_edges, fb_edges = edges
    if release_edges.size == 0:
        raise measure.MeasureError("the release never rose")
    release = release_edges[0]
    before = ref_edges[ref_edges < release]
    if before.size == 0 or release - before[-1] > period / 2:
        raise measure.MeasureError("no reference edge within half a period before the release")
    retimed = before[-1]
    compared = ref_edges[ref_edges > retimed + period / 2]
    if compared.size == 0 or abs(compared[0] - retimed - period) > 0.01 * period:
        raise measure.MeasureError("no reference edge one period after the release edge")
    first = fb_edges[fb_edges > release]
    if first.size == 0:
        raise measure.MeasureError("no fb edge after the release")
    error = first[0] - compared[0]
    if abs(error) > period / 2:
        raise measure.MeasureError(f"first fb edge {error * 1e9:.3f} ns from its reference edge: a wrong first count")
    return dict(error=float(error), retimed=float(retimed), release=float(release), compared=float(compared[0]),
                first=float(first[0]), retime_delay=float(release - retimed))


def step_shift(found, period, step=PHASE_STEP_S):
    """ref_shift and ref_switch of benches/loop.sp that make the first error of found step, fb late.

    The edges from the compared one on move by the first error less the step; the shift is taken modulo the period,
    so that the shifted source's delay stays positive. The switch falls in the low half after the release edge.
    """
    shift = found["error"] - step
    if abs(shift) > STEP_REACH_S:
        raise measure.MeasureError(f"a shift of {shift * 1e12:.0f} ps leaves the reference edges at the switch")
    return dict(ref_shift=shift % period, ref_switch=found["retimed"] + 0.75 * period)


def phase_step(folder, files, params, solved, step=PHASE_STEP_S):
    """Reference shift and switch that start the loop with its first fb edge step late, and the first edge's own error.

    The release follows a reference edge, and moving the whole reference moves the release with it, so a short run
    up to the first fb edge with an unshifted reference finds its own error, and only the later edges are shifted.
    """
    period = params["period"]
    # the first reference edge at or after run; the release flip-flop takes run there unless run misses its setup
    edge = params["ref_delay"] + period * max(0, np.ceil((params["run_rise"] - params["ref_delay"]) / period))
    table = run_top(folder, "release", files,
                    {**params, "ref_shift": 0.0, "ref_switch": 0.0, "tstop": edge + 1.6 * period}, solved)
    half = spice.corner()["vdd"] / 2
    t = table["time"]
    found = first_error(measure.crossings(t, table["v(ref)"], half), measure.crossings(t, table["v(xs.release)"], half),
                        measure.crossings(t, table["v(xs.fb)"], half), period)
    return {**step_shift(found, period, step), "found": found}


def varactor_load(folder, files, band, vctrl):
    """Small-signal capacitance of the oscillator on vctrl, with the tank at rest."""
    common = files[:2]
    params = dict(vctrl=vctrl, **dict(zip(["b0", "b1", "b2"], bits(band, 3))))
    log = spice.run(spice.fill(LOAD_DECK, common, params), folder / "varactors", "varactors")
    values = spice.measures(log)
    if "c_vctrl" not in values or not 0.1e-12 < values["c_vctrl"] < 5e-12:
        raise measure.MeasureError(f"no sensible vctrl load in {log}")
    return values["c_vctrl"]


WINDOW_FIRST_S = 250e-12
WINDOW_STEP_S = 5e-12
WINDOW_CYCLES = 60  # up to 545 ps: 313, 393 and 498 ps at fast, tt and slow


def lock_window(folder, files):
    """The lock window's threshold on transistors: the narrowest UP pulse that the window flags, widening it 5 ps a
    reference cycle from 250 ps."""
    period = 1 / REF_HZ
    start = 1e-9
    params = dict(start=start, period=period, first=WINDOW_FIRST_S, step=WINDOW_STEP_S, tstep=2e-12,
                  tstop=start + (WINDOW_CYCLES + 0.9) * period)
    spice.run(spice.fill(WINDOW_DECK, files[:2], params), folder / "lockwin", "lockwin")
    table = spice.read_table(folder / "lockwin" / "lockwin.txt")
    half = spice.corner()["vdd"] / 2
    # each cycle's flag, read just before the next reference edge, after the falling edge has sampled it
    times = start + (np.arange(WINDOW_CYCLES) + 0.9) * period
    flagged = np.interp(times, table["time"], table["v(near)"]) > half
    widths = WINDOW_FIRST_S + WINDOW_STEP_S * np.arange(WINDOW_CYCLES)
    return measure.window_threshold(widths, flagged)


SWEEP_CYCLES = 13
SWEEP_FIRST_S = -180e-12  # applied fb offset in the first cycle; the output stage adds about 30 ps
SWEEP_STEP_S = 25e-12
X3_EDGE_S = 30e-12  # estimate, the TSPC output edge into the counters' output stage
SWEEP_START_S = 1e-9


def detector_curve(folder, files, entry, vctrl, c_vctrl, first=SWEEP_FIRST_S, step=SWEEP_STEP_S,
                   cycles=SWEEP_CYCLES, fast=0, tstep=STEP_S):
    """Net charge per reference cycle against the phase of fb, on transistors with the loop's own edges.

    The applied fb offset starts at first and moves by step a cycle. A sweep that never takes fb 50 ps late has
    no reset pulse of its own, and returns nan for it. With fast the pump's acquisition boost is on, and its own
    charge into C1 comes back as boost. tstep is the run's largest time step.
    """
    period = 1 / REF_HZ
    common = files[:2]
    folder.mkdir(parents=True, exist_ok=True)
    params = dict(vctrl=vctrl, c_vctrl=c_vctrl, start=SWEEP_START_S, phase=first, period=period,
                  sweep_step=step, x3_edge=X3_EDGE_S, tstep=tstep, fast=fast,
                  tstop=SWEEP_START_S + (cycles + 0.5) * period)
    params.update(zip(["t0", "t1"], bits(entry["trim"], 2)))
    params.update(zip(["s0", "s1"], bits(entry["s"], 2)))
    params.update(zip(["f0", "f1", "f2"], bits(entry["f"], 3)))
    # the operating point starts from the same two partial operating points as the top's
    standins = folder / "standins.spice"
    standins.write_text(STANDINS)
    standin = with_standin_bias(spice.fill(DETECTOR_DECK, common + [standins], params))
    nodeset = partial_guess(folder, "detector", standin, common)
    log = spice.run(spice.fill(DETECTOR_DECK, common + [nodeset], params), folder / "detector", "detector")
    table = spice.read_table(folder / "detector" / "detector.txt")
    start = spice.initial_solution(log)
    if "vmid" not in start or abs(start.get("vctrl", 0.0) - vctrl) > 5e-3:
        raise measure.MeasureError(f"the detector run did not start at vctrl {vctrl:.4f} V with a vmid")
    vmid = start["vmid"]
    t = table["time"]
    half = spice.corner()["vdd"] / 2
    ref_edges = measure.crossings(t, table["v(ref)"], half)
    fb_edges = measure.crossings(t, table["v(fb)"], half)

    phase, charge = cycle_charges(t, ref_edges, fb_edges, table["i(vsense)"])
    reset = []
    for edge in ref_edges[1:]:
        if edge + period / 2 > t[-1]:
            break
        inside = (t >= edge - period / 2) & (t <= edge + period / 2)
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        if nearest - edge > 50e-12:
            # fb late: the dn pulse is the reset pulse alone
            rises = measure.crossings(t[inside], table["v(dn)"][inside], half, "rise")
            falls = measure.crossings(t[inside], table["v(dn)"][inside], half, "fall")
            if rises.size and falls.size and falls[-1] > rises[0]:
                reset.append(falls[-1] - rises[0])
    if len(phase) < 8 or (not reset and first + (cycles - 1) * step > 50e-12):
        raise measure.MeasureError(f"the detector sweep gave {len(phase)} cycles and {len(reset)} reset pulses")
    rises = measure.crossings(t, table["v(fb)"], 0.2 * 2 * half)
    tops = measure.crossings(t, table["v(fb)"], 0.8 * 2 * half)
    count = min(rises.size, tops.size)
    fb_rise = float(np.median(tops[-count:] - rises[-count:])) / 0.6
    result = dict(phase=phase, charge=charge, reset=float(np.median(reset)) if reset else float("nan"), vmid=vmid,
                  fb_rise=fb_rise)
    if fast:
        result["boost"] = cycle_charges(t, ref_edges, fb_edges, table["i(vbsense)"])[1]
    return result


FINE_STEP_S = 5e-12
FINE_REACH_S = 35e-12  # the fine sweep's reach on either side of the coarse sweep's zero
FINE_CYCLES = 15


def detector_zero(sweep):
    """Phase of fb against the reference at which a sweep's kinked fit gives zero net charge per cycle."""
    return measure.kinked_zero(measure.kinked_line(sweep["phase"], sweep["charge"]))


def fine_curve(folder, files, entry, vctrl, c_vctrl, coarse):
    """A detector sweep in 5 ps steps about the zero of a coarse sweep at the same vctrl."""
    first = detector_zero(coarse) - FINE_REACH_S - stage_delay(coarse)
    return detector_curve(folder, files, entry, vctrl, c_vctrl, first=first, step=FINE_STEP_S, cycles=FINE_CYCLES)


def stage_delay(curve):
    """How much later fb meets the detector than the coarse sweep applies it, as the median over its cycles.

    Cycle k from the second reference edge carries the applied offset of the first cycle plus k + 1 steps.
    """
    applied = SWEEP_FIRST_S + SWEEP_STEP_S * (np.arange(curve["phase"].size) + 1)
    return float(np.median(curve["phase"] - applied))


def merged_sweep(coarse, fine):
    """Points of a coarse sweep and a fine one near the zero, the coarse ones inside the fine span left out."""
    inside = (coarse["phase"] > fine["phase"].min()) & (coarse["phase"] < fine["phase"].max())
    return (np.concatenate([coarse["phase"][~inside], fine["phase"]]),
            np.concatenate([coarse["charge"][~inside], fine["charge"]]))


def cycle_charges(t, ref_edges, fb_edges, current):
    """Phase of fb against each reference edge from the second on, and the charge over that cycle.

    A cycle runs from half a period before its reference edge to half a period after.
    """
    period = 1 / REF_HZ
    phase, charge = [], []
    for edge in ref_edges[1:]:
        if edge + period / 2 > t[-1]:
            break
        inside = (t >= edge - period / 2) & (t <= edge + period / 2)
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        phase.append(nearest - edge)
        charge.append(np.trapezoid(current[inside], t[inside]))
    return np.array(phase), np.array(charge)


