"""Supply slopes on the extracted top, outside CI: `make slopes` writes runs/reference/slopes.txt."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "spice"))

import resistor_temperature  # noqa: E402
from sizing.limits import merged  # noqa: E402
from sizing.runner import SimulationError, run_deck  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
PASSIVES = {"typical": ("nom", "res_typical__cap_typical"), "high": ("high", "res_high__cap_high"),
            "low": ("low", "res_low__cap_low")}
# the limits file's corners, and tt at the cold end of the range
EXTRA = [{"name": "tt_cold", "process": "tt", "temp": 0}]
RAMPS = [100e-6, 300e-6, 1e-3, 3e-3, 10e-3, 30e-3, 100e-3]
SUPPLIES = [1.4, 1.6, 1.8]
HOLD = 3e-3
WINDOW = (0.97, 1.03)
# Resistor nodes past these bounds, or a rail below ground, are beyond any state of the circuit
# (the pnp's base can rise to its junction's 0.6 V while the trim units are kicked): the kit's
# res_xhigh_po expression has left its range, and such a run is listed and not judged.
SANE = {"xref_src": (-0.05, 1.0), "xref_base": (-0.05, 0.8), "xcore_xbias_src": (-0.05, 1.0),
        "xcore_xpass_zero": (-0.1, 2.0)}


def header(corner):
    parameters, rescap = PASSIVES[corner.get("res", "typical")]
    process = corner["process"]
    lines = [f"* leith-rail top, supply slope at {corner['name']}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{parameters}.spice",
             f"continuous/parameters_cap_{parameters}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines += [f".include {KIT / name}" for name in files]
    lines.append(f".temp {corner['temp']}")
    return "\n".join(lines) + "\n"


def deck(corner, netlist, ramp, supply):
    end = ramp + HOLD
    step = min(20e-6, ramp / 200)
    probes = " ".join(f"v(xdut.{net})" for net in SANE)
    return header(corner) + f""".include {Path(netlist).resolve()}
vsup sup 0 pwl(0 0 {ramp:g} {supply:g})
rsup sup vdd 10
rtrim4 vout trim4 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
xdut vdd 0 trim4 trim3 trim2 trim1 trim0 vout vout leith_rail_top
cl vout 0 50p
iload 0 load_gate dc 1u
rload load_gate 0 100meg
xload_in load_gate load_gate 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xload_out vout load_gate 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
.control
option gminsteps=0
save v(vout) {probes}
tran 1u {end:g} 0 {step:g}
meas tran hold_v find v(vout) at={ramp + 0.5e-3:g}
meas tran low_v min v(vout) from={ramp + 0.5e-3:g} to={end:g}
meas tran high_v max v(vout) from={ramp + 0.5e-3:g} to={end:g}
meas tran end_v find v(vout) at={end:g}
meas tran vout_min min v(vout)
""" + "".join(f"meas tran {net}_min min v(xdut.{net})\nmeas tran {net}_max max v(xdut.{net})\n" for net in SANE) + """.endc
.end
"""


def scaled_netlist(corner, folder):
    """The extracted top with every res_xhigh_po body at the corner's temperature."""
    target = folder / corner["name"] / "leith_rail_top.spice"
    bodies = resistor_temperature.resistor_bodies()["leith_rail_top"]
    status = resistor_temperature.main(["build/extracted/leith_rail_top.spice", os.path.relpath(target, ROOT),
                                        str(corner["temp"]), corner.get("res", "typical"), str(bodies)])
    if status:
        raise SystemExit(f"{corner['name']}: resistor scaling failed")
    return target


def judged(figures):
    for net, (low, high) in SANE.items():
        if figures[f"{net}_min"][0] < low or figures[f"{net}_max"][0] > high:
            return f"not judged: {net} reached {figures[f'{net}_min'][0]:.3g} to {figures[f'{net}_max'][0]:.3g} V"
    if figures["vout_min"][0] < -0.1:
        return f"not judged: the rail reached {figures['vout_min'][0]:.3g} V"
    low, high = figures["low_v"][0], figures["high_v"][0]
    inside = WINDOW[0] <= low and high <= WINDOW[1]
    return f"{'inside' if inside else 'OUTSIDE'}: rail {low:.4f} to {high:.4f} V"


def one(job):
    corner, netlist, ramp, supply, folder = job
    name = f"{corner['name']}_{ramp * 1e3:g}ms_{supply:g}V"
    expected = ["hold_v", "low_v", "high_v", "end_v", "vout_min"] + [f"{net}_{end}" for net in SANE for end in ("min", "max")]
    try:
        figures = run_deck(folder / name, deck(corner, netlist, ramp, supply), expected=expected)
    except SimulationError as error:
        return corner["name"], ramp, supply, f"failed: {error}"
    return corner["name"], ramp, supply, judged(figures)


def main(argv):
    os.chdir(ROOT)
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--out", default="build/slopes")
    args = parser.parse_args(argv)
    folder = ROOT / args.out
    print("# written by benches/supply_slopes.py (make slopes): ngspice in its hsa mode with the kit's")
    print("# combined models on the extracted top, every res_xhigh_po body at the corner's temperature;")
    print("# reset code on the rail through 1 kOhm, 1 uA into 50 pF, supply ramped from 0 and held 3 ms")
    corners = merged(ROOT / "signoff/leith_rail_tc.toml")["corner"] + EXTRA
    jobs = []
    for corner in corners:
        netlist = scaled_netlist(corner, folder)
        jobs += [(corner, netlist, ramp, supply, folder) for ramp in RAMPS for supply in SUPPLIES]
    print("corner    ramp (ms)  supply (V)  rail from 0.5 ms after the ramp's end to 3 ms after it")
    with ThreadPoolExecutor(args.workers) as pool:
        for name, ramp, supply, result in pool.map(one, jobs):
            print(f"{name:9s} {ramp * 1e3:9g}  {supply:10g}  {result}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
