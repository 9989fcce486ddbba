import re
from pathlib import Path

import numpy as np

from snipe import measure, spice

DECK = spice.ROOT / "benches" / "bandwidth.sp"
LOCK_TOLERANCE_V = 1e-3
LOOP_AGREEMENT = 1e-4  # closed loop against G / (1 + G) of the open-loop copy


def loop_response(folder, files, icp, kvco, n_frac, c_vctrl, vctrl, vmid):
    """Closed-loop bandwidth and peaking, and open-loop unity gain and phase margin, of the linear loop at the corner.

    icp is the detector slope in A (charge per reference cycle against phase), kvco in Hz/V. files are the corner
    header and the block netlist, which must hold the filter subcircuit.
    """
    params = dict(icp=icp, kvco=kvco, n_frac=n_frac, c_vctrl=c_vctrl, vctrl=vctrl, vmid=vmid)
    log = spice.run(spice.fill(DECK, files, params), folder, "bandwidth", timeout_s=300)

    # LOCK POINT
    # ac repeats the operating-point search after op, and a search that needed stepping or a pseudo-transient can
    # end away from the lock point, so either is refused
    if re.search(r"stepping|transient op", log.read_text(), re.IGNORECASE):
        raise measure.MeasureError(f"the operating point needed stepping, see {log}")
    values = spice.measures(log)
    for key in ("lock_closed_v", "lock_open_v"):
        if key not in values:
            raise measure.MeasureError(f"no {key} in {log}")
        if abs(values[key] - vctrl) > LOCK_TOLERANCE_V:
            raise measure.MeasureError(f"{key} is {values[key]:.4f} V, not the lock point {vctrl:.4f} V")

    table = spice.read_table(Path(folder) / "bandwidth.txt")
    freq = table["frequency"]
    closed = table["closed_re"] + 1j * table["closed_im"]
    open_loop = table["open_re"] + 1j * table["open_im"]
    mismatch = float(np.max(np.abs(closed - open_loop / (1 + open_loop))))
    if mismatch > LOOP_AGREEMENT:
        raise measure.MeasureError(f"the open-loop copy disagrees with the closed loop by {mismatch:.2g}")

    unity_hz, margin_deg = measure.unity_gain(freq, open_loop)
    return dict(bandwidth_hz=measure.bandwidth_3db(freq, np.abs(closed)),
                peaking_db=measure.peaking_db(freq, np.abs(closed)),
                unity_gain_hz=unity_hz, phase_margin_deg=margin_deg)


def worst(results):
    """Smallest and largest bandwidth and largest peaking over per-channel results, each as (value, channel).

    Each result is a loop_response dictionary with the channel's N_frac under "channel".
    """
    if not results:
        raise measure.MeasureError("no channel results")
    for result in results:
        keys = ("channel", "bandwidth_hz", "peaking_db")
        if not all(key in result and np.isfinite(result[key]) for key in keys):
            raise measure.MeasureError(f"incomplete channel result {result}")
    low = min(results, key=lambda result: result["bandwidth_hz"])
    high = max(results, key=lambda result: result["bandwidth_hz"])
    peak = max(results, key=lambda result: result["peaking_db"])
    return dict(bw_min=(low["bandwidth_hz"], low["channel"]), bw_max=(high["bandwidth_hz"], high["channel"]),
                peaking=(peak["peaking_db"], peak["channel"]))
