"""Close the loop on stand-ins, then put in the transistor blocks one at a time.

Run from the project root as `python3 -m benches.swap [STAGE ...]`; results go to build/swap/.
"""

import argparse
import re
import sys

from snipe import measure, spice, top
from snipe.channel import codes

STANDINS = (spice.ROOT / "benches" / "standins.spice").read_text()
DIVIDER = ["xvcobuf", "xrstinv", "xprescaler", "xcml2cmos", "xcounters", "xaccumulator"]
OUTSIDE_LOOP = ["xfbdiv4", "xrefdiv2", "xlockwin", "xoutbuf"]

# each stage puts one more block in transistors
STAGES = [
    ("standins", []),
    ("filter", ["xfilter"]),
    ("pump", ["xpump"]),
    ("pfd", ["xpfd"]),
    ("bias", ["xbias"]),
    ("divider", DIVIDER),
    ("oscillator", ["xvco", "xcoil"]),
    ("whole", OUTSIDE_LOOP),
]
STANDIN_CELLS = {"xbias": "bias_standin", "xvco": "vco_standin", "xpfd": "pfd_standin", "xpump": "pump_standin",
                 "xfilter": "filter_standin"}


def top_for(stage_index, vctrl):
    real = set()
    for _, instances in STAGES[: stage_index + 1]:
        real.update(instances)
    lines = []
    for line in (spice.ROOT / "circuits" / "synth.spice").read_text().splitlines():
        name = line.split()[0].lower() if line.strip() else ""
        if name in real or not re.match(r"x\w+$", name) or name == "xs":
            lines.append(line)
        elif name in STANDIN_CELLS:
            words = line.split()
            # the stand-in's tank waveform is only drawn once a real divider needs it
            swing = 0.4 if stage_index >= 5 else 0
            extra = f" v0={vctrl:.4f} swing={swing}" if name == "xvco" else ""
            lines.append(" ".join(words[:-1] + [STANDIN_CELLS[name]]) + extra)
        elif name == "xprescaler":
            lines.append(f"xdivider VDD VSS run fb divider_standin n={top.N_FRAC}")
        if name == "xoutbuf" and name not in real:
            # outputs of blocks left out of this stage are tied off high-ohmic
            lines += ["rfloat_outp OUTP VSS 1meg", "rfloat_outn OUTN VSS 1meg"]
        if name == "xvcobuf" and name not in real:
            lines += ["rfloat_bp bp VSS 1meg", "rfloat_bn bn VSS 1meg"]
    return STANDINS + "\n" + "\n".join(lines) + "\n"


def run_stage(env, index, folder):
    entry = codes(top.N_FRAC)
    step = top.STEP_S if index >= 5 else 20e-12

    # the oscillator stand-in runs at v0 = 0.6 V, so only the transistor oscillator needs a tuned preset
    band, vctrl = 0, 0.6
    files = top.bench_files(folder, top_for(index, vctrl))
    solved = {}
    if index >= 6:
        preset = top.preset_from_tuning(folder, files, solved, entry)
        band, vctrl = preset["band"], preset["vctrl"]
    params = top.deck_params(entry, band, vctrl, step=step)
    params["ref_delay"] = top.reference_delay(folder, files, params, solved)
    table = top.run_top(folder, "loop", files, params, solved, timeout_s=3 * 3600)
    return top.lock_figures(env, table)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("stages", nargs="*", default=[name for name, _ in STAGES])
    args = parser.parse_args()
    env = spice.corner()
    names = [name for name, _ in STAGES]
    failed = False
    for stage in args.stages:
        index = names.index(stage)
        folder = spice.ROOT / "build" / "swap" / f"{index}_{stage}"
        try:
            figures = run_stage(env, index, folder)
            print(f"{stage}: lock_error_ps = {figures['lock_error_ps']:.2f} start_error_ps = "
                  f"{figures['start_error_ps']:.1f} power_mw = {figures['power_mw']:.2f}", flush=True)
        except (spice.SimulationError, measure.MeasureError, ValueError) as error:
            print(f"{stage}: failed: {error}", flush=True)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
