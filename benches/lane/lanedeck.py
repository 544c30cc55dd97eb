"""Transistor lane decks"""

import math

UI = 500e-12
CLOCK_HZ = 2e9
CLOCK_AMPLITUDE = 0.4  # open-circuit volts per side, so 400 mV peak differential at matched pads
BOARD_CAP = "100n"
CODE_NAMES = [f"c{half}_{slicer}" for half in "eo" for slicer in ("lo", "mid", "hi")]
DATA_BITS = 16
SELECT_BITS = 64
LOGIC_INPUT_LOAD = "5f"
DIVIDER_START = ".ic v(xlane.ip)={0.8 * vdd} v(xlane.in)={0.55 * vdd}"


def code_nodes(codes):
    """The 42 code pins of rx_lane, each tied to the bench's high or low code rail."""
    nodes = []
    for name in CODE_NAMES:
        code = codes[name]
        if not 0 <= code <= 127:
            raise ValueError(f"code {name} = {code} is outside 0..127")
        nodes += ["code_hi" if code >> bit & 1 else "0" for bit in range(6, -1, -1)]
    return nodes


def select_nodes(pi_sel):
    """The 64 interpolator select pins of rx_lane, pi_sel63 first, each tied to the code rail or to ground."""
    if isinstance(pi_sel, bool) or not isinstance(pi_sel, int) or not 0 <= pi_sel < 1 << SELECT_BITS:
        raise ValueError(f"pi_sel must be a {SELECT_BITS}-bit integer, got {pi_sel!r}")
    return ["code_hi" if pi_sel >> bit & 1 else "0" for bit in range(SELECT_BITS - 1, -1, -1)]


def clock_source(crossing):
    """The 2 GHz bench clock, differential, with a rising zero crossing at time CROSSING (modulo its period).

    The sine starts at zero after a delay rather than with a phase, because the operating point charges the board
    capacitors to the source's value at time zero, which would then sit on the pads as a differential offset.
    """
    delay = crossing % (1.0 / CLOCK_HZ)
    return [f"vck_p ck_src_p 0 sin(0 {CLOCK_AMPLITUDE} {CLOCK_HZ:g} {delay:.6e} 0 0)",
            f"vck_n ck_src_n 0 sin(0 {-CLOCK_AMPLITUDE} {CLOCK_HZ:g} {delay:.6e} 0 0)",
            "rck_p ck_src_p ck_r_p 50", "rck_n ck_src_n ck_r_n 50",
            f"cck_p ck_r_p ckpadp {BOARD_CAP}", f"cck_n ck_r_n ckpadn {BOARD_CAP}"]


# The front end leaves out the decoders, retime flops, TSPC divider and shift registers, a third of the lane's
# device instances and most of its switching nodes. The slicer clocks and outputs carry their input charge instead.
FRONT_END_OMITTED = ("therm2gray", "retime", "tspc_div", "demux14")
FRONT_END_PORTS_OMITTED = ("rx_clk", "dvdd")

# Charge drawn over a rising edge over the supply (fF), the mean of four 1 GHz edges for a clock, by
# benches/lane/digital_load.py at each corner: ck_e's tspc_div and four shift registers, ck_o's two retime flops
# and dummy loads, and therm2gray's lo, mid and hi inputs
DIGITAL_LOADS = {
    "tt": {"ck_e": 94.9, "ck_o": 83.6, "lo": 1.9, "mid": 1.9, "hi": 3.0},
    "ss": {"ck_e": 94.4, "ck_o": 82.6, "lo": 1.9, "mid": 1.9, "hi": 3.0},
    "ff": {"ck_e": 96.3, "ck_o": 85.1, "lo": 1.9, "mid": 1.9, "hi": 3.0},
}


def front_end_subckt(lane_text, corner):
    """rx_front: rx_lane without its digital cells, whose input loads become capacitors at CORNER."""
    if corner not in DIGITAL_LOADS:
        raise ValueError(f"no digital cell loads for corner {corner}")
    loads = DIGITAL_LOADS[corner]

    # Join continuation lines, then split rx_lane into its ports and its instances
    logical = []
    for line in lane_text.splitlines():
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            logical.append(line)
    ports, body, inside = [], [], False
    for line in logical:
        tokens = line.split()
        if tokens[:2] == [".subckt", "rx_lane"]:
            inside, ports = True, tokens[2:]
        elif tokens[:2] == [".ends", "rx_lane"]:
            inside = False
        elif inside and tokens[-1] not in FRONT_END_OMITTED:
            body.append(line)
    if not ports or not body:
        raise ValueError("rx_lane.spice holds no rx_lane subcircuit")
    kept = [port for port in ports if not port.startswith("rx_data") and port not in FRONT_END_PORTS_OMITTED]
    used = {token for line in body for token in line.split()[1:]}
    if used & set(FRONT_END_PORTS_OMITTED):
        raise ValueError("a kept instance of rx_lane still uses dvdd or rx_clk")

    # Add the left-out cells' input loads
    lines = ["* rx_front, written by benches/lane/lanedeck.py from cells/rx_lane.spice",
             f".subckt rx_front {' '.join(kept)}", *body,
             f"cdig_ck_e ck_e vss {loads['ck_e']}f", f"cdig_ck_o ck_o vss {loads['ck_o']}f"]
    lines += [f"cdig_{half}_{slicer} t_{half}_{slicer} vss {loads[slicer]}f"
              for half in "eo" for slicer in ("lo", "mid", "hi")]
    return "\n".join(lines + [".ends rx_front", ""])


def deck(title, header, netlist, root, driver, codes, pi_sel, clock_crossing, analysis, cal=0, driver_cm=0.0,
         front_end=None):
    """A whole-lane deck: bench driver, channel, board capacitors, bench clock, IREF and rx_lane.

    PI_SEL is the interpolator's 64-bit select word, held for the whole run. With FRONT_END, the path of a file
    that front_end_subckt wrote, the lane is rx_front instead.
    """
    codes_and_selects = " ".join(code_nodes(codes)) + "\n+ " + " ".join(select_nodes(pi_sel))
    if front_end:
        lane = f'.include "{front_end}"'
        instance = f"xlane padp padn ckpadp ckpadn iref cal {codes_and_selects}\n+ avdd 0 rx_front"
        loads = []
    else:
        lane = f'.include "{root}/cells/rx_lane.spice"'
        instance = (f"xlane padp padn ckpadp ckpadn iref cal "
                    + " ".join(code_nodes(codes)) + "\n+ "
                    + " ".join(f"rx_data{bit}" for bit in range(DATA_BITS - 1, -1, -1)) + "\n+ "
                    + " ".join(select_nodes(pi_sel)) + "\n+ rx_clk avdd dvdd 0 rx_lane")
        loads = ["* Logic input loads",
                 *(f"cload{bit} rx_data{bit} 0 {LOGIC_INPUT_LOAD}" for bit in range(DATA_BITS)),
                 "cload_clk rx_clk 0 20f", ""]
    lines = [title,
             f'.include "{header}"',
             f'.include "{netlist}"',
             lane,
             f'.include "{root}/benches/parts/channel.spice"',
             "",
             "* Supplies and reference",
             "vavdd avdd 0 {vdd}",
             *([] if front_end else ["vdvdd dvdd 0 {vdd}"]),
             "vcode code_hi 0 {vdd}",
             "iref avdd iref 100u",
             f"vcal cal 0 {'{vdd}' if cal else 0}",
             "",
             "* Bench PAM4 driver, 50 ohm per side, into the channel and board capacitors",
             *driver(driver_cm),
             "rdrv_p drv_p tx_p 50", "rdrv_n drv_n tx_n 50",
             "xchannel tx_p tx_n rx_p rx_n channel",
             f"cac_p rx_p padp {BOARD_CAP}", f"cac_n rx_n padn {BOARD_CAP}",
             "",
             "* Bench clock",
             *clock_source(clock_crossing),
             "",
             "* Lane",
             instance,
             "",
             *loads,
             "* Start the divider from one latch, because both latches are symmetric",
             DIVIDER_START,
             "",
             "* KLU is faster on the whole lane; never use it with .noise",
             ".option klu",
             "",
             *analysis,
             ".end", ""]
    return "\n".join(lines)


def circular_mean(delays, period):
    angles = [2 * math.pi * (delay % period) / period for delay in delays]
    x = sum(math.cos(a) for a in angles)
    y = sum(math.sin(a) for a in angles)
    if math.hypot(x, y) < 1e-6 * len(angles):
        raise ValueError("delays are spread over the whole period")
    return (math.atan2(y, x) / (2 * math.pi) % 1.0) * period
