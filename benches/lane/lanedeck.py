"""Transistor lane decks"""

import math

UI = 500e-12
CLOCK_HZ = 2e9
CLOCK_AMPLITUDE = 0.4  # open-circuit volts per side, so 400 mV peak differential at matched pads
BOARD_CAP = "100n"
CODE_NAMES = [f"c{half}_{slicer}" for half in "eo" for slicer in ("lo", "mid", "hi")]
DATA_BITS = 16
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


def deck(title, header, netlist, root, driver, codes, clock_crossing, analysis, cal=0, driver_cm=0.0):
    """A whole-lane deck: bench driver, channel, board capacitors, bench clock, IREF and rx_lane."""
    lines = [title,
             f'.include "{header}"',
             f'.include "{netlist}"',
             f'.include "{root}/cells/rx_lane.spice"',
             f'.include "{root}/benches/parts/channel.spice"',
             "",
             "* Supplies and reference",
             "vavdd avdd 0 {vdd}",
             "vdvdd dvdd 0 {vdd}",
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
             "xlane padp padn ckpadp ckpadn iref cal " + " ".join(code_nodes(codes)) + " "
             + " ".join(f"rx_data{bit}" for bit in range(DATA_BITS - 1, -1, -1)) + " rx_clk avdd dvdd 0 rx_lane",
             "",
             "* Logic input loads",
             *(f"cload{bit} rx_data{bit} 0 {LOGIC_INPUT_LOAD}" for bit in range(DATA_BITS)),
             "cload_clk rx_clk 0 20f",
             "",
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
