"""Channel model"""

import argparse
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SPICE_PATH = ROOT / "benches" / "parts" / "channel.spice"

UI = 500e-12
EDGE = 60e-12


@dataclass(frozen=True)
class Channel:
    """One side of the pair as an RLGC ladder, values per metre of line.

    Each skin pair (r, l) is a resistor in parallel with an inductor, so it
    adds r above its corner r/(2 pi l). Each dielectric pair (g, c) is a
    capacitor c in series with a resistor 1/g, so it adds g above its corner
    g/(2 pi c).

    c_pad is the pad and ESD capacitance at each end. The receiver's own
    netlist carries its pad diodes, so the receive end of the written ladder
    holds c_pad less c_receiver_esd, the diodes' capacitance at vcm_rx.
    """

    length: float = 0.08
    sections: int = 40
    r_dc: float = 25.0
    l: float = 333e-9
    c: float = 133e-12
    skin: tuple = ()
    dielectric: tuple = ()
    c_pad: float = 200e-15
    c_receiver_esd: float = 0.0
    z_port: float = 50.0

    def __post_init__(self):
        scalars = {
            "length": self.length, "r_dc": self.r_dc, "l": self.l,
            "c": self.c, "c_pad": self.c_pad, "c_receiver_esd": self.c_receiver_esd, "z_port": self.z_port,
        }
        for name, value in scalars.items():
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"channel {name} must be a finite number, got {value!r}")
        for name in ("length", "l", "c", "z_port"):
            if scalars[name] <= 0:
                raise ValueError(f"channel {name} must be positive, got {scalars[name]}")
        for name in ("r_dc", "c_pad", "c_receiver_esd"):
            if scalars[name] < 0:
                raise ValueError(f"channel {name} must not be negative, got {scalars[name]}")
        if self.c_receiver_esd > self.c_pad:
            raise ValueError(f"channel c_receiver_esd {self.c_receiver_esd} exceeds c_pad {self.c_pad}")
        if isinstance(self.sections, bool) or not isinstance(self.sections, int) or self.sections < 1:
            raise ValueError(f"channel sections must be a positive integer, got {self.sections!r}")
        for name in ("skin", "dielectric"):
            for pair in getattr(self, name):
                if len(pair) != 2:
                    raise ValueError(f"channel {name} entry {pair!r} is not a pair")
                for value in pair:
                    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                        raise ValueError(f"channel {name} entry {pair!r} must hold two positive numbers")

    @property
    def c_receiver_pad(self):
        return self.c_pad - self.c_receiver_esd

    @property
    def step(self):
        return self.length / self.sections

    def section(self):
        """Element values of one ladder section."""
        step = self.step
        return {
            "r_dc": self.r_dc * step,
            "l": self.l * step,
            "c": self.c * step,
            "skin": [(r * step, l * step) for r, l in self.skin],
            "dielectric": [(1.0 / (g * step), c * step) for g, c in self.dielectric],
        }


# Fitted for 8.25 dB at 1 GHz with the pads. The skin corners step by 4 from
# 25 MHz with r growing as the root of the corner, and the dielectric corners
# step by 4 from 100 MHz with g growing as the corner. l and c hold 50 ohm at
# 1 GHz once the branches' own inductance and capacitance are counted.
NOMINAL = Channel(
    l=2.062e-07,
    c=7.497e-11,
    skin=(
        (89.63, 5.706e-07),
        (179.3, 2.853e-07),
        (358.5, 1.427e-07),
        (717.1, 7.133e-08),
        (1434.0, 3.566e-08),
        (2868.0, 1.783e-08),
    ),
    dielectric=(
        (0.0129, 2.053e-11),
        (0.05159, 2.053e-11),
        (0.2064, 2.053e-11),
        (0.8254, 2.053e-11),
        (3.302, 2.053e-11),
    ),
    # pad_esd's two diodes on one pad at tt, inp at 7/9 of avdd, by .ac at 1 GHz (32.3 fF to avdd, 9.2 fF to vss)
    c_receiver_esd=41.5e-15,
)


def series_impedance(channel, freq):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    part = channel.section()
    z = part["r_dc"] + s * part["l"]
    for r, l in part["skin"]:
        z = z + r * s * l / (r + s * l)
    return z


def shunt_admittance(channel, freq):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    part = channel.section()
    y = s * part["c"]
    for r, c in part["dielectric"]:
        y = y + s * c / (1.0 + s * r * c)
    return y


def abcd(channel, freq, receiver_esd=False):
    """ABCD matrices, shape (len(freq), 2, 2), pad to pad.

    They describe the written subcircuit, or with RECEIVER_ESD the channel with
    the receiver's diodes as their capacitance at vcm_rx, the whole c_pad at
    each end.
    """
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    z = series_impedance(channel, freq)
    y = shunt_admittance(channel, freq)
    one = np.ones_like(z)
    zero = np.zeros_like(z)
    section = np.stack([np.stack([one + z * y, z], -1), np.stack([y, one], -1)], -2)

    def pad(capacitance):
        shunt = 2j * np.pi * freq * capacitance
        return np.stack([np.stack([one, zero], -1), np.stack([shunt, one], -1)], -2)

    # Cascade by squaring
    ladder = np.broadcast_to(np.eye(2, dtype=complex), section.shape).copy()
    power = section
    count = channel.sections
    while count:
        if count & 1:
            ladder = ladder @ power
        power = power @ power
        count >>= 1
    return pad(channel.c_pad) @ ladder @ pad(channel.c_pad if receiver_esd else channel.c_receiver_pad)


def s21(channel, freq, receiver_esd=False):
    m = abcd(channel, freq, receiver_esd)
    z0 = channel.z_port
    a, b, c, d = m[:, 0, 0], m[:, 0, 1], m[:, 1, 0], m[:, 1, 1]
    return 2.0 / (a + b / z0 + c * z0 + d)


def loss_db(channel, freq, receiver_esd=False):
    return -20.0 * np.log10(np.abs(s21(channel, freq, receiver_esd)))


def pulse_spectrum(freq, ui=UI, edge=EDGE):
    """Spectrum of a unit trapezoid starting at t = 0, 50 % width ui."""
    freq = np.asarray(freq, dtype=float)
    return ui * np.sinc(freq * ui) * np.sinc(freq * edge) * np.exp(-1j * np.pi * freq * (ui + edge))


def pulse_response(channel, ui=UI, edge=EDGE, dt=1e-12, span=40.96e-9):
    """Load voltage for a 1 V source pulse through z_port at each end."""
    count = int(round(span / dt))
    freq = np.fft.rfftfreq(count, dt)
    spectrum = 0.5 * s21(channel, freq) * pulse_spectrum(freq, ui, edge)
    time = np.arange(count) * dt
    return time, np.fft.irfft(spectrum, count) / dt


def cursors(time, response, ui=UI, pre=1, post=2):
    """Samples at ui spacing around the peak, normalised to the peak."""
    peak = int(np.argmax(response))
    offsets = np.arange(-pre, post + 1)
    values = np.interp(time[peak] + offsets * ui, time, response)
    return time[peak], response[peak], dict(zip(offsets.tolist(), (values / response[peak]).tolist()))


def group_delay(channel, freq, delta=1e6):
    phase = np.unwrap(np.angle(s21(channel, np.array([freq - delta, freq + delta]))))
    return -(phase[1] - phase[0]) / (2 * np.pi * 2 * delta)


def spice_value(value):
    return f"{value:.8g}"


def spice_subckt(channel):
    part = channel.section()
    lines = [
        "* Generated by model/channel.py --write from its NOMINAL values, do not edit",
        "* Channel model, package and board trace",
        f"* {channel.sections} sections over {channel.length * 1e3:g} mm per side",
        f"* {channel.c_pad * 1e15:g} fF of pad and ESD at each end, of which the receiver's pad diodes hold "
        f"{channel.c_receiver_esd * 1e15:g} fF in its own netlist",
        ".subckt channel inp inn outp outn",
    ]
    for side in ("p", "n"):
        lines.append("")
        lines.append(f"* side {side}")
        lines.append(f"cpad_{side}_in in{side} 0 {spice_value(channel.c_pad)}")
        for k in range(channel.sections):
            start = f"in{side}" if k == 0 else f"{side}{k}"
            end = f"out{side}" if k == channel.sections - 1 else f"{side}{k + 1}"
            node = f"{side}{k}_r"
            lines.append(f"rdc_{side}{k} {start} {node} {spice_value(part['r_dc'])}")
            for j, (r, l) in enumerate(part["skin"]):
                nxt = f"{side}{k}_s{j}"
                lines.append(f"rs{j}_{side}{k} {node} {nxt} {spice_value(r)}")
                lines.append(f"ls{j}_{side}{k} {node} {nxt} {spice_value(l)}")
                node = nxt
            lines.append(f"l_{side}{k} {node} {end} {spice_value(part['l'])}")
            lines.append(f"c_{side}{k} {end} 0 {spice_value(part['c'])}")
            for j, (r, c) in enumerate(part["dielectric"]):
                mid = f"{side}{k}_d{j}"
                lines.append(f"rd{j}_{side}{k} {end} {mid} {spice_value(r)}")
                lines.append(f"cd{j}_{side}{k} {mid} 0 {spice_value(c)}")
        lines.append(f"cpad_{side}_out out{side} 0 {spice_value(channel.c_receiver_pad)}")
    lines.append("")
    lines.append(".ends channel")
    return "\n".join(lines) + "\n"


def write_spice(channel, path=SPICE_PATH):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(spice_subckt(channel))
    print(f"wrote {path}")


def plot_loss(channel, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq = np.logspace(7, np.log10(5e9), 400)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.semilogx(freq / 1e9, loss_db(channel, freq, receiver_esd=True), color="tab:blue")
    at_1g = float(loss_db(channel, 1e9, receiver_esd=True)[0])
    axes.plot([1.0], [at_1g], "o", color="tab:red")
    axes.annotate(f"{at_1g:.2f} dB at 1 GHz", (1.0, at_1g), textcoords="offset points", xytext=(-110, 10))
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("insertion loss (dB)")
    axes.set_title(f"Channel loss between 50 ohm ports, {channel.c_pad * 1e15:g} fF pads")
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


def summary(channel):
    for freq in (100e6, 1e9, 2e9, 4e9):
        print(f"loss at {freq / 1e9:g} GHz: {float(loss_db(channel, freq, receiver_esd=True)[0]):.3f} dB, "
              f"{float(loss_db(channel, freq)[0]):.3f} dB without the receiver's diodes")
    print(f"group delay at 1 GHz: {group_delay(channel, 1e9) * 1e12:.1f} ps")
    time, response = pulse_response(channel)
    peak_time, peak, taps = cursors(time, response)
    print(f"pulse peak: {peak * 1e3:.2f} mV at {peak_time * 1e12:.0f} ps for a 1 V source")
    print("cursors: " + ", ".join(f"h{k} = {v:.3f}" for k, v in taps.items()))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Channel model")
    parser.add_argument("--write", nargs="?", const=str(SPICE_PATH), metavar="FILE",
                        help="write the SPICE subcircuit")
    parser.add_argument("--plot", metavar="FILE", help="write the loss plot")
    args = parser.parse_args(argv)

    summary(NOMINAL)
    if args.write:
        write_spice(NOMINAL, args.write)
    if args.plot:
        plot_loss(NOMINAL, args.plot)


if __name__ == "__main__":
    main()
