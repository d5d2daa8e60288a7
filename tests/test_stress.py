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
"""
RUN = """
xs cat g 0 stack
xp col emi pair
.control
xfake this is not a device
.endc
"""


def found():
    return stress.devices(*stress.read_netlist([CELLS, RUN]))


def test_flattening_maps_ports_and_inner_nodes():
    devices = {name: (model, nodes) for name, model, nodes in found()}
    assert devices["xs.xm1"] == ("sg13_hv_nmos", ["cat", "g", "xs.mid", "0"])
    assert devices["xs.xm2"] == ("sg13_hv_nmos", ["xs.mid", "g", "0", "0"])
    assert devices["xp.xq1"] == ("npn13g2", ["col", "xp.b", "emi", "0"])


def waves(cat_peak, mid, collector):
    time = np.linspace(0, 1e-9, 11)
    shape = np.sin(np.pi * time / 1e-9)
    return {
        "time": time,
        "cat": cat_peak * shape,
        "g": np.full_like(time, 3.3),
        "xs.mid": np.full_like(time, mid),
        "col": np.full_like(time, collector),
        "emi": np.full_like(time, 0.2),
        "xp.b": np.full_like(time, 0.8),
    }


def test_worst_vds_and_vce(tmp_path):
    write_raw(tmp_path / "a.raw", waves(5.0, 1.0, 1.6))
    mos, npn, count = stress.worst_stress(stress.read_raw(tmp_path / "a.raw"), found())
    assert mos == (pytest.approx(4.0), "xs.xm1")
    assert npn == (pytest.approx(1.4), "xp.xq1")
    assert count == {"mos": 2, "npn": 1}


def test_worst_picks_either_device(tmp_path):
    # the lower device is the worst when the middle node sits high
    data = waves(4.0, 3.9, 0.5)
    data["cat"] = np.full_like(data["time"], 4.0)
    write_raw(tmp_path / "b.raw", data)
    mos, npn, _ = stress.worst_stress(stress.read_raw(tmp_path / "b.raw"), found())
    assert mos[1] == "xs.xm2"
    assert mos[0] == pytest.approx(3.9)
    assert npn[0] == pytest.approx(0.3)


def test_vgs_counts_with_its_sign(tmp_path):
    data = waves(0.0, 0.0, 0.5)
    data["g"] = np.full_like(data["time"], -3.7)
    write_raw(tmp_path / "c.raw", data)
    mos, _, _ = stress.worst_stress(stress.read_raw(tmp_path / "c.raw"), found())
    assert mos[0] == pytest.approx(3.7)


def test_missing_node_and_garbled_raw_fail(tmp_path):
    data = waves(5.0, 1.0, 1.6)
    del data["xs.mid"]
    write_raw(tmp_path / "d.raw", data)
    with pytest.raises(MeasureError):
        stress.worst_stress(stress.read_raw(tmp_path / "d.raw"), found())
    write_raw(tmp_path / "e.raw", waves(5.0, 1.0, 1.6))
    blob = (tmp_path / "e.raw").read_bytes()
    (tmp_path / "f.raw").write_bytes(blob[:-100])
    with pytest.raises(MeasureError):
        stress.read_raw(tmp_path / "f.raw")
    with pytest.raises(MeasureError):
        stress.read_raw(tmp_path / "none.raw")
    (tmp_path / "g.raw").write_text("Title: x\nNo. Variables: 2\n")
    with pytest.raises(MeasureError):
        stress.read_raw(tmp_path / "g.raw")


def test_port_count_mismatch_fails():
    with pytest.raises(MeasureError):
        stress.devices(*stress.read_netlist([CELLS, "xs cat g stack\n"]))
