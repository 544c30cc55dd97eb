"""Clock and decoder input loads of the lane's cells"""

import argparse
import math
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches.lane import spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "giera.limits.toml"
CELLS = ("bias", "term", "ctle", "thr_dac", "slicer", "tspc_div", "demux14", "retime", "therm2gray")
PERIOD = 1e-9
EDGES = 4
FIRST_EDGE = 4

# Probe and window start of each clock load, a window holding one rising edge and the high phase after it
CLOCKS = {
    "ck_e": ("vpe", 0.15e-9),
    "ck_o": ("vpo", 0.65e-9),
    "slicer_e": ("vse", 0.15e-9),
    "slicer_o": ("vso", 0.65e-9),
}
INPUTS = {"tlo": "vpl", "tmid": "vpm", "thi": "vph"}
CHARGE = re.compile(r"^(q_\w+)\s*=\s*(\S+)\s+from=", re.M)

# Even and odd lo, mid and hi codes, 22 steps apart (150 mV at tt, 180 mV at ss), inside the slicer input's step
CODES = {"lo": 42, "mid": 64, "hi": 86}

BODY = """
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vcode code_hi 0 {vdd}

* 1 GHz clocks with 30 ps edges through 0 V probes, ck_o the complement of ck_e
vcke cke 0 pulse(0 {vdd} 0.2n 30p 30p 470p 1n)
vcko cko 0 pulse(0 {vdd} 0.7n 30p 30p 470p 1n)
vpe cke ck_e 0
vpo cko ck_o 0
vse cke ck_es 0
vso cko ck_os 0
vdata data 0 pulse(0 {vdd} 0.3n 30p 30p 970p 2n)

* Front end with the pads at the termination's CM
iref avdd iref 100u
xbias iref ib vcm_rx vcm_ck avdd 0 bias
xterm padp padn vcm_rx 0 term
xctle padp padn dp dn 0 ib vcm_rx avdd 0 ctle

* Step the slicer input between -250 and +250 mV every nanosecond, so that every slicer changes its decision at
* every edge
vsp sp dp pulse(-0.125 0.125 0.45n 30p 30p 970p 2n)
vsn sn dn pulse(0.125 -0.125 0.45n 30p 30p 970p 2n)

* Slicers with their DACs and decoders
{slicers}

* ck_e: tspc_div and the four shift registers
xtspc ck_e ck2 rx_clk dvdd 0 tspc_div
xd1 data ck_e rx_clk a0 a1 a2 a3 dvdd 0 demux14
xd2 data ck_e rx_clk b0 b1 b2 b3 dvdd 0 demux14
xd3 data ck_e rx_clk c0 c1 c2 c3 dvdd 0 demux14
xd4 data ck_e rx_clk e0 e1 e2 e3 dvdd 0 demux14

* ck_o: the two retime flops and the dummy loads
xr1 data ck_o r1 dvdd 0 retime
xr2 data ck_o r2 dvdd 0 retime
xm1 dvdd ck_o 0 m0 m1 m2 m3 dvdd 0 demux14
xm2 dvdd ck_o 0 m4 m5 m6 m7 dvdd 0 demux14
xm3 dvdd ck_o 0 m8 m9 m10 m11 dvdd 0 demux14
xm4 dvdd ck_o m12 dvdd 0 retime
xm5 dvdd ck_o m13 dvdd 0 retime
xm6 dvdd ck_o m14 dvdd 0 retime

* therm2gray inputs
vtl tl 0 pulse(0 {vdd} 0.3n 30p 30p 470p 1n)
vtm tm 0 pulse(0 {vdd} 0.3n 30p 30p 470p 1n)
vth th 0 pulse(0 {vdd} 0.3n 30p 30p 470p 1n)
vpl tl tlo 0
vpm tm tmid 0
vph th thi 0
xg1 tlo 0 0 g1m g1l dvdd 0 therm2gray
xg2 dvdd tmid 0 g2m g2l dvdd 0 therm2gray
xg3 dvdd dvdd thi g3m g3l dvdd 0 therm2gray

.option klu
.control
set num_threads=1
{saves}
tran 1p {stop}
{measures}
.endc
.end
"""


def corners(path=LIMITS):
    """Process, supply, temperature and resistor and capacitor corner of each sign-off corner."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    found = {}
    for corner in table.get("corner", []):
        found[corner["name"]] = (corner["process"], float(corner["vdd"]), float(corner["temp"]),
                                 corner.get("res", "typical"), corner.get("cap", "typical"))
    if not found:
        raise ValueError(f"{path} names no corner")
    return found


CORNERS = corners()


def header(corner):
    """The kit's models at CORNER, with its resistor and capacitor corner, as the combined library lays them out."""
    process, _, _, res, cap = CORNERS[corner]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("digital_load: PDK_ROOT is not set")
    kit = Path(pdk) / "sky130A" / "libs.tech" / "combined"
    nominal = {"typical": "nom", "high": "high", "low": "low"}
    if res not in nominal or cap not in nominal:
        raise ValueError(f"corner {corner}: unknown resistor or capacitor corner {res!r}, {cap!r}")
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{nominal[res]}.spice",
             f"continuous/parameters_cap_{nominal[cap]}.spice"]
    files += [f"continuous/models_{part}.spice" for part in ("global", "fet", "bjt", "diodes", "resistors",
                                                              "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{res}__cap_{cap}.spice", f"rescap/res_{res}__cap_{cap}__lin.spice"]
    missing = [name for name in files if not (kit / name).is_file()]
    if missing:
        raise ValueError(f"corner {corner}: the kit has no {', '.join(missing)}")
    lines = [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    return lines + [f'.include "{kit / name}"' for name in files]


def slicers():
    """Six slicers as in rx_lane, each with its DAC, and a decoder on each half."""
    lines = []
    for half in "eo":
        for position, code in CODES.items():
            bits = ["code_hi" if code >> bit & 1 else "0" for bit in range(6, -1, -1)]
            lines.append(f"xdac_{half}_{position} {' '.join(bits)} rp_{half}_{position} rn_{half}_{position} "
                         f"ib avdd 0 thr_dac")
            lines.append(f"xsl_{half}_{position} sp sn rp_{half}_{position} rn_{half}_{position} ck_{half}s "
                         f"t_{half}_{position} tb_{half}_{position} avdd 0 slicer")
        lines.append(f"xgray_{half} t_{half}_lo t_{half}_mid t_{half}_hi msb_{half} lsb_{half} dvdd 0 therm2gray")
    return "\n".join(lines)


def measures():
    """One charge measure for each clock edge and for each decoder input."""
    lines = []
    for name, (probe, start) in CLOCKS.items():
        for edge in range(EDGES):
            begin = start + (FIRST_EDGE + edge) * PERIOD
            lines.append(f"meas tran q_{name}_{edge} integ i({probe}) from={begin * 1e9:.2f}n "
                         f"to={(begin + PERIOD / 2) * 1e9:.2f}n")
    for name, probe in INPUTS.items():
        lines.append(f"meas tran q_{name} integ i({probe}) from=4.25n to=4.75n")
    return "\n".join(lines)


def deck(corner):
    _, vdd, temp, res, cap = CORNERS[corner]
    stop = max(start for _, start in CLOCKS.values()) + (FIRST_EDGE + EDGES - 0.4) * PERIOD
    lines = [f"giera clock and decoder input loads {corner}"] + header(corner)
    lines += [f".temp {temp:g}", f".param vdd={vdd}"]
    lines += [f'.include "{ROOT}/build/netlists/{cell}.spice"' for cell in CELLS]
    probes = [probe for probe, _ in CLOCKS.values()] + list(INPUTS.values())
    saves = "save " + " ".join(f"i({probe})" for probe in probes)
    body = (BODY.replace("{slicers}", slicers()).replace("{measures}", measures()).replace("{saves}", saves)
            .replace("{stop}", f"{stop * 1e9:.2f}n"))
    return "\n".join(lines) + body


def charges(text, corner):
    """The measured charges of a log by name, every one of them present and finite."""
    found = {}
    for name, value in CHARGE.findall(text):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            continue
    wanted = [f"q_{name}_{edge}" for name in CLOCKS for edge in range(EDGES)] + [f"q_{name}" for name in INPUTS]
    missing = [name for name in wanted if not math.isfinite(found.get(name, math.nan))]
    if missing:
        raise ValueError(f"digital_load at {corner}: no charge for {', '.join(missing)}")
    return found


def measure(corner, folder):
    """Charge drawn over a rising edge at each input over the supply, a capacitance in fF.

    A clock's load is the mean over four edges, one word clock period, and its range goes in NAME_min and NAME_max.
    """
    _, vdd, *_ = CORNERS[corner]
    found = charges(spice.run(deck(corner), Path(folder) / corner, "digital_load"), corner)
    loads = {}
    for name in CLOCKS:
        edges = [found[f"q_{name}_{edge}"] / vdd * 1e15 for edge in range(EDGES)]
        loads[name] = sum(edges) / EDGES
        loads[f"{name}_min"], loads[f"{name}_max"] = min(edges), max(edges)
    for name in INPUTS:
        loads[name] = found[f"q_{name}"] / vdd * 1e15
    return loads


def buffer_loads(loads):
    """The clock buffer's load on ck_e and ck_o, the digital cells and the slicers together."""
    total = {"ck_e": loads["ck_e"] + loads["slicer_e"], "ck_o": loads["ck_o"] + loads["slicer_o"]}
    if min(total.values()) <= 0:
        raise ValueError(f"the clock buffer's load must be positive, got {total}")
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description="The clock buffer's loads and the input loads of the digital "
                                                 "cells that the front-end deck leaves out")
    parser.add_argument("--folder", default=str(ROOT / "build" / "digital_load"))
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS), help="one corner, again for more")
    parser.add_argument("--jobs", type=int, default=len(CORNERS))
    args = parser.parse_args(argv)
    chosen = args.corner or list(CORNERS)
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        loads = dict(zip(chosen, pool.map(lambda corner: measure(corner, args.folder), chosen)))

    # Print the digital cells alone, as DIGITAL_LOADS takes them
    print("digital cells, mean of four edges (fF)")
    print("corner " + " ".join(f"{name:>6}" for name in ("ck_e", "ck_o", "tlo", "tmid", "thi")))
    for corner, found in loads.items():
        print(f"{corner:6} " + " ".join(f"{found[name]:6.1f}" for name in ("ck_e", "ck_o", "tlo", "tmid", "thi")))
    for corner, found in loads.items():
        for name in CLOCKS:
            print(f"digital_load: {corner} {name} {found[f'{name}_min']:.1f} to {found[f'{name}_max']:.1f} fF "
                  f"over {EDGES} edges")

    # Print the clock buffer's loads
    print("clock buffer loads, slicers and digital cells (fF)")
    print("corner    ck_e    ck_o  slicers e  slicers o")
    for corner, found in loads.items():
        total = buffer_loads(found)
        print(f"{corner:6} {total['ck_e']:7.1f} {total['ck_o']:7.1f} {found['slicer_e']:10.1f} "
              f"{found['slicer_o']:10.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
