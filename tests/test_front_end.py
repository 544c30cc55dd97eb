"""Front-end deck and the digital loads that stand in for the left-out cells"""

from pathlib import Path

import pytest

from benches.lane import digital_load, lanedeck

ROOT = Path(__file__).resolve().parent.parent
LANE = (ROOT / "cells" / "rx_lane.spice").read_text()


def instances(text):
    return {line.split()[0]: line.split() for line in text.splitlines()
            if line[:1].lower() in "xc" and not line.startswith("*")}


def test_front_end_keeps_the_analog_path_and_drops_the_digital_cells():
    print("rx_front keeps term, bias, ctle, divider, interpolator, buffer, DACs and slicers, and no digital cell")
    text = lanedeck.front_end_subckt(LANE, "tt")
    found = instances(text)
    for name in ("xterm_data", "xterm_clock", "xbias", "xctle", "xdiv", "xpi", "xckbuf",
                 "xdac_e_lo", "xdac_o_hi", "xsl_e_mid", "xsl_o_lo"):
        assert name in found
    print("the interpolator's instance, written over three lines in rx_lane, is one line with its 64 selects")
    assert found["xpi"][1:5] == ["ip", "in", "qp", "qn"] and found["xpi"][5] == "pi_sel63"
    assert found["xpi"][68:] == ["pi_sel0", "ib", "pp", "pn", "avdd", "vss", "phase_interp"]
    assert not [name for name, tokens in found.items() if tokens[-1] in lanedeck.FRONT_END_OMITTED]
    header = next(line for line in text.splitlines() if line.startswith(".subckt")).split()
    assert header[:2] == [".subckt", "rx_front"]
    assert "dvdd" not in header and "rx_clk" not in header and not any(p.startswith("rx_data") for p in header)
    assert header[-2:] == ["avdd", "vss"] and len(header) == 2 + 6 + 42 + 64 + 2
    assert header[50] == "pi_sel63" and header[113] == "pi_sel0"


def test_front_end_loads_follow_the_corner():
    print("the clock and decoder input loads are the corner's, on the right nodes")
    tt = instances(lanedeck.front_end_subckt(LANE, "tt"))
    ff = instances(lanedeck.front_end_subckt(LANE, "ff"))
    assert tt["cdig_ck_e"][1:] == ["ck_e", "vss", "94.9f"]
    assert tt["cdig_ck_o"][1:] == ["ck_o", "vss", "83.6f"]
    assert tt["cdig_o_hi"][1:] == ["t_o_hi", "vss", "3.0f"]
    assert tt["cdig_e_lo"][1:] == ["t_e_lo", "vss", "1.9f"]
    assert ff["cdig_ck_e"][3] == "96.3f"


def test_front_end_rejects_an_unknown_corner_and_a_missing_lane():
    with pytest.raises(ValueError):
        lanedeck.front_end_subckt(LANE, "nokit")
    with pytest.raises(ValueError):
        lanedeck.front_end_subckt("* no lane here\n.subckt other a b\nr1 a b 1\n.ends other\n", "tt")


def test_front_end_rejects_a_kept_cell_on_dvdd():
    print("a kept instance that still needs dvdd cannot go into rx_front")
    broken = LANE.replace("xckbuf pp pn ck_e ck_o ib avdd vss ckbuf", "xckbuf pp pn ck_e ck_o ib dvdd vss ckbuf")
    assert broken != LANE
    with pytest.raises(ValueError):
        lanedeck.front_end_subckt(broken, "tt")


def test_whole_lane_deck_unchanged_without_front_end(tmp_path):
    def driver(_cm):
        return ["vdrv_p drv_p 0 0", "vdrv_n drv_n 0 0"]
    codes = {name: 64 for name in lanedeck.CODE_NAMES}
    whole = lanedeck.deck("t", "h.spice", "n.spice", ROOT, driver, codes, 0, 0.0, [])
    assert "rx_lane.spice" in whole and " rx_lane" in whole and "vdvdd dvdd" in whole and "cload0 " in whole
    path = tmp_path / "rx_front.spice"
    front = lanedeck.deck("t", "h.spice", "n.spice", ROOT, driver, codes, 0, 0.0, [], front_end=path)
    assert str(path) in front and front.rstrip().endswith(".end")
    assert "rx_lane" not in front and "dvdd" not in front and "rx_data" not in front
    assert " avdd 0 rx_front" in front


def test_lane_deck_ties_each_select_to_its_pin():
    def driver(_cm):
        return ["vdrv_p drv_p 0 0", "vdrv_n drv_n 0 0"]
    codes = {name: 64 for name in lanedeck.CODE_NAMES}
    print("pi_sel bit 0 and bit 62 set: the last and the second select pins go to the code rail")
    text = lanedeck.deck("t", "h.spice", "n.spice", ROOT, driver, codes, 1 | 1 << 62, 0.0, [])
    instance = " ".join(line.lstrip("+") for line in text.splitlines()
                        if line.startswith("xlane") or line.startswith("+")).split()
    selects = instance[7 + 42 + 16:7 + 42 + 16 + 64]
    assert selects[0] == "0" and selects[1] == "code_hi" and selects[63] == "code_hi"
    assert selects.count("code_hi") == 2 and instance[-5:] == ["rx_clk", "avdd", "dvdd", "0", "rx_lane"]
    print("a select word wider than 64 bits, a negative one and a bool are refused")
    for bad in (1 << 64, -1, True):
        with pytest.raises(ValueError):
            lanedeck.select_nodes(bad)


def charge_log(charges):
    """An ngspice log of integ measures, each with its from= and to= as ngspice prints them."""
    return "\n".join(f"{name:<20}=  {value:.5e} from=  4.15000e-09 to=  4.65000e-09"
                     for name, value in charges.items()) + "\n"


def edges(name, *values):
    return {f"q_{name}_{edge}": value for edge, value in enumerate(values)}


CHARGES = {**edges("ck_e", 1.7e-13, 1.9e-13, 1.8e-13, 1.8e-13), **edges("ck_o", *[9e-14] * 4),
           **edges("slicer_e", *[7.2e-14] * 4), **edges("slicer_o", *[9e-14] * 4),
           "q_tlo": 3.6e-15, "q_tmid": 1.8e-15, "q_thi": 5.4e-15}
LOG = charge_log(CHARGES)


def test_digital_load_known_charges(monkeypatch, tmp_path):
    print("charge over the supply gives the capacitance of each input, a clock's the mean of its edges")
    monkeypatch.setattr(digital_load.spice, "run", lambda *args, **kwargs: LOG)
    loads = digital_load.measure("tt", tmp_path)
    assert loads["ck_e"] == pytest.approx(100.0)
    assert loads["ck_e_min"] == pytest.approx(170 / 1.8) and loads["ck_e_max"] == pytest.approx(190 / 1.8)
    assert loads["ck_o"] == pytest.approx(50.0) and loads["slicer_e"] == pytest.approx(40.0)
    assert loads["tlo"] == pytest.approx(2.0) and loads["tmid"] == pytest.approx(1.0)
    assert loads["thi"] == pytest.approx(3.0)
    ss = digital_load.measure("ss", tmp_path)
    assert ss["ck_e"] == pytest.approx(180 / 1.71)


def test_digital_load_range_in_either_order(monkeypatch, tmp_path):
    print("the edge range does not depend on which edge is the largest")
    swapped = dict(CHARGES, **edges("ck_e", 1.9e-13, 1.7e-13, 1.8e-13, 1.8e-13))
    monkeypatch.setattr(digital_load.spice, "run", lambda *args, **kwargs: charge_log(swapped))
    loads = digital_load.measure("tt", tmp_path)
    assert loads["ck_e"] == pytest.approx(100.0)
    assert loads["ck_e_min"] == pytest.approx(170 / 1.8) and loads["ck_e_max"] == pytest.approx(190 / 1.8)


def test_buffer_loads_add_slicers_to_the_cells():
    print("the clock buffer carries slicers and cells, each clock its own")
    loads = {"ck_e": 100.0, "slicer_e": 40.0, "ck_o": 50.0, "slicer_o": 30.0}
    assert digital_load.buffer_loads(loads) == pytest.approx({"ck_e": 140.0, "ck_o": 80.0})
    with pytest.raises(ValueError):
        digital_load.buffer_loads(dict(loads, ck_e=0.0, slicer_e=0.0))


def test_digital_load_missing_or_garbled_charge(monkeypatch, tmp_path):
    short = {name: value for name, value in CHARGES.items() if name != "q_slicer_o_3"}
    for text in (LOG.replace("q_thi", "x_thi"), LOG.replace("5.40000e-15", "nan"),
                 LOG.replace("7.20000e-14", "7.20000e-14x"), charge_log(short), ""):
        monkeypatch.setattr(digital_load.spice, "run", lambda *args, text=text, **kwargs: text)
        with pytest.raises(ValueError):
            digital_load.measure("tt", tmp_path)


def pulse_edges(line):
    """Rising and falling edge times of an ngspice pulse source within its first period, in ns."""
    fields = line.split("pulse(")[1].rstrip(")").split()
    delay, rise, width, period = (float(value.rstrip("np")) * (1e-3 if value.endswith("p") else 1)
                                  for value in (fields[2], fields[3], fields[5], fields[6]))
    return delay, delay + rise + width, period


def test_digital_load_windows_hold_one_rising_edge():
    print("every clock window holds the rising edge of its own source and no falling edge")
    body = digital_load.BODY
    pulses = {line.split()[1]: line for line in body.splitlines() if "pulse(" in line}
    for name, (probe, start) in digital_load.CLOCKS.items():
        probe_line = next(line for line in body.splitlines() if line.startswith(probe + " "))
        rising, falling, period = pulse_edges(pulses[probe_line.split()[1]])
        for edge in range(digital_load.EDGES):
            begin = (start + (digital_load.FIRST_EDGE + edge) * digital_load.PERIOD) * 1e9
            end = begin + digital_load.PERIOD / 2 * 1e9
            phase = [(time - begin) % period for time in (rising, falling)]
            assert phase[0] < end - begin, f"{name} edge {edge} holds no rising edge"
            assert phase[1] > end - begin, f"{name} edge {edge} holds a falling edge"


def test_digital_load_header_follows_the_resistor_and_capacitor_corner(monkeypatch, tmp_path):
    print("the ss deck takes the kit's high resistor and capacitor corner, as sign-off does")
    kit = tmp_path / "sky130A" / "libs.tech" / "combined"
    for folder in ("continuous", "corners/ss", "corners/tt", "rescap"):
        (kit / folder).mkdir(parents=True, exist_ok=True)
    names = ["continuous/parameters_fet_ss.spice", "continuous/parameters_fet_tt.spice",
             "continuous/parameters_res_high.spice", "continuous/parameters_cap_high.spice",
             "continuous/parameters_res_nom.spice", "continuous/parameters_cap_nom.spice",
             "corners/ss.spice", "corners/tt.spice", "corners/ss/specialized_cells.spice",
             "corners/tt/specialized_cells.spice", "rescap/res_high__cap_high.spice",
             "rescap/res_high__cap_high__lin.spice", "rescap/res_typical__cap_typical.spice",
             "rescap/res_typical__cap_typical__lin.spice"]
    names += [f"continuous/models_{part}.spice" for part in ("global", "fet", "bjt", "diodes", "resistors",
                                                             "capacitors")]
    for name in names:
        (kit / name).write_text("* stand-in\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    ss = "\n".join(digital_load.header("ss"))
    assert "parameters_cap_high.spice" in ss and "res_high__cap_high.spice" in ss and "parameters_fet_ss" in ss
    tt = "\n".join(digital_load.header("tt"))
    assert "parameters_cap_nom.spice" in tt and "res_typical__cap_typical.spice" in tt
    with pytest.raises(ValueError):
        digital_load.header("ff")


def test_digital_load_corners_come_from_the_limits(tmp_path):
    assert digital_load.CORNERS["ss"] == ("ss", 1.71, 125.0, "high", "high")
    assert digital_load.CORNERS["tt"][3:] == ("typical", "typical")
    empty = tmp_path / "empty.toml"
    empty.write_text('kind = "models"\n')
    with pytest.raises(ValueError):
        digital_load.corners(empty)
