"""Magic extraction of one kit standard cell with parasitic capacitances (ilbend.layout.cell_extract)."""
from __future__ import annotations

import re
import subprocess
import time

import pytest

from ilbend.errors import RunError
from ilbend.kit import open_kit
from ilbend.layout.cell_extract import extracted_cell_dut, normalise_netlist

CELL = "sky130_fd_sc_hd__lpflow_isobufsrc_1"


@pytest.fixture(scope="module")
def kit():
    return open_kit("sky130A")


@pytest.fixture(scope="module")
def extracted(kit, tmp_path_factory):
    work = tmp_path_factory.mktemp("cell_extract")
    stamp = work / "stamp"
    stamp.write_text("")
    time.sleep(0.01)
    dut = extracted_cell_dut(kit, CELL, work)
    newer = subprocess.run(["find", str(kit.root), "-newer", str(stamp)], capture_output=True, text=True)
    return dut, work, newer.stdout.split()


def _cards(text, first):
    return [ln for ln in text.splitlines() if ln[:1].upper() == first]


def test_parasitic_caps_present(extracted):
    dut, _, _ = extracted
    caps = _cards(dut.text, "C")
    assert len(caps) >= 10
    total_ff = sum(float(c.split()[3].rstrip("f")) for c in caps)
    assert 0.5 < total_ff < 20
    out_caps = [c for c in caps if "X" in c.split()[1:3]]
    assert out_caps, "no capacitance on the output net"


def test_ports_in_kit_order(kit, extracted):
    dut, _, _ = extracted
    head = next(ln for ln in dut.text.splitlines() if ln.lower().startswith(".subckt"))
    assert head.split()[1] == CELL == dut.name
    assert head.split()[2:] == kit.cell_ports(CELL) == list(dut.ports)


def test_plain_wl_in_um(extracted):
    dut, _, _ = extracted
    devs = _cards(dut.text, "X")
    assert len(devs) == 6
    for card in devs:
        params = dict(t.split("=", 1) for t in card.split() if "=" in t)
        for k in ("w", "l", "ad", "as", "pd", "ps"):
            assert re.fullmatch(r"[0-9.]+(e[-+]?\d+)?", params[k]), card      # no u suffix, plain number
        assert 0.1 <= float(params["l"]) <= 1 and 0.3 <= float(params["w"]) <= 10
    assert not [ln for ln in dut.text.splitlines() if ln.lower().startswith(".option")]


def test_same_devices_as_kit_netlist(kit, extracted):
    dut, _, _ = extracted

    def widths(text, mul):
        out = {}
        for card in _cards(text, "X"):
            model = [t for t in card.split() if "=" not in t][-1]
            w = float(dict(t.split("=", 1) for t in card.split() if "=" in t)["w"].rstrip("u")) * mul
            out[model] = round(out.get(model, 0) + w, 4)
        return out
    assert widths(dut.text, 1) == widths(kit.cell_subckt(CELL), 1e-6)


def test_kit_unchanged_and_cached(kit, extracted):
    dut, work, newer = extracted
    assert newer == []
    assert not list(work.glob("*.run.*")) and not list(work.glob("*.ext"))
    result = [p for p in work.glob(f"{CELL}_*.spice") if not p.name.endswith(".raw.spice")]
    assert len(result) == 1 and re.fullmatch(rf"{CELL}_[0-9a-f]{{12}}\.spice", result[0].name)
    mtime = result[0].stat().st_mtime_ns
    again = extracted_cell_dut(kit, CELL, work)          # from the cache: no Magic run
    assert again == dut and result[0].stat().st_mtime_ns == mtime


def test_normalise_suffixes_scale_and_order():
    raw = """* magic
.option scale=0.5u
.subckt c X A VGND VPWR VNB VPB
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.2p pd=1.3u as=0.2p ps=1.3u w=0.65u l=0.15u
X1 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=1 pd=2 as=1 ps=2 w=2 l=0.3
C0 X VGND 0.5f
.ends
"""
    text = normalise_netlist(raw, "c", ["A", "VGND", "VNB", "VPB", "VPWR", "X"])
    assert ".subckt c A VGND VNB VPB VPWR X" in text
    assert "w=0.65 l=0.15" in text and "ad=0.2 " in text and "pd=1.3 " in text
    assert "ad=0.25 pd=1 as=0.25 ps=1 w=1 l=0.15" in text        # plain numbers x Magic's scale
    assert "\n.option" not in text and "C0 VGND X 0.5f" in text      # nodes in sorted order
    with pytest.raises(RunError):
        normalise_netlist(raw, "c", ["A", "VGND", "VNB", "VPB", "VPWR", "X", "KAPWR"])


def test_capacitor_order_does_not_change_the_text():
    """Magic writes the coupling capacitors in hash order; the normalised text (hashed for the cache)
    must be the same whatever that order."""
    head = ".subckt c A X VGND VNB VPB VPWR\nX0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
    caps = ["C0 A X 0.1f", "C1 X VGND 0.2f", "C2 VGND A 0.3f"]
    texts = {normalise_netlist(head + "\n".join(order) + "\n.ends c\n", "c", ["A", "VGND", "VNB", "VPB", "VPWR", "X"])
             for order in (caps, caps[::-1], caps[1:] + caps[:1])}
    assert len(texts) == 1
