"""Hand runs on transistors at the corner of SNIPE_CORNER and SNIPE_TEMP: the held filter's droop in standby, the
first fb edge's error after wake, vmid and the oscillator's frequency after its enable at wake, or the bias block's
start-up.

Run from the project root as `python3 -m benches.wake droop|wake|start|bias`.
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


def print_wake(folder, includes, band, vctrl, delays):
    result = wake.wake_sweep(folder, includes, band, vctrl, delays)
    print(f"band = {result['band']}")
    print(f"vctrl_v = {result['vctrl']:.4f}")
    if result["preset"]:
        print(f"preset_error_mhz = {result['preset']['error_hz'] / 1e6:.3f}")
    for index, row in enumerate(result["sweep"]):
        print(f"logic_delay_ps_{index} = {row['logic_delay'] * 1e12:.1f}")
        print(f"* run rose {min(row['logic_delays']) * 1e12:.1f} to {max(row['logic_delays']) * 1e12:.1f} ps after "
              "lclk", file=sys.stderr)
        for phase, error in enumerate(row["errors"]):
            print(f"wake_error_ps_{index}_{phase} = {error * 1e12:.1f}")
        print(f"wake_error_worst_ps_{index} = {row['worst'] * 1e12:.1f}")
    retimes = [delay for row in result["sweep"] for delay in row["retime_delays"]]
    for phase, delay in enumerate(result["sweep"][0]["wake_delays"]):
        print(f"wake_delay_ns_{phase} = {delay * 1e9:.4f}")
    print(f"retime_delay_ps = {sum(retimes) / len(retimes) * 1e12:.1f}")
    print(f"retime_delay_spread_ps = {(max(retimes) - min(retimes)) * 1e12:.1f}")
    print(f"wake_error_worst_ps = {wake.worst([row['worst'] for row in result['sweep']]) * 1e12:.1f}")
    if result["change"] is not None:
        print(f"wake_error_change_ps = {result['change'] * 1e12:.2f}")


def print_start(folder, includes, band, vctrl):
    result = wake.oscillator_start(folder, includes, band, vctrl)
    print(f"settled_ghz = {result['settled'] / 1e9:.6f}")
    for when, offset in zip(result["times"], result["drift"]):
        print(f"drift_mhz_{when * 1e9:.0f}ns = {offset / 1e6:.3f}")
    print(f"vmid_standby_v = {result['vmid_standby']:.5f}")
    print(f"vmid_end_v = {result['vmid_end']:.5f}")
    print(f"wake_vmid_mv = {abs(result['vmid_move']) * 1e3:.2f}")
    print(f"wake_vmid_peak_mv = {result['vmid_peak'] * 1e3:.2f}")
    print(f"wake_drift_mhz = {abs(result['drift_move']) / 1e6:.3f}")
    print(f"wake_drift_peak_mhz = {result['drift_peak'] / 1e6:.3f}")


def print_bias(folder, includes):
    result = wake.bias_ready(folder, includes)
    print(f"bias_ready_us = {result['ready'] * 1e6:.4f}")
    print(f"vmid_ready_us = {result['vmid_ready'] * 1e6:.4f}")
    print(f"icp_ready_us = {result['icp_ready'] * 1e6:.4f}")
    print(f"vmid_v = {result['vmid']:.4f}")
    print(f"icp_ua = {result['icp'] * 1e6:.3f}")


def main():
    parser = argparse.ArgumentParser(description="Droop of the held filter in standby, error of the first fb edge "
                                                 "after wake, the oscillator's start at wake, or bias start-up, at "
                                                 "the corner of SNIPE_CORNER and SNIPE_TEMP.")
    parser.add_argument("figure", choices=["droop", "wake", "start", "bias"])
    parser.add_argument("--folder", help="run folder, by default under build/hand/wake")
    parser.add_argument("--vctrl", type=float, nargs="+", help="droop: held levels; wake: vctrl with --band")
    parser.add_argument("--band", type=int, help="wake: band, with --vctrl, instead of the tuning runs; start: band")
    parser.add_argument("--alone", action="store_true", help="droop: the filter and pump without the oscillator")
    parser.add_argument("--logic-delay-ps", type=float, nargs="+",
                        default=[delay * 1e12 for delay in wake.LOGIC_DELAYS_S],
                        help="wake: the logic's delays after lclk, by default five from 300 to 3000 ps")
    args = parser.parse_args()
    if args.figure == "wake" and ((args.band is None) != (args.vctrl is None) or (args.vctrl and len(args.vctrl) != 1)):
        parser.error("wake takes --band and one --vctrl together, or neither")
    if args.figure == "start" and (args.band is None or args.vctrl is None or len(args.vctrl) != 1):
        parser.error("start takes --band and one --vctrl")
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
                       [delay * 1e-12 for delay in args.logic_delay_ps])
        elif args.figure == "start":
            print_start(folder, includes, args.band, args.vctrl[0])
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
