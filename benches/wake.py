"""Hand runs on transistors at the corner of SNIPE_CORNER and SNIPE_TEMP: the held filter's droop in standby, the
first fb edge's error after wake, or the bias block's start-up.

Run from the project root as `python3 -m benches.wake droop|wake|bias`.
"""

import argparse
import sys
import time
from pathlib import Path

from snipe import measure, spice, wake

# HAND RUNS
def print_droop(folder, includes, levels, oscillator):
    for vctrl in levels:
        result = wake.droop(folder, includes, vctrl, oscillator=oscillator)
        tag = f"{vctrl:.2f}".replace(".", "p")
        for node, change in result["changes"].items():
            print(f"droop_{node}_mv_{tag} = {change * 1e3:.4f}")
        print(f"leakage_na_{tag} = {result['leakage'] * 1e9:.4f}")
        print(f"network_pf_{tag} = {result['capacitance'] * 1e12:.2f}")
        print(f"cpout_end_v_{tag} = {result['cpout_end']:.4f}")
        print(f"vmid_v_{tag} = {result['vmid']:.4f}")


def print_wake(folder, includes, band, vctrl, logic_delay):
    result = wake.wake_errors(folder, includes, band, vctrl, logic_delay)
    print(f"band = {result['band']}")
    print(f"vctrl_v = {result['vctrl']:.4f}")
    if result["preset"]:
        print(f"preset_error_mhz = {result['preset']['error_hz'] / 1e6:.3f}")
    print(f"logic_delay_ps = {logic_delay * 1e12:.0f}")
    for phase, (error, delay, retime) in enumerate(zip(result["errors"], result["delays"],
                                                       result["retime_delays"])):
        print(f"wake_error_ps_{phase} = {error * 1e12:.1f}")
        print(f"wake_delay_ns_{phase} = {delay * 1e9:.4f}")
        print(f"retime_delay_ps_{phase} = {retime * 1e12:.1f}")
    print(f"wake_error_worst_ps = {result['worst'] * 1e12:.1f}")


def print_bias(folder, includes):
    result = wake.bias_ready(folder, includes)
    print(f"bias_ready_us = {result['ready'] * 1e6:.4f}")
    print(f"vmid_ready_us = {result['vmid_ready'] * 1e6:.4f}")
    print(f"icp_ready_us = {result['icp_ready'] * 1e6:.4f}")
    print(f"vmid_v = {result['vmid']:.4f}")
    print(f"icp_ua = {result['icp'] * 1e6:.3f}")


def main():
    parser = argparse.ArgumentParser(description="Droop of the held filter in standby, error of the first fb edge "
                                                 "after wake, or bias start-up, at the corner of SNIPE_CORNER and "
                                                 "SNIPE_TEMP.")
    parser.add_argument("figure", choices=["droop", "wake", "bias"])
    parser.add_argument("--folder", help="run folder, by default under build/hand/wake")
    parser.add_argument("--vctrl", type=float, nargs="+", help="droop: held levels; wake: vctrl with --band")
    parser.add_argument("--band", type=int, help="wake: band, with --vctrl, instead of the tuning runs")
    parser.add_argument("--alone", action="store_true", help="droop: the filter and pump without the oscillator")
    parser.add_argument("--logic-delay-ps", type=float, default=wake.LOGIC_DELAY_S * 1e12)
    args = parser.parse_args()
    if args.figure == "wake" and ((args.band is None) != (args.vctrl is None) or (args.vctrl and len(args.vctrl) != 1)):
        parser.error("wake takes --band and one --vctrl together, or neither")
    started = time.time()
    try:
        env = spice.corner()
        folder = (Path(args.folder) if args.folder else spice.workdir("wake")) / args.figure
        includes = spice.write_includes(folder)
        print(f"corner = {env['name']}", file=sys.stderr)
        print(f"temp_c = {env['temp']:g}")
        if args.figure == "droop":
            print_droop(folder, includes, args.vctrl or wake.DROOP_VCTRL_V, not args.alone)
        elif args.figure == "wake":
            print_wake(folder, includes, args.band, args.vctrl[0] if args.vctrl else None,
                       args.logic_delay_ps * 1e-12)
        else:
            print_bias(folder, includes)
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"wake bench failed: {error}", file=sys.stderr)
        return 1
    print(f"cpu_min = {spice.cpu_minutes():.2f}")
    print(f"wall_min = {(time.time() - started) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
