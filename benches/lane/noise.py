"""Noise and clock jitter of the lane"""

import math
import re

import numpy as np

from benches.lane import lanedeck, waves

# Noise is integrated over this band: above the board capacitors' corner and past the CTLE's own bandwidth
NOISE_START_HZ = 1e6
NOISE_STOP_HZ = 10e9
NOISE_POINTS_PER_DECADE = 20

# cml_latch output stage: res_high_po_2p85 load of L = 5.38 and half of its 12-unit tail on each side
DIVIDER_LOAD = "sky130_fd_pr__res_high_po_2p85 L=5.38 mult=1 m=1"
DIVIDER_HALF_TAIL = "sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=1 m=6"

# The last ckbuf nodes whose operating point sits on the clock's crossing, the outputs of the second self-biased
# inverters. Later stages are not at their own switching point in an operating point, so .noise there means little.
CLOCK_NODES = ("s2p", "s2n")
CLOCK_OUTPUT_NODES = {"s2p": "ck_e", "s2n": "ck_o"}

SLICER_NAMES = ("e_lo", "e_mid", "e_hi", "o_lo", "o_mid", "o_hi")

# The hi DAC's code is as far from mid-scale as lo's, and its output noise was the largest of the three at tt
NOISE_DAC = "e_hi"

NOISE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eEinfa]+)\s*$", re.M)


def control(commands):
    return [".control", "set num_threads=1", *commands, ".endc"]


def noise_commands(label, output, source):
    return [f"noise {output} {source} dec {NOISE_POINTS_PER_DECADE} {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}",
            f"echo {label}_v = $&onoise_total"]


def code_bits(code):
    if not 0 <= code <= 127:
        raise ValueError(f"code {code} is outside 0..127")
    return " ".join("code_hi" if code >> bit & 1 else "0" for bit in range(6, -1, -1))


def loaded_front_end(title, header, netlist, root, codes, driver_n):
    """Deck lines of the front end behind the channel, the CTLE loaded by its six slicers and their DACs at CODES.

    The driver's p side carries ac 1 and its n side the source DRIVER_N. The slicer clocks are held low, so the CTLE
    sees the slicers' input pairs in reset.
    """
    lines = [title, f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{root}/benches/parts/channel.spice"', "",
             "* Supplies and reference",
             "vavdd avdd 0 {vdd}", "vcode code_hi 0 {vdd}", "iref avdd iref 100u", "vcal cal 0 0", "",
             "* Bench driver idle, 50 ohm per side, through the channel and board capacitors",
             "vdrv_p drv_p 0 0 ac 1", f"vdrv_n drv_n 0 {driver_n}",
             "rdrv_p drv_p tx_p 50", "rdrv_n drv_n tx_n 50",
             "xchannel tx_p tx_n rx_p rx_n channel",
             f"cac_p rx_p padp {lanedeck.BOARD_CAP}", f"cac_n rx_n padn {lanedeck.BOARD_CAP}", "",
             "* Front end",
             "xterm_data padp padn vcm_rx 0 term",
             "xesd_data padp padn avdd 0 pad_esd",
             "xbias iref ib vcm_rx vcm_ck avdd 0 bias",
             "xctle padp padn dp dn cal ib vcm_rx avdd 0 ctle", "",
             "* Slicers in reset and their DACs"]
    for name, code in zip(SLICER_NAMES, codes):
        lines += [f"xdac_{name} {code_bits(code)} rp_{name} rn_{name} ib avdd 0 thr_dac",
                  f"xsl_{name} dp dn rp_{name} rn_{name} 0 q_{name} qb_{name} avdd 0 slicer"]
    return lines


def ctle_deck(title, header, netlist, root, codes):
    """.noise of the loaded front end at the slicer input, and of the even half's hi DAC at refp - refn."""
    lines = loaded_front_end(title, header, netlist, root, codes, "0")
    commands = ["op", "echo ctle_out_cm_v = $&v(dp)"]
    commands += noise_commands("ctle_noise", "v(dp,dn)", "vdrv_p")
    commands += noise_commands("dac_noise", f"v(rp_{NOISE_DAC},rn_{NOISE_DAC})", "vdrv_p")
    lines += ["", "* No KLU: it breaks .noise", *control(commands), ".end", ""]
    return "\n".join(lines)


def clock_deck(title, header, netlist, select_nodes):
    """The interpolator and ckbuf at their operating point, fed by stand-ins of the divider's two output stages and
    loaded by the three slicers on each of ck_e and ck_o, with the interpolator's selects tied to SELECT_NODES.

    The TSPC divider and the demux14 flops are left off. With a mid-rail clock their operating point took ten
    times as long as the rest at ff, and s2p and s2n sit two inverter stages before the clock outputs.
    """
    lines = [title, f'.include "{header}"', f'.include "{netlist}"', "",
             "vavdd avdd 0 {vdd}", "vcode code_hi 0 {vdd}", "iref avdd iref 100u",
             "xbias iref ib vcm_rx vcm_ck avdd 0 bias", "",
             "* Divider output stages at their crossing: the latch's poly loads and half its tail current each side",
             "vref avdd avdd_ref 0 ac 1"]
    for output in ("ip", "in", "qp", "qn"):
        lines += [f"xload_{output} {output} avdd_ref 0 {DIVIDER_LOAD}",
                  f"xtail_{output} {output} ib 0 0 {DIVIDER_HALF_TAIL}", f"cout_{output} {output} 0 3f"]
    lines += ["", "* Interpolator, buffer and its loads",
              "xpi ip in qp qn " + " ".join(select_nodes) + " ib pp pn avdd 0 phase_interp",
              "xckbuf pp pn ck ckb ib avdd 0 ckbuf"]
    for index, clock in enumerate(("ck", "ck", "ck", "ckb", "ckb", "ckb")):
        lines.append(f"xsl{index} vcm_rx vcm_rx vcm_rx vcm_rx {clock} q{index} qb{index} avdd 0 slicer")
    commands = ["op", *(f"echo op_{node}_v = $&v(xckbuf.{node})" for node in CLOCK_NODES)]
    for node in CLOCK_NODES:
        commands += noise_commands(f"noise_{node}", f"v(xckbuf.{node})", "vref")
    lines += ["", "* No KLU: it breaks .noise", *control(commands), ".end", ""]
    return "\n".join(lines)


def read_figures(text, names):
    """The named 'NAME = number' lines of an ngspice log, each finite, or raise ValueError."""
    found = {}
    for name, number in NOISE_LINE.findall(text):
        found[name.lower()] = number
    figures = {}
    for name in names:
        if name not in found:
            raise ValueError(f"the noise run printed no {name}")
        try:
            value = float(found[name])
        except ValueError:
            raise ValueError(f"the noise run printed {name} = {found[name]!r}, not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"the noise run gave {name} = {value}")
        figures[name] = value
    return figures


def positive_noise(figures, names):
    """Refuse a noise figure that is zero or negative, as a device with negative thermal noise would give."""
    for name in names:
        if figures[name] <= 0:
            raise ValueError(f"{name} = {figures[name]} V rms is not positive; a device model may give negative "
                             "thermal noise")
    return figures


def crossing_slopes(time, values, level, rising=True, after=0.0):
    """Slope at each crossing of LEVEL after time AFTER, from the two samples around it, V/s."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    instants = waves.crossings(time, values, level, rising=rising)
    instants = instants[instants > after]
    if instants.size == 0:
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V after {after:.3g} s")
    index = np.searchsorted(time, instants) - 1
    return (values[index + 1] - values[index]) / (time[index + 1] - time[index])


def rise_time(time, values, low, high, after=0.0):
    """Mean time from each rising crossing of LOW to the next rising crossing of HIGH, seconds."""
    starts = waves.crossings(time, values, low, rising=True)
    ends = waves.crossings(time, values, high, rising=True)
    starts = starts[starts > after]
    if starts.size == 0:
        raise ValueError(f"no rising crossing of {low:.3f} V after {after:.3g} s")
    times = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            times.append(later[0] - start)
    if not times:
        raise ValueError(f"no rising crossing of {high:.3f} V follows one of {low:.3f} V")
    return float(np.mean(times))


def jitter(noise_v, slope_v_per_s):
    """Timing jitter, seconds rms, of a crossing whose noise is NOISE_V rms and slope SLOPE_V_PER_S."""
    noise_v, slope_v_per_s = float(noise_v), float(slope_v_per_s)
    if not (math.isfinite(noise_v) and noise_v >= 0):
        raise ValueError(f"noise {noise_v} V rms is not a finite, non-negative number")
    if not (math.isfinite(slope_v_per_s) and slope_v_per_s != 0):
        raise ValueError(f"slope {slope_v_per_s} V/s cannot time a crossing")
    return noise_v / abs(slope_v_per_s)
