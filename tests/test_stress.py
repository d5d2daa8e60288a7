"""Tests of the device-voltage measurement"""

import numpy as np
import pytest

import stress
from conftest import write_raw
from measure import MeasureError

CELLS = """
.subckt stack top gate bottom
XM1 top gate mid bottom sg13_hv_nmos w=1u l=0.45u
XM2 mid gate bottom bottom sg13_hv_nmos w=1u l=0.45u
.ends
.subckt pair c e
XQ1 c b e 0 npn13G2 Nx=1
vbias b 0 0.8
.ends
.subckt pull out gate well
XP1 out gate well well sg13_hv_pmos w=2u l=0.45u
XR1 out 0 0 rppd w=2u l=7.2u
.ends
"""
RUN = """
xs cat g 0 stack
xp col emi pair
xu up pg nw pull
.control
xfake this is not a device
.endc
"""
CARDS = """
.subckt sg13_hv_nmos d g s b
+ w=0.35u l=0.34u ng=1
.ends
.subckt sg13_hv_pmos d g s b w=0.35u
.ends
.subckt npn13G2 c b e bn
.param Nx=1
.ends
"""


def found():
    return stress.devices(*stress.read_netlist([CELLS, RUN]))


def waves(cat_peak=5.0, mid=1.0, collector=1.6, points=11):
    time = np.linspace(0, 1e-9, points)
    shape = np.sin(np.pi * time / 1e-9)
    flat = np.ones_like(time)
    return {
        "time": time,
        "cat": cat_peak * shape,
        "g": 3.3 * flat,
        "xs.mid": mid * flat,
        "col": collector * flat,
        "emi": 0.2 * flat,
        "xp.b": 0.8 * flat,
        "up": 3.0 * flat,
        "pg": 3.3 * flat,
        "nw": 3.3 * flat,
    }


def measured(data, **window):
    return stress.device_stress(data, found(), **window)


def test_flattening_maps_ports_and_inner_nodes():
    print("flattened devices and their nodes")
    devices = {name: (model, nodes) for name, model, nodes in found()}
    assert devices["xs.xm1"] == ("sg13_hv_nmos", ["cat", "g", "xs.mid", "0"])
    assert devices["xs.xm2"] == ("sg13_hv_nmos", ["xs.mid", "g", "0", "0"])
    assert devices["xp.xq1"] == ("npn13g2", ["col", "xp.b", "emi", "0"])
    assert devices["xu.xp1"] == ("sg13_hv_pmos", ["up", "pg", "nw", "nw"])
    assert len(devices) == 4


def test_worst_vds_and_vce(tmp_path):
    print("largest VDS and VCE of a known run")
    write_raw(tmp_path / "a.raw", waves())
    worst = stress.device_stress(stress.read_raw(tmp_path / "a.raw"), found())
    assert worst["hv_max_v"][:3] == (pytest.approx(4.0), "xs.xm1", "drain to source")
    assert worst["vce_max_v"][:3] == (pytest.approx(1.4), "xp.xq1", "collector to emitter")


def test_worst_picks_either_device():
    print("the lower device is the worst when the middle node sits high")
    data = waves(4.0, 3.9, 0.5)
    data["cat"] = np.full_like(data["time"], 4.0)
    worst = measured(data)
    assert worst["hv_max_v"][:2] == (pytest.approx(3.9), "xs.xm2")
    assert worst["vce_max_v"][0] == pytest.approx(0.3)


def test_vgs_counts_with_its_sign():
    print("a negative gate counts by its size")
    data = waves(0.0, 0.0, 0.5)
    data["g"] = np.full_like(data["time"], -3.7)
    assert measured(data)["hv_max_v"][0] == pytest.approx(3.7)


def test_junctions_to_the_bulk():
    print("drain, source, well and collector junctions, reverse bias only")
    worst = measured(waves())
    assert worst["junction_max_v"][:3] == (pytest.approx(5.0), "xs.xm1", "drain to bulk")

    # the PMOS well 6 V above the substrate
    data = waves(cat_peak=2.0)
    data["nw"] = data["pg"] = np.full_like(data["time"], 6.0)
    data["up"] = np.full_like(data["time"], 5.5)
    assert measured(data)["junction_max_v"][:3] == (pytest.approx(6.0), "xu.xp1", "well to substrate")

    # the PMOS drain 4 V below its well
    data["up"] = np.full_like(data["time"], -1.0)
    data["nw"] = data["pg"] = np.full_like(data["time"], 3.0)
    assert measured(data)["junction_max_v"][:3] == (pytest.approx(4.0), "xu.xp1", "well to drain")

    # the npn collector 7 V above the substrate
    data = waves(cat_peak=2.0, collector=7.0)
    assert measured(data)["junction_max_v"][:3] == (pytest.approx(7.0), "xp.xq1", "collector to substrate")


def test_junction_worst_in_both_orders():
    print("junction worst, either device first")
    for cat, collector, expected in ((6.0, 4.0, ("xs.xm1", 6.0)), (4.0, 6.0, ("xp.xq1", 6.0))):
        worst = measured(waves(cat_peak=cat, collector=collector))["junction_max_v"]
        assert worst[1] == expected[0]
        assert worst[0] == pytest.approx(expected[1])


def test_forward_junction_does_not_count():
    print("a forward-biased drain junction reads below zero")
    data = waves(cat_peak=0.0, mid=-0.6, collector=0.0)
    for name in ("g", "up", "pg", "nw", "emi", "xp.b"):
        data[name] = np.zeros_like(data["time"])
    data["emi"] = np.full_like(data["time"], -0.1)
    data["xp.b"] = np.full_like(data["time"], 0.5)
    worst = measured(data)
    assert worst["junction_max_v"][0] == pytest.approx(0.0)
    assert worst["veb_max_v"][0] == pytest.approx(0.0)


def test_gate_to_bulk_only_when_accumulated():
    print("gate to bulk of an accumulated channel")
    # NMOS gates 0.5 V below the bulk
    data = waves()
    data["g"] = np.full_like(data["time"], -0.5)
    assert measured(data)["gate_bulk_max_v"][:2] == (pytest.approx(0.5), "xs.xm1")

    # PMOS gate 0.7 V above its well, NMOS gates inverted
    data = waves()
    data["pg"] = np.full_like(data["time"], 4.0)
    assert measured(data)["gate_bulk_max_v"][:3] == (pytest.approx(0.7), "xu.xp1", "gate to well, accumulated")

    # both channels inverted: nothing accumulated, 3.3 V of inversion is not counted
    data = waves()
    data["pg"] = np.zeros_like(data["time"])
    assert measured(data)["gate_bulk_max_v"][:3] == (0.0, "", "")


def test_gate_to_bulk_worst_in_both_orders():
    print("accumulated worst, either device first")
    for nmos_gate, pmos_gate, expected in ((-1.0, 3.8, ("xs.xm1", 1.0)), (-0.2, 4.5, ("xu.xp1", 1.2))):
        data = waves()
        data["g"] = np.full_like(data["time"], nmos_gate)
        data["pg"] = np.full_like(data["time"], pmos_gate)
        worst = measured(data)["gate_bulk_max_v"]
        assert worst[1] == expected[0]
        assert worst[0] == pytest.approx(expected[1])


def test_reverse_veb_and_vcb():
    print("npn reverse VEB and VCB")
    data = waves()
    # the base dips to -0.25 V in the middle of the run, with the emitter at 0.75 V
    data["emi"] = np.full_like(data["time"], 0.75)
    data["xp.b"] = np.where(np.abs(data["time"] - 0.5e-9) < 0.05e-9, -0.25, 1.5)
    worst = measured(data)
    assert worst["veb_max_v"][:3] == (pytest.approx(1.0), "xp.xq1", "emitter to base")
    assert worst["vcb_max_v"][:3] == (pytest.approx(1.85), "xp.xq1", "collector to base")

    # a forward-biased emitter reads 0
    data["xp.b"] = np.full_like(data["time"], 1.5)
    assert measured(data)["veb_max_v"][0] == 0.0


def two_npn():
    cells = CELLS + """
.subckt pair2 c e b
XQ2 c b e 0 npn13G2 Nx=1
.ends
"""
    return stress.devices(*stress.read_netlist([cells, RUN + "xq col2 emi2 base2 pair2\n"]))


def test_npn_worst_in_both_orders():
    print("reverse VEB and VCB worst, either npn first")
    cases = (
        ((0.9, 2.0), (0.7, 1.0), "xp.xq1", 0.9, "xp.xq1", 2.2),
        ((0.7, 1.0), (0.9, 2.0), "xq.xq2", 0.9, "xq.xq2", 2.2),
        ((0.9, 1.0), (0.7, 2.0), "xp.xq1", 0.9, "xq.xq2", 2.0),
    )
    for (veb1, col1), (veb2, col2), veb_device, veb, vcb_device, vcb in cases:
        data = waves()
        flat = np.ones_like(data["time"])
        data["emi"], data["xp.b"], data["col"] = 0.7 * flat, (0.7 - veb1) * flat, col1 * flat
        data["emi2"], data["base2"], data["col2"] = 0.7 * flat, (0.7 - veb2) * flat, col2 * flat
        worst = stress.device_stress(data, two_npn())
        assert worst["veb_max_v"][:2] == (pytest.approx(veb), veb_device)
        assert worst["vcb_max_v"][:2] == (pytest.approx(vcb), vcb_device)


def test_window_limits_the_peak():
    print("only the window counts")
    data = waves(points=101)
    for name in ("up", "pg", "nw"):
        data[name] = np.zeros_like(data["time"])
    worst = measured(data, start=0.8e-9)
    assert worst["junction_max_v"][0] == pytest.approx(5.0 * np.sin(0.8 * np.pi), rel=1e-6)
    with pytest.raises(MeasureError):
        measured(data, start=2e-9)


def test_report_names_the_device(capsys):
    print("printed figures with their devices")
    figures = stress.report(measured(waves()))
    out = capsys.readouterr().out
    assert "junction_max_v 5 V: xs.xm1 (cat g xs.mid 0), drain to bulk" in out
    assert figures["junction_max_v"] == pytest.approx(5.0)
    assert set(figures) == set(stress.FIGURES)


def test_raw_round_trip(tmp_path):
    print("every trace of a written raw file comes back exactly")
    data = waves()
    data["i(v.xsupply.vsource_33)"] = np.linspace(-1e-3, 2e-3, data["time"].size)
    write_raw(tmp_path / "r.raw", {name if name == "time" or name.startswith("i(") else f"v({name})": wave for name, wave in data.items()})
    read = stress.read_raw(tmp_path / "r.raw")
    assert set(read) == set(data)
    for name, wave in data.items():
        assert np.array_equal(read[name], wave)


def test_missing_node_and_garbled_raw_fail(tmp_path):
    print("missing node, cut-short, non-finite, absent and garbled raw files")
    data = waves()
    del data["xs.mid"]
    write_raw(tmp_path / "d.raw", data)
    with pytest.raises(MeasureError, match="xs.mid"):
        stress.device_stress(stress.read_raw(tmp_path / "d.raw"), found())
    data = waves()
    del data["nw"]
    with pytest.raises(MeasureError, match="nw"):
        measured(data)
    write_raw(tmp_path / "e.raw", waves())
    blob = (tmp_path / "e.raw").read_bytes()
    (tmp_path / "f.raw").write_bytes(blob[:-100])
    with pytest.raises(MeasureError, match="cannot be read"):
        stress.read_raw(tmp_path / "f.raw")
    (tmp_path / "h.raw").write_bytes(blob[:blob.index(b"Binary:")])
    with pytest.raises(MeasureError, match="variables"):
        stress.read_raw(tmp_path / "h.raw")
    data = waves()
    data["col"][4] = np.nan
    write_raw(tmp_path / "n.raw", data)
    with pytest.raises(MeasureError, match="not finite"):
        stress.read_raw(tmp_path / "n.raw")
    with pytest.raises(MeasureError):
        stress.read_raw(tmp_path / "none.raw")
    (tmp_path / "g.raw").write_text("Title: x\nNo. Variables: 2\n")
    with pytest.raises(MeasureError):
        stress.read_raw(tmp_path / "g.raw")


def test_unreadable_terminals_fail():
    print("a device whose terminals cannot be read")
    with pytest.raises(MeasureError, match="terminals"):
        stress.devices(*stress.read_netlist([CELLS, "xq c b e npn13G2\n"]))
    with pytest.raises(MeasureError, match="terminals"):
        stress.devices(*stress.read_netlist(["xm d g s b extra sg13_hv_pmos w=1u\n"]))
    with pytest.raises(MeasureError, match="neither"):
        stress.devices(*stress.read_netlist(["xd a b dantenna\n"]))
    with pytest.raises(MeasureError, match="nodes"):
        stress.devices(*stress.read_netlist(["xlonely\n"]))
    with pytest.raises(MeasureError, match="semiconductor"):
        stress.read_netlist([CELLS, "q1 c b e npn_model\n"])
    with pytest.raises(MeasureError, match="semiconductor"):
        stress.read_netlist([".subckt cell a b\nd1 a b diode_model\n.ends\n"])


def test_port_count_mismatch_fails():
    print("a subcircuit called with too few nodes")
    with pytest.raises(MeasureError):
        stress.devices(*stress.read_netlist([CELLS, "xs cat g stack\n"]))


def test_substrate_must_be_one_node():
    print("an NMOS bulk away from the substrate")
    devices = stress.devices(*stress.read_netlist([CELLS, RUN, "xm d g s other sg13_hv_nmos\n"]))
    data = waves()
    for name in ("d", "s", "other"):
        data[name] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError, match="substrate"):
        stress.device_stress(data, devices)


def test_both_kinds_of_device_needed():
    print("a netlist without an npn")
    with pytest.raises(MeasureError, match="0 npn"):
        stress.device_stress(waves(), [device for device in found() if device[1] != "npn13g2"])


def test_kit_cards():
    print("terminal order of the kit's model cards")
    stress.check_kit_cards([CARDS])
    with pytest.raises(MeasureError, match="terminals"):
        stress.check_kit_cards([CARDS.replace("npn13G2 c b e bn", "npn13G2 c b e bn t")])
    with pytest.raises(MeasureError, match="terminals"):
        stress.check_kit_cards([CARDS, ".subckt sg13_hv_nmos d s g b\n.ends\n"])
    with pytest.raises(MeasureError, match="no model card"):
        stress.check_kit_cards([CARDS.replace("sg13_hv_pmos", "other_pmos")])


def test_installed_kit_cards(monkeypatch, tmp_path):
    print("the installed kit, and a kit that is not there")
    stress.check_kit_cards(stress.kit_card_texts())
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(MeasureError, match="no model cards"):
        stress.kit_card_texts()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(MeasureError, match="PDK_ROOT"):
        stress.kit_card_texts()
