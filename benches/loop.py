"""Closed-loop bench of the transistor synthesizer at one sign-off corner.

Run from the project root as `python3 -m benches.loop loop`.
"""

import argparse
import re
import resource
import sys
import time

import numpy as np

from snipe import measure, spice
from snipe.channel import REF_HZ, codes

N_FRAC = 29.625
PHASE_STEP_S = 200e-12
RELEASE_S = 3e-9
RUN_S = 0.6e-6
STEP_S = 1 / (6.05e9 * 50)  # 50 time steps a cycle at the top of the range
TUNING_POINTS_V = (0.45, 0.6, 0.75)
BAND_PROBE_V = 0.6

# control pins in port order after the supplies and signals of synth
CONTROLS = ["bias_en", "osc_en", "cml_en", "pump_en", "t0", "t1", "hold", "preset", "run", "load",
            "b0", "b1", "b2", "s0", "s1", "f0", "f1", "f2"]
STATUS = ["near", "fb4s0", "fb4s1", "lclk"]

# filter nodes preset with vctrl, every capacitor of the network sits at vctrl in lock
FILTER_PRESET_NODES = ["xs.vctrl", "xs.cpout", "xs.xfilter.net", "xs.xfilter.zero"]


def bits(value, count):
    return [(value >> k) & 1 for k in range(count)]


def supplies(env):
    return (f"vddo VDDO 0 {env['vdd_osc']}\n"
            f"vddc VDDC 0 {env['vdd_cml']}\n"
            f"vdd VDD 0 {env['vdd']}\n")


def level(env, name, value):
    """A static control level through the output resistance of a logic gate."""
    volts = env["vdd"] if value else 0.0
    return f"v_{name} {name}_src 0 {volts}\nr_{name} {name}_src {name} 1k\n"


# OPERATING POINT
# The bandgap and the CML latches together defeat the operating-point search at some corners and bands, so
# each deck starts from a guess: the deck's own operating point with a stand-in bias, and the bias block's own
# operating point with diode loads on its outputs.
STANDINS = (spice.ROOT / "benches" / "standins.spice").read_text()


def bias_deck(env):
    loads = "".join(f"x{pin} {pin} {pin} 0 0 sg13_hv_nmos w=20u l=1u\n"
                    for pin in ("icp", "ivco", "ibuf", "ipsc", "ic2c", "iob"))
    return f"""bias block alone
{spice.header()}
{spice.cells()}
{supplies(env)}
{level(env, 'en', 1)}
xbias VDDC VDD 0 en vmid icp ivco ibuf ipsc ic2c iob bias
{loads}.end
"""


def with_guess(deck, env, folder, name, bias_prefix):
    """The deck with a .nodeset from the two partial operating points."""
    return deck.replace(".control", guess_for(deck, env, folder, name, bias_prefix) + ".control", 1)


def guess_for(deck, env, folder, name, bias_prefix):
    standin = re.sub(r"^(xbias .*) bias\s*$", r"\1 bias_standin", deck, count=1, flags=re.MULTILINE)
    if standin == deck:
        raise spice.SimulationError(f"{name}: no bias instance to stand in for")
    standin = standin.replace(".control", STANDINS + "\n.control", 1)
    guess = {key: value for key, value in spice.operating_point(standin, folder, f"{name}_guess").items()
             if not key.startswith(bias_prefix)}
    for key, value in spice.operating_point(bias_deck(env), folder, f"{name}_bias").items():
        if key.startswith("xbias."):
            guess[bias_prefix + key[len("xbias."):]] = value
    return spice.nodeset(guess)


# OPEN-LOOP TUNING
def tuning_deck(env, band, vctrl):
    b = bits(band, 3)
    swing = 0.1
    return f"""oscillator tuning, band {band}, vctrl {vctrl} V
{spice.header()}
{spice.cells()}
{supplies(env)}
{level(env, 'en', 1)}
{level(env, 'b0', b[0])}{level(env, 'b1', b[1])}{level(env, 'b2', b[2])}
{level(env, 'mc', 0)}{level(env, 'rst', 0)}
vctrl vctrl_src 0 {vctrl}
rctrl vctrl_src vctrl 10k
xbias VDDC VDD 0 en vmid icp ivco ibuf ipsc ic2c iob bias
xcoil tp tn VDDO coil
xvco VDDO VDD 0 en b0 b1 b2 vctrl vmid ivco tp tn vco
xvcobuf VDDC VDD 0 en ibuf tp tn bp bn vcobuf
xprescaler VDDC VDD 0 en ipsc bp bn mc rst pp pn prescaler
xcml2cmos VDDC VDD 0 en ic2c pp pn pclk cml2cmos
xoutbuf VDDC VDD 0 en iob bp bn outp outn outbuf
rload outp outn 100
cloadp outp 0 200f
cloadn outn 0 200f
ricp icp 0 50k
.ic v(tp)={env['vdd_osc'] + swing} v(tn)={env['vdd_osc'] - swing}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
option rshunt=1e12
option klu
tran {STEP_S:.4g} 8n 0 {STEP_S:.4g}
wrdata tuning.txt v(tp) v(tn)
.endc
.end
"""


def oscillator_frequency(env, folder, band, vctrl):
    name = f"tune_b{band}_{vctrl:.3f}"
    deck = tuning_deck(env, band, vctrl).replace("tuning.txt", f"{name}.txt")
    spice.run(with_guess(deck, env, folder, name, "xbias."), folder, name)
    table = spice.read_table(folder / f"{name}.txt")
    return measure.frequency(table["time"], table["v(tp)"] - table["v(tn)"], 0.0, t_from=4e-9)


def preset_from_tuning(env, folder, target_hz):
    """Band whose mid-range frequency lies nearest the target, and vctrl on its curve."""
    at_mid = [oscillator_frequency(env, folder, band, BAND_PROBE_V) for band in range(8)]
    band = int(np.argmin([abs(f - target_hz) for f in at_mid]))
    curve = [oscillator_frequency(env, folder, band, v) for v in TUNING_POINTS_V]
    points = np.array(TUNING_POINTS_V)
    slope = np.diff(curve) / np.diff(points)
    if np.any(slope <= 0):
        raise measure.MeasureError(f"band {band} does not tune upward: {curve}")
    fit = np.polyfit(points, curve, 2)
    roots = np.roots(fit - np.array([0, 0, target_hz]))
    roots = [r.real for r in roots if abs(r.imag) < 1e-12 and 0.3 <= r.real <= 0.9]
    if not roots:
        raise measure.MeasureError(f"band {band} does not reach {target_hz / 1e9:.4f} GHz in 0.3 to 0.9 V")
    vctrl = min(roots, key=lambda r: abs(r - BAND_PROBE_V))
    return band, vctrl, at_mid, curve


# CLOSED LOOP
def loop_deck(env, band, vctrl, entry, top=None, step=STEP_S, ref_delay=None, stop=None):
    values = dict(bias_en=1, osc_en=1, cml_en=1, pump_en=1, hold=0, preset=0, load=1)
    values.update(zip(["t0", "t1"], bits(entry["trim"], 2)))
    values.update(zip(["b0", "b1", "b2"], bits(band, 3)))
    values.update(zip(["s0", "s1"], bits(entry["s"], 2)))
    values.update(zip(["f0", "f1", "f2"], bits(entry["f"], 3)))
    levels = "".join(level(env, name, values[name]) for name in CONTROLS if name != "run")
    period = 1 / REF_HZ
    if ref_delay is None:
        # reference leads the first feedback edge, taken one reference period after release
        ref_delay = (RELEASE_S + period - PHASE_STEP_S) % period
    presets = " ".join(f"v({node})={vctrl:.5f}" for node in FILTER_PRESET_NODES)
    swing = 0.1
    stop = stop or RELEASE_S + RUN_S
    return f"""closed loop on channel {N_FRAC}, band {band}
{spice.header()}
{spice.cells()}
{top or (spice.ROOT / 'circuits' / 'synth.spice').read_text()}
{supplies(env)}
{levels}
vrun run_src 0 pwl(0 0 {RELEASE_S:.4g} 0 {RELEASE_S + 50e-12:.4g} {env['vdd']})
rrun run_src run 1k
vref ref_src 0 pulse(0 {env['vdd']} {ref_delay:.4g} 50p 50p {period / 2 - 50e-12:.4g} {period:.4g})
rref ref_src REF 50
xs VDDO VDDC VDD 0 REF OUTP OUTN {' '.join(CONTROLS)} {' '.join(STATUS)} synth
rload OUTP OUTN 100
cloadp OUTP 0 200f
cloadn OUTN 0 200f
.ic {presets} v(xs.tp)={env['vdd_osc'] + swing} v(xs.tn)={env['vdd_osc'] - swing}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
option rshunt=1e12
option klu
save v(REF) v(xs.fb) v(xs.vctrl) v(run) i(vddo) i(vddc) i(vdd)
tran {step:.4g} {stop:.4g} 0 {step:.4g}
wrdata loop.txt v(REF) v(xs.fb) v(xs.vctrl) v(run) i(vddo) i(vddc) i(vdd)
.endc
.end
"""


def lock_figures(env, table):
    t = table["time"]
    half = env["vdd"] / 2
    ref_edges = measure.crossings(t, table["v(ref)"], half)
    fb_edges = measure.crossings(t, table["v(xs.fb)"], half)
    ref_edges = ref_edges[ref_edges > RELEASE_S]
    fb_edges = fb_edges[fb_edges > RELEASE_S]
    ref_edges = ref_edges[ref_edges < fb_edges[-1] + 0.5 / REF_HZ]
    errors = measure.phase_errors(ref_edges, fb_edges)
    window = t >= t[-1] - 100e-9
    power = measure.average_power(t[window], [
        (env["vdd_osc"], -table["i(vddo)"][window]),
        (env["vdd_cml"], -table["i(vddc)"][window]),
        (env["vdd"], -table["i(vdd)"][window])])
    return dict(lock_error_ps=1e12 * measure.lock_error(errors), start_error_ps=1e12 * errors[0],
                power_mw=1e3 * power, cycles=errors.size)


def reference_delay(env, folder, band, vctrl, entry, guess, top=None, step=STEP_S):
    """Reference phase that puts the first reference edge PHASE_STEP_S ahead of the first feedback edge.

    The divider's release latency depends on the corner, so a short run up to the first feedback edge finds it.
    """
    period = 1 / REF_HZ
    stop = RELEASE_S + 1.5 * period
    deck = loop_deck(env, band, vctrl, entry, top=top, step=step, stop=stop).replace(".control", guess + ".control", 1)
    spice.run(deck.replace("loop.txt", "release.txt"), folder, "release")
    table = spice.read_table(folder / "release.txt")
    edges = measure.crossings(table["time"], table["v(xs.fb)"], env["vdd"] / 2)
    edges = edges[edges > RELEASE_S]
    if edges.size == 0:
        raise measure.MeasureError("no feedback edge within 1.5 reference periods of release")
    first = edges[0]
    if not RELEASE_S + 100e-12 < first - PHASE_STEP_S < RELEASE_S + period:
        raise measure.MeasureError(f"first feedback edge at {first * 1e9:.3f} ns leaves no single reference edge "
                                   f"{PHASE_STEP_S * 1e12:.0f} ps ahead of it after release")
    return (first - PHASE_STEP_S) % period


def run_loop():
    env = spice.corner()
    folder = spice.workdir("loop")
    entry = codes(N_FRAC)
    started = time.time()
    band, vctrl, at_mid, curve = preset_from_tuning(env, folder, entry["f_out_hz"])
    print(f"* band frequencies at {BAND_PROBE_V} V: " + " ".join(f"{f / 1e9:.4f}" for f in at_mid), file=sys.stderr)
    guess = guess_for(loop_deck(env, band, vctrl, entry), env, folder, "loop", "xs.xbias.")
    ref_delay = reference_delay(env, folder, band, vctrl, entry, guess)
    deck = loop_deck(env, band, vctrl, entry, ref_delay=ref_delay).replace(".control", guess + ".control", 1)
    spice.run(deck, folder, "loop", timeout_s=3 * 3600)
    figures = lock_figures(env, spice.read_table(folder / "loop.txt"))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"band = {band}")
    print(f"vctrl_preset_v = {vctrl:.4f}")
    print(f"start_error_ps = {figures['start_error_ps']:.1f}")
    print(f"reference_cycles = {figures['cycles']}")
    print(f"lock_error_ps = {figures['lock_error_ps']:.2f}")
    print(f"power_mw = {figures['power_mw']:.2f}")
    print(f"cpu_min = {(cpu.ru_utime + cpu.ru_stime) / 60:.1f}")
    print(f"wall_min = {(time.time() - started) / 60:.1f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["loop"], help="the model and relock modes are not built yet")
    parser.parse_args()
    try:
        run_loop()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
