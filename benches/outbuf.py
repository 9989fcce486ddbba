import re
import sys

import numpy as np

from snipe import measure, spice, top

TARGET_HZ = 6.05e9
BAND_PROBE_V = 0.6
TUNING_POINTS_V = (0.45, 0.6, 0.75)
VCTRL_RANGE = (0.3, 0.9)
TUNING_TOLERANCE_HZ = 10e6
SWING_TOLERANCE_HZ = 30e6
PRESCALER_RATIO = 4    # mc is held low

# TUNING RUNS
STEP = 1.0 / (50 * 7.0e9)
TUNING_START = 3.0e-9  # the tank's frequency lies within 5 MHz of its settled value from then on
TUNING_STOP = TUNING_START + 20 / 5.8e9
MIN_TANK_SWING = 0.2   # differential peak to peak, below which the tank counts as not oscillating

# SWING RUN
# The output stage's current and swing settle from the operating point with a time constant near 20 ns, along with
# its mirror gate iob, so the swing run is long and its last window must agree with an earlier one.
SWING_STOP = 120e-9
WINDOW_S = 4e-9
SETTLING_S = 20e-9     # the window compared with the last one ends this much earlier
SETTLED_MV = 2.0


class BenchError(RuntimeError):
    pass


def deck(title, band, vctrl, stop, table):
    """The oscillator on band at vctrl into the oscillator buffer, the prescaler and the output buffer, with the bias
    block, the enables and the wire loads of the top."""
    bits = "".join(f"v_b{i} b{i}_src 0 {{{(band >> i) & 1}*vdd}}\nr_b{i} b{i}_src b{i} 1k\n" for i in range(3))
    return f"""* {title}
{spice.header()}
{spice.cells()}

* SUPPLIES
* each VDDC block has its own source, so that its current reads alone
vddo VDDO 0 {{vdd_osc}}
vdd VDD 0 {{vdd}}
v_bias VDDB 0 {{vdd_cml}}
v_vcobuf VDDV 0 {{vdd_cml}}
v_prescaler VDDP 0 {{vdd_cml}}
v_converter VDDK 0 {{vdd_cml}}
v_out VDDX 0 {{vdd_cml}}

* CONTROLS
* each static level comes through the 1 kohm output resistance of a logic gate; the divider runs released, at /4
v_bias_en bias_en_src 0 {{vdd}}
r_bias_en bias_en_src bias_en 1k
v_osc_en osc_en_src 0 {{vdd}}
r_osc_en osc_en_src osc_en 1k
v_cml_en cml_en_src 0 {{vdd}}
r_cml_en cml_en_src cml_en 1k
v_mc mc_src 0 0
r_mc mc_src mc 1k
v_prst prst_src 0 0
r_prst prst_src prst 1k
{bits}
* BIAS
xbias VDDB VDD 0 bias_en vmid icp ivco ibuf ipsc ic2c iob bias
xicp icp icp 0 0 sg13_lv_nmos w=4u l=1u  ; the pump's reference diode

* OSCILLATOR
* vctrl comes through the loop filter with a source in place of the pump, as in the vco bench, so that C3 takes
* the tank's second harmonic off vctrl. A 10 fC triangle across the tank starts it.
v_vctrl vctrl_src 0 {vctrl:.6g}
v_filter_low filter_low 0 0
xfilter VDD 0 filter_low filter_low vmid vctrl_src vctrl boost filter
xcoil tp tn VDDO coil
xvco VDDO VDD 0 osc_en b0 b1 b2 vctrl vmid ivco tp tn vco
ikick tp tn pwl(0 0 20p 0 40p 0.5m 60p 0)

* OSCILLATOR BUFFER, PRESCALER AND OUTPUT BUFFER
xvcobuf VDDV VDD 0 cml_en ibuf tp tn bp bn vcobuf
xprescaler VDDP VDD 0 cml_en ipsc bp bn mc prst pp pn prescaler
xcml2cmos VDDK VDD 0 cml_en ic2c pp pn pclk cml2cmos
xoutbuf VDDX VDD 0 cml_en iob bp bn outp outn outbuf

* WIRE LOADS
* the top's estimates on the tank and buffer nets, and the divider bench's on the converter
cw_tp tp 0 8f
cw_tn tn 0 8f
cw_bp bp 0 10f
cw_bn bn 0 10f
cw_pp pp 0 6f
cw_pn pn 0 6f
cw_pclk pclk 0 10f

* OUTPUT LOAD
rload outp outn 100
cloadp outp 0 200f
cloadn outn 0 200f

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option rshunt=1e12
tran {STEP:.4g} {stop:.4g} 0 {STEP:.4g}
wrdata {table} v(tp) v(tn) v(bp) v(bn) v(outp) v(outn) v(pp) v(pn) i(vddo) i(v_vcobuf) i(v_prescaler) i(v_out)
.endc
.end
"""


# MEASURES
def window(time, start, stop=None, least=100):
    """Mask of the samples from start to stop, with at least least of them."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size == 0 or not np.all(np.isfinite(time)):
        raise measure.MeasureError("time must be one-dimensional, finite and not empty")
    inside = (time >= start) & (time <= (time[-1] if stop is None else stop))
    if np.count_nonzero(inside) < least:
        raise measure.MeasureError(f"{np.count_nonzero(inside)} samples from {start:.3g} s, need {least}")
    return inside


def peak_to_peak(time, values, start, stop=None):
    """Peak-to-peak of a waveform from start to stop."""
    values = np.asarray(values, dtype=float)
    if values.shape != np.shape(time):
        raise measure.MeasureError("time and values differ in length")
    inside = window(time, start, stop)
    if not np.all(np.isfinite(values[inside])):
        raise measure.MeasureError("a value in the window is not finite")
    return float(np.ptp(values[inside]))


def settled_swing(time, values, width, gap, tolerance):
    """Peak-to-peak over the last window of width, once the window gap earlier agrees with it within tolerance."""
    end = float(np.asarray(time, dtype=float)[-1])
    last = peak_to_peak(time, values, end - width)
    before = peak_to_peak(time, values, end - gap - width, end - gap)
    if abs(last - before) > tolerance:
        raise measure.MeasureError(f"swing still moving: {before:.4g} then {last:.4g}, {gap:.3g} s later")
    return last


def vctrl_for(points, target, low=VCTRL_RANGE[0], high=VCTRL_RANGE[1]):
    """vctrl at which a quadratic through the (vctrl, frequency) points meets target, held within low to high."""
    if len(points) < 3:
        raise measure.MeasureError(f"need three tuning points, got {points}")
    vctrl, frequency = (np.asarray(values, dtype=float) for values in zip(*points))
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequency))):
        raise measure.MeasureError(f"a tuning point is not finite: {points}")
    order = np.argsort(vctrl)
    if np.any(np.diff(frequency[order]) <= 0):
        raise measure.MeasureError(f"the band does not tune upward: {points}")
    fit = np.polyfit(vctrl, frequency, 2)
    roots = [r.real for r in np.roots(fit - np.array([0, 0, target])) if abs(r.imag) < 1e-12 and low <= r.real <= high]
    if roots:
        return float(min(roots, key=lambda r: abs(r - np.median(vctrl)))), fit
    # the band does not reach target in range: its nearer end
    return (high if np.polyval(fit, high) < target else low), fit


# RUNS
# The bias block and the prescaler's latches together defeat the operating-point search at slow and fast, as in the
# top. A run whose operating point fails starts again from the top's partial guess: a .nodeset from the deck's
# operating point with the stand-in bias and from the bias block's own. Where that fails too, every node but the
# coil's is held by .ic at the end of a DC sweep of the prescaler's supply from zero, whose points each start from
# the last. At fast and -20 C the sweep stopped on the mended divider while the partial guess served (hand runs).
def simulate(text, folder, name, timeout_s=1800):
    """The deck's run from its own operating point, then from the top's partial guess, then from the held start."""
    run = folder / name
    starts = (lambda: "", lambda: partial_guess(text, run, name), lambda: held_start(text, run, name))
    for index, start in enumerate(starts):
        try:
            spice.run(text.replace(".options", start() + ".options", 1), run, name, timeout_s=timeout_s)
            return run
        except (spice.OperatingPointError, spice.StalledError):
            if index == len(starts) - 1:
                raise


def partial_guess(text, folder, name):
    """.nodeset lines from the deck with the stand-in bias and from the bias block alone."""
    standin = top.with_standin_bias(text).replace(".options", top.STANDINS + "\n.options", 1)
    return top.partial_guess(folder, name, standin, spice.write_includes(folder), hold=False).read_text()


def held_start(text, folder, name, steps=20):
    supply = spice.corner()["vdd_cml"]
    sweep = re.sub(r"^\.control.*", ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
                   f"option rshunt=1e12\ndc v_prescaler 0 {supply:g} {supply / steps:.10g}\nwrdata steps.txt all\n"
                   ".endc\n.end\n", text, flags=re.MULTILINE | re.DOTALL)
    spice.run(sweep, folder, f"{name}_ramp")
    lines = (folder / "steps.txt").read_text().splitlines()
    if len(lines) < 2 or len(lines[0].split()) != len(lines[-1].split()):
        raise spice.SimulationError(f"{name}: unreadable supply sweep in {folder}")
    values = dict(zip(lines[0].lower().split(), map(float, lines[-1].split())))
    if abs(values.pop("v-sweep", np.nan) - supply) > 1e-6 or not np.all(np.isfinite(list(values.values()))):
        raise spice.OperatingPointError(f"{name}: the supply sweep stopped short of {supply:g} V")
    driven = {node.lower() for line in text.splitlines() if line[:1] in "vV" for node in line.split()[1:3]}
    pairs = [f"v({node})={value:.10g}" for node, value in values.items()
             if "#" not in node and node not in driven and not node.startswith("xcoil.")]
    return "".join(("+ " if index else ".ic ") + " ".join(pairs[index:index + 8]) + "\n"
                   for index in range(0, len(pairs), 8))


def tank_frequency(folder, band, vctrl):
    name = f"tune_b{band}_{vctrl:.4f}"
    run = simulate(deck(f"output chain tuning, band {band}, vctrl {vctrl:.4f} V", band, vctrl, TUNING_STOP,
                        "tune.txt"), folder, name)
    table = spice.read_table(run / "tune.txt")
    tank = table["v(tp)"] - table["v(tn)"]
    swing = peak_to_peak(table["time"], tank, TUNING_START)
    if swing < MIN_TANK_SWING:
        raise BenchError(f"{name}: tank swing {swing:.3f} V pp, not oscillating")
    return measure.frequency(table["time"], tank, 0.0, TUNING_START)


def tune(folder):
    """Band as the search picks it at mid vctrl, and vctrl on its curve, nearest TARGET_HZ."""
    band, _ = measure.nearest_band(lambda code: tank_frequency(folder, code, BAND_PROBE_V), TARGET_HZ)
    curve = [(v, tank_frequency(folder, band, v)) for v in TUNING_POINTS_V]
    vctrl, fit = vctrl_for(curve, TARGET_HZ)
    error = tank_frequency(folder, band, vctrl) - TARGET_HZ
    if abs(error) > TUNING_TOLERANCE_HZ and VCTRL_RANGE[0] < vctrl < VCTRL_RANGE[1]:
        vctrl = float(np.clip(vctrl - error / np.polyval(np.polyder(fit), vctrl), *VCTRL_RANGE))
    return band, vctrl


def swing(folder, band, vctrl):
    """Output swing, tank and buffer levels, currents and the prescaler's ratio, settled, at the tuned point."""
    name = "swing"
    run = simulate(deck(f"output chain at {TARGET_HZ / 1e9:g} GHz, band {band}, vctrl {vctrl:.4f} V", band, vctrl,
                        SWING_STOP, "swing.txt"), folder, name, timeout_s=3600)
    table = spice.read_table(run / "swing.txt")
    time = table["time"]
    start = time[-1] - WINDOW_S
    inside = window(time, start)
    tank = table["v(tp)"] - table["v(tn)"]
    frequency = measure.frequency(time, tank, 0.0, start)
    if abs(frequency - TARGET_HZ) > SWING_TOLERANCE_HZ:
        raise BenchError(f"the oscillator runs at {frequency / 1e9:.4f} GHz, not {TARGET_HZ / 1e9:g} GHz")
    ratio = frequency / measure.frequency(time, table["v(pp)"] - table["v(pn)"], 0.0, start - WINDOW_S)
    if abs(ratio - PRESCALER_RATIO) > 0.02:
        raise BenchError(f"the prescaler divides by {ratio:.3f}, not {PRESCALER_RATIO}")

    def mean(name):
        return float(np.mean(table[name][inside]))

    return dict(band=band, vctrl=vctrl, frequency=frequency, ratio=ratio,
                swing=settled_swing(time, table["v(outp)"] - table["v(outn)"], WINDOW_S, SETTLING_S,
                                    SETTLED_MV * 1e-3),
                tank=peak_to_peak(time, tank, start) / 2,
                drive=peak_to_peak(time, table["v(bp)"] - table["v(bn)"], start),
                drive_common=(mean("v(bp)") + mean("v(bn)")) / 2,
                outbuf_current=-mean("i(v_out)"), vcobuf_current=-mean("i(v_vcobuf)"),
                prescaler_current=-mean("i(v_prescaler)"), oscillator_current=-mean("i(vddo)"))


def main():
    env = spice.corner()
    folder = spice.workdir("outbuf")
    result = swing(folder, *tune(folder))
    print(f"swing_mvpp = {1e3 * result['swing']:.1f}")
    print(f"outbuf_current_ma = {1e3 * result['outbuf_current']:.3f}")
    print(f"* {env['name']} {env['temp']:g} C: band {result['band']} at {result['vctrl']:.4f} V, "
          f"{result['frequency'] / 1e9:.4f} GHz, tank {result['tank']:.3f} V differential amplitude, "
          f"VDDO {1e3 * result['oscillator_current']:.3f} mA", file=sys.stderr)
    print(f"* oscillator buffer {1e3 * result['drive']:.1f} mV pp differential around VDDC - "
          f"{env['vdd_cml'] - result['drive_common']:.3f} V, {1e3 * result['vcobuf_current']:.3f} mA; "
          f"prescaler /{result['ratio']:.3f}, {1e3 * result['prescaler_current']:.3f} mA", file=sys.stderr)


if __name__ == "__main__":
    spice.bench("outbuf", main)
