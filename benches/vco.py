import sys
from pathlib import Path

import numpy as np

from snipe import measure, spice

BANDS = range(8)
EDGES = (0.3, 0.9)
WINDOW = (0.43, 0.77)
LANDING = (0.43, 0.515, 0.6, 0.685, 0.77)
VMID = 0.6
OUTPUT_RANGE = (5.80e9, 6.05e9)
LANDING_TARGET = 5.925e9

# KVCO OVER THE LANDINGS
KVCO_CENTRES = tuple(round(0.40 + 0.05 * step, 2) for step in range(9))
KVCO_HALF_SPAN = 0.025  # secant over 50 mV about each centre
KVCO_SWEEP = tuple(sorted({round(centre + side * KVCO_HALF_SPAN, 3) for centre in KVCO_CENTRES for side in (-1, 1)}))
FLAT = (0.45, 0.75)    # where the search usually lands a channel
WIDE = (0.40, 0.80)    # where it can land one at worst

# TRANSIENT
F_CEILING = 7.0e9      # every band stays below this, which the run checks
STEP = 1.0 / (50 * F_CEILING)
START = 3.0e-9         # the swing is within 1 % of its final value by then at every corner
STOP = START + 20 / 5.2e9
MIN_SWING = 0.2        # differential peak to peak, below which the run counts as not oscillating


class BenchError(RuntimeError):
    pass


def deck(band, vctrl_points):
    """One deck that runs every vctrl point of one band and writes a table for each."""
    bits = "".join(f"vb{i} b{i}_drive 0 {{{(band >> i) & 1}*vdd}}\nrb{i} b{i}_drive b{i} 1k\n" for i in range(3))
    runs = []
    for index, vctrl in enumerate(vctrl_points):
        runs.append(f"alterparam vc={vctrl}\nreset\ntran {STEP:.4g} {STOP:.4g} 0 {STEP:.4g}\n"
                    f"wrdata point{index}.txt v(tp) v(tn) v(outp) v(outn) i(vddo) i(vddc)\n")
    return f"""* oscillator bench, band {band}
{spice.header()}
{spice.cells()}
.param vc={vctrl_points[0]}

* SUPPLIES
vddo VDDO 0 {{vdd_osc}}
vddc VDDC 0 {{vdd_cml}}
vdd VDD 0 {{vdd}}
vbias BIAS 0 {{vdd_cml}}

* BIAS STAND-INS
* The bias block is not in this bench. The oscillator's ib pin gets 80 uA and the buffer's 20 uA,
* each through a 10 kohm series resistor standing for the bias PMOS, and vmid comes from 0.6 V
* through 1 kohm.
iosc BIAS ib_osc_src 80u
rosc ib_osc_src ib_osc 10k
ibuf BIAS ib_buf_src 20u
rbuf ib_buf_src ib_buf 10k
vmid vmid_src 0 {VMID}
rmid vmid_src vmid 1k

* CONTROLS
* vctrl comes through the loop filter itself, as in the top, with a source in place of the pump at
* its input, so that C3 takes the tank's second harmonic off vctrl.
ven en_drive 0 {{vdd}}
ren en_drive en 1k
{bits}vctrl vctrl_src 0 {{vc}}
vfilter_low filter_low 0 0
xfilter VDD 0 filter_low filter_low vmid vctrl_src vctrl boost filter

* OSCILLATOR AND BUFFER
xcoil tp tn VDDO coil
xvco VDDO VDD 0 en b0 b1 b2 vctrl vmid ib_osc tp tn vco
xbuf VDDC VDD 0 en ib_buf tp tn outp outn vcobuf

* LOADS
cpsc_p outp 0 30f   ; estimate, prescaler input
cpsc_n outn 0 30f   ; estimate, prescaler input
cob_p outp 0 30f    ; estimate, output buffer input
cob_n outn 0 30f    ; estimate, output buffer input

* KICK
* The devices are silent in a transient, so a 10 fC triangle (0.5 mA peak, 40 ps) across
* the tank starts it.
ikick tp tn pwl(0 0 20p 0 40p 0.5m 60p 0)

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{''.join(runs)}.endc
.end
"""


def secant_kvco(vctrl, frequency, centres, half_span):
    """Slope df/dv of the secant from centre - half_span to centre + half_span, for each centre."""
    vctrl = np.asarray(vctrl, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != frequency.shape:
        raise measure.MeasureError("vctrl and frequency must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequency))):
        raise measure.MeasureError("a tuning point is not finite")
    if not half_span > 0:
        raise measure.MeasureError(f"half span {half_span} is not positive")
    slopes = []
    for centre in centres:
        ends = []
        for edge in (centre - half_span, centre + half_span):
            match = np.nonzero(np.abs(vctrl - edge) < 1e-6)[0]
            if match.size != 1:
                raise measure.MeasureError(f"{match.size} tuning points at {edge:.3f} V, need exactly one")
            ends.append(frequency[match[0]])
        slopes.append((ends[1] - ends[0]) / (2 * half_span))
    return np.array(slopes)


def kvco_ratio(centres, slopes, low, high):
    """Smallest Kvco over low to high divided by the largest there; the centres must reach both ends."""
    centres = np.asarray(centres, dtype=float)
    slopes = np.asarray(slopes, dtype=float)
    if centres.ndim != 1 or centres.shape != slopes.shape:
        raise measure.MeasureError("centres and slopes must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(centres)) and np.all(np.isfinite(slopes))):
        raise measure.MeasureError("a Kvco point is not finite")
    for end in (low, high):
        if not np.any(np.abs(centres - end) < 1e-6):
            raise measure.MeasureError(f"no Kvco point at {end} V")
    inside = slopes[(centres >= low - 1e-6) & (centres <= high + 1e-6)]
    if inside.size < 2:
        raise measure.MeasureError(f"fewer than two Kvco points in {low} to {high} V")
    if np.any(inside <= 0):
        raise measure.MeasureError(f"the band does not tune upward everywhere in {low} to {high} V")
    return float(inside.min() / inside.max())


def simulate(band, vctrl_points, folder):
    """Frequency, tank swing, buffer swing and supply currents at each vctrl point of one band."""
    folder = Path(folder) / f"band{band}"
    spice.run(deck(band, list(vctrl_points)), folder, f"band{band}")
    points = []
    for index, vctrl in enumerate(vctrl_points):
        table = spice.read_table(folder / f"point{index}.txt")
        time = table["time"]
        tank = table["v(tp)"] - table["v(tn)"]
        late = time >= START
        if np.count_nonzero(late) < 100:
            raise BenchError(f"band {band} at {vctrl} V: run ended before the measurement")
        swing = float(np.ptp(tank[late]))
        if swing < MIN_SWING:
            raise BenchError(f"band {band} at {vctrl} V: tank swing {swing:.3f} V, not oscillating")
        frequency = measure.frequency(time, tank, 0.0, START)
        if frequency > F_CEILING:
            raise BenchError(f"band {band} at {vctrl} V: {frequency / 1e9:.3f} GHz is above the step's ceiling")
        output = table["v(outp)"] - table["v(outn)"]
        points.append(dict(vctrl=vctrl, frequency=frequency, swing=swing, output_swing=float(np.ptp(output[late])),
                           osc_current=-float(np.mean(table["i(vddo)"][late])),
                           buf_current=-float(np.mean(table["i(vddc)"][late]))))
    return points


def tuning_curve(band, vctrl_points, folder):
    """Frequencies in Hz of one band at the current corner, transistor oscillator."""
    return [float(point["frequency"]) for point in simulate(band, vctrl_points, folder)]


def main():
    env = spice.corner()
    folder = spice.workdir("vco")

    # BAND EDGES
    edges = {band: simulate(band, EDGES, folder / "edges") for band in BANDS}
    bands = [(edges[band][0]["frequency"], edges[band][1]["frequency"]) for band in BANDS]
    for band in BANDS:
        low, high = bands[band]
        if high <= low:
            raise BenchError(f"band {band} does not rise with vctrl")

    # LANDING WINDOW
    # the band that the search picks for the middle of the range, with vctrl preset to vmid
    holding = [band for band in BANDS if bands[band][0] <= LANDING_TARGET <= bands[band][1]]
    if not holding:
        raise BenchError(f"no band holds {LANDING_TARGET / 1e9:.3f} GHz")
    at_vmid = {band: tuning_curve(band, [VMID], folder / "centre")[0] for band in holding}
    centre_band = min(holding, key=lambda band: abs(at_vmid[band] - LANDING_TARGET))
    curves = {centre_band: simulate(centre_band, LANDING, folder / "window")}
    k_min, k_max, v_peak = measure.kvco_window(LANDING, [p["frequency"] for p in curves[centre_band]], *WINDOW)

    # KVCO OVER THE LANDINGS
    sweep = simulate(centre_band, KVCO_SWEEP, folder / "sweep")
    slopes = secant_kvco([p["vctrl"] for p in sweep], [p["frequency"] for p in sweep], KVCO_CENTRES, KVCO_HALF_SPAN)
    flat_ratio = kvco_ratio(KVCO_CENTRES, slopes, *FLAT)
    wide_ratio = kvco_ratio(KVCO_CENTRES, slopes, *WIDE)
    kvco_mid = slopes[KVCO_CENTRES.index(VMID)]

    # CURRENT AND SWING
    every = [point for points in edges.values() for point in points]
    every += [point for points in curves.values() for point in points]
    centre = curves[centre_band][2]

    report = folder / "tuning.txt"
    with report.open("w") as handle:
        handle.write(f"# {env['name']} {env['temp']:g} C\n# band vctrl f_ghz swing_v out_swing_v i_vddo_ma i_vddc_ma\n")
        for band in BANDS:
            for point in edges[band] + curves.get(band, []) + (sweep if band == centre_band else []):
                handle.write(f"{band} {point['vctrl']:.3f} {point['frequency'] / 1e9:.4f} {point['swing']:.3f} "
                             f"{point['output_swing']:.3f} {point['osc_current'] * 1e3:.3f} "
                             f"{point['buf_current'] * 1e3:.3f}\n")
    with (folder / "kvco.txt").open("w") as handle:
        handle.write(f"# {env['name']} {env['temp']:g} C, band {centre_band}, "
                     f"secant over +-{KVCO_HALF_SPAN * 1e3:g} mV\n# vctrl_v kvco_mhz_v\n")
        for vctrl, slope in zip(KVCO_CENTRES, slopes):
            handle.write(f"{vctrl:.2f} {slope / 1e6:.1f}\n")

    print(f"f_min_ghz = {min(low for low, _ in bands) / 1e9:.4f}")
    print(f"f_max_ghz = {max(high for _, high in bands) / 1e9:.4f}")
    print(f"overlap_min_pct = {measure.band_overlap_pct(bands):.2f}")
    print(f"kvco_min_mhz_v = {k_min / 1e6:.1f}")
    print(f"kvco_max_mhz_v = {k_max / 1e6:.1f}")
    print(f"kvco_peak_v = {v_peak:.3f}")
    print(f"kvco_flat_ratio = {flat_ratio:.3f}")
    print(f"kvco_wide_ratio = {wide_ratio:.3f}")
    print(f"kvco_mid_mhz_v = {kvco_mid / 1e6:.1f}")
    print(f"vco_current_ma = {centre['osc_current'] * 1e3:.3f}")
    print(f"swing_v = {min(point['swing'] for point in every):.3f}")
    print(f"band {centre_band} at vmid: tank {centre['swing']:.3f} V pp, buffer {centre['output_swing']:.3f} V pp, "
          f"VDDC {centre['buf_current'] * 1e3:.3f} mA; smallest buffer swing "
          f"{min(point['output_swing'] for point in every):.3f} V pp; table in {report}", file=sys.stderr)
    print(f"band {centre_band} Kvco in MHz/V: " + ", ".join(f"{slope / 1e6:.1f} at {vctrl:.2f} V"
                                                          for vctrl, slope in zip(KVCO_CENTRES, slopes)),
          file=sys.stderr)


if __name__ == "__main__":
    spice.bench("vco", main)
