"""Magic extraction of one kit standard cell (ilbend.layout.cell_extract): C only, and R+C with sa/sb
from the layout (ilbend.layout.stress)."""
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
    dut = extracted_cell_dut(kit, CELL, work, parasitics="c")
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
    again = extracted_cell_dut(kit, CELL, work, parasitics="c")      # from the cache: no Magic run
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


# ------------------------------------------------------------------------------ R+C and sa/sb
RC_CELL = "sky130_fd_sc_hd__lpflow_isobufsrc_8"
# its internal nets, which Magic 8.3's extresist skips when run inside `extract all`
# (`extract do resistance`): the R+C extraction must give them resistors all the same
RC_INTERNAL = ("a_123_297", "a_321_297")


@pytest.fixture(scope="module")
def rc_extracted(kit, tmp_path_factory):
    """(R+C+sa/sb dut, C-only dut, work folder, files newer in the kit) of RC_CELL."""
    work = tmp_path_factory.mktemp("cell_extract_rc")
    stamp = work / "stamp"
    stamp.write_text("")
    time.sleep(0.01)
    rc = extracted_cell_dut(kit, RC_CELL, work)                   # the default: R+C with sa/sb
    c = extracted_cell_dut(kit, RC_CELL, work, parasitics="c")
    newer = subprocess.run(["find", str(kit.root), "-newer", str(stamp)], capture_output=True, text=True)
    return rc, c, work, newer.stdout.split()


def _params(card):
    return dict(t.split("=", 1) for t in card.split() if "=" in t)


def _net(node):
    return re.sub(r"\.[tn]\d+$", "", node).rstrip("#")


def _cap_table(text):
    """(net, net) -> total capacitance, fF, nodes mapped to their nets."""
    out = {}
    for card in _cards(text, "C"):
        tok = card.split()
        key = tuple(sorted((_net(tok[1]), _net(tok[2]))))
        out[key] = out.get(key, 0.0) + (0.0 if tok[3] == "0" else float(tok[3].rstrip("f")))
    return out


def test_rc_resistors_on_every_net(rc_extracted):
    rc, _, _, _ = rc_extracted
    resistors = [c.split() for c in _cards(rc.text, "R")]
    in_r = {n for r in resistors for n in r[1:3]}
    assert all(float(r[3]) > 0 for r in resistors)
    for card in _cards(rc.text, "X"):
        for node in card.split()[1:5]:                     # d g s b: each on an rnode with a resistor
            assert re.search(r"\.t\d+$", node) and node in in_r, card
    nets_with_r = {_net(n) for n in in_r}
    assert set(RC_INTERNAL) <= nets_with_r
    assert {"A", "SLEEP", "X", "VGND", "VPWR", "VNB", "VPB"} <= nets_with_r
    # the ports reach their devices through resistors: the port's own node is in the network
    assert {"A", "SLEEP", "X", "VGND", "VPWR"} <= in_r


def test_rc_capacitors_are_the_c_only_runs(rc_extracted):
    """extresist doubles each net's C: the R+C netlist must carry exactly the C-only run's."""
    rc, c, _, _ = rc_extracted
    got, want = _cap_table(rc.text), _cap_table(c.text)
    assert len(_cards(rc.text, "C")) == len(_cards(c.text, "C"))
    assert got.keys() == want.keys()
    assert all(abs(got[k] - want[k]) < 1e-9 for k in want), {k: (got[k], want[k]) for k in want if got[k] != want[k]}
    assert "$" not in rc.text                              # none of extresist's own capacitors


def test_rc_devices_are_the_c_only_devices_with_sasb(rc_extracted):
    rc, c, _, _ = rc_extracted

    def devices(text):
        out = []
        for card in _cards(text, "X"):
            tok = card.split()
            p = {k: v for k, v in _params(card).items() if k not in ("sa", "sb")}
            out.append((tuple(_net(n) for n in tok[1:5]), tok[5], tuple(sorted(p.items()))))
        return sorted(out)
    assert devices(rc.text) == devices(c.text) and len(devices(c.text)) == 36
    for card in _cards(rc.text, "X"):
        p = _params(card)
        assert float(p["sa"]) > 0 and float(p["sb"]) > 0, card
        assert re.fullmatch(r"[0-9.]+", p["sa"]) and re.fullmatch(r"[0-9.]+", p["sb"]), card   # um, no suffix
    assert not [c for c in _cards(c.text, "X") if "sa=" in c or "sb=" in c]


def test_sasb_against_the_layout_arithmetic(rc_extracted):
    """isobufsrc_8's nfets sit in one diffusion, .mag x 89..1719 (0.005 um units, y 47..177 at every
    gate): gates (L = 30 units) start at x 141, 225 (the A inverter) and 377 + 84 k (k = 0..15, the
    output stage). sa = gate's left edge - 89, sb = 1719 - its right edge."""
    rc, _, _, _ = rc_extracted
    unit = 0.005
    starts = [141, 225] + [377 + 84 * k for k in range(16)]
    want = sorted((round((x - 89) * unit, 4), round((1719 - x - 30) * unit, 4)) for x in starts)
    got = sorted((round(float(_params(c)["sa"]), 4), round(float(_params(c)["sb"]), 4))
                 for c in _cards(rc.text, "X") if "nfet" in c)
    assert got == want
    # one gate on its own: the fifth from the left (the output stage's third), on a_123_297 at x 545..575
    assert (2.28, 5.72) in got


def test_rc_text_header_and_determinism(kit, rc_extracted, tmp_path):
    rc, _, _, _ = rc_extracted
    head = "\n".join(ln for ln in rc.text.splitlines() if ln.startswith("*"))
    assert "R+C" in head and "extresist" in head and "C-only" in head and "sa/sb" in head
    assert not [ln for ln in rc.text.splitlines() if ln.lower().startswith(".option")]
    assert rc.text.splitlines()[3].split()[2:] == kit.cell_ports(RC_CELL) == list(rc.ports)
    again = extracted_cell_dut(kit, RC_CELL, tmp_path)          # a second Magic run, another folder
    assert again.text == rc.text


def test_rc_kit_unchanged_and_cached(kit, rc_extracted):
    rc, _, work, newer = rc_extracted
    assert newer == []
    assert not list(work.glob("*.run.*")) and not list(work.rglob("*.mag"))
    assert not list(work.rglob(f"{RC_CELL}*.ext")) and not list(work.rglob("*.sim"))   # kept: <key>.magic/res.ext
    result = list(work.glob(f"{RC_CELL}_rc_sasb_*.spice"))
    assert len(result) == 1 and re.fullmatch(rf"{RC_CELL}_rc_sasb_[0-9a-f]{{12}}\.spice", result[0].name)
    mtime = result[0].stat().st_mtime_ns
    assert extracted_cell_dut(kit, RC_CELL, work) == rc and result[0].stat().st_mtime_ns == mtime


def test_variants_from_one_magic_run(kit, rc_extracted):
    """R+C without sa/sb, and sa/sb on the C-only netlist (the R+C netlist collapsed onto its nets)."""
    rc, c, work, _ = rc_extracted
    r_only = extracted_cell_dut(kit, RC_CELL, work, parasitics="rc", stress=False)
    s_only = extracted_cell_dut(kit, RC_CELL, work, parasitics="c", stress=True)
    assert len(list(work.glob("*.magic"))) == 1
    strip = lambda text: [re.sub(r" s[ab]=\S+", "", ln) for ln in text.splitlines() if ln[:1] in "XRC"]
    assert strip(r_only.text) == strip(rc.text) and "sa=" not in r_only.text
    assert not _cards(s_only.text, "R") and _cap_table(s_only.text) == _cap_table(c.text)
    assert sorted(strip(s_only.text)) != [] and all("sa=" in x for x in _cards(s_only.text, "X"))
    assert sorted(re.sub(r"^X\d+ ", "", x) for x in strip(s_only.text) if x[0] == "X") == \
        sorted(re.sub(r"^X\d+ ", "", x) for x in strip(c.text) if x[0] == "X")
    with pytest.raises(RunError, match="parasitics"):
        extracted_cell_dut(kit, RC_CELL, work, parasitics="r")


# --- gates of compose_rc (Magic's own outputs, altered), each failing just past its limit
@pytest.fixture(scope="module")
def magic_outputs(kit, rc_extracted):
    from ilbend.layout.cell_extract import cell_source, magic_rc
    from ilbend.layout.stress import read_mag
    _, _, work, _ = rc_extracted
    folder = magic_rc(kit, RC_CELL, work)                         # cached: no Magic run
    source, _ = cell_source(kit, RC_CELL)
    return dict(cell=RC_CELL, ports=kit.cell_ports(RC_CELL), c_text=(folder / "c.spice").read_text(),
                rc_text=(folder / "rc.spice").read_text(), res_ext=(folder / "res.ext").read_text(),
                rects=read_mag(source), unit_um=float((folder / "unit_um").read_text()))


def test_gate_net_without_resistors(magic_outputs, rc_extracted):
    """A net that extresist skipped (device terminals on the plain net, no resistors) is refused."""
    from ilbend.layout.cell_extract import compose_rc
    rc, _, _, _ = rc_extracted
    assert compose_rc(**magic_outputs).split("\n", 1)[1] == rc.text.split("\n", 1)[1]
    lines = [ln for ln in magic_outputs["rc_text"].splitlines()
             if not (ln.startswith("R") and "a_321_297." in ln)]
    skipped = re.sub(r"a_321_297\.[tn]\d+", "a_321_297", "\n".join(lines))
    with pytest.raises(RunError, match="a_321_297"):
        compose_rc(**{**magic_outputs, "rc_text": skipped})


def test_gate_resistor_between_nets(magic_outputs):
    from ilbend.layout.cell_extract import compose_rc
    text = magic_outputs["rc_text"].replace(".ends", "R999 X.t1 a_321_297.t1 100\n.ends")
    with pytest.raises(RunError, match="between nets"):
        compose_rc(**{**magic_outputs, "rc_text": text})


def test_gate_devices_differ_between_runs(magic_outputs):
    from ilbend.layout.cell_extract import compose_rc
    text = magic_outputs["c_text"].replace("w=0.65", "w=0.66", 1)
    with pytest.raises(RunError, match="devices"):
        compose_rc(**{**magic_outputs, "c_text": text})


# --- sa/sb geometry (ilbend.layout.stress) on drawn rectangles, units of 0.005 um
def _finger(notch=False):
    """One nfet: gate x 100..130 (L 0.15 um), y 0..100 (W 0.5 um); diffusion x 40..100 and 130..250,
    and with `notch` the right diffusion only reaches x 170 for y 60..100."""
    right = [(130, 0, 250, 60), (130, 60, 170, 100)] if notch else [(130, 0, 250, 100)]
    return {"scnmos": [(100, 0, 130, 100)], "ndiff": [(40, 0, 100, 100)] + right,
            "ndiffc": [], "poly": [(100, -30, 130, 130)]}


def test_stress_single_finger_and_notch():
    from ilbend.layout.stress import diffusion_lengths
    sa, sb = diffusion_lengths(_finger(), (100, 0), 0.005, 0.15, 0.5)
    assert (round(sa, 9), round(sb, 9)) == (0.3, 0.6)
    # the rule written out: 1/(sb + L/2) = 0.6/(0.6 + 0.075) + 0.4/(0.2 + 0.075)
    sa, sb = diffusion_lengths(_finger(notch=True), (100, 0), 0.005, 0.15, 0.5)
    assert sa == pytest.approx(0.3) and sb == pytest.approx(1 / (0.6 / 0.675 + 0.4 / 0.275) - 0.075)
    # the same device drawn with a vertical channel
    tr = {k: [(r[1], r[0], r[3], r[2]) for r in v] for k, v in _finger(notch=True).items()}
    assert diffusion_lengths(tr, (0, 100), 0.005, 0.15, 0.5) == pytest.approx((sa, sb))


def test_stress_across_other_gates():
    """The diffusion runs on through a neighbouring gate: sa, sb reach the end of the diffusion."""
    from ilbend.layout.stress import diffusion_lengths
    rects = {"scnmos": [(100, 0, 130, 100), (200, 0, 230, 100)],
             "ndiff": [(40, 0, 100, 100), (130, 0, 200, 100), (230, 0, 290, 100)]}
    assert diffusion_lengths(rects, (100, 0), 0.005) == pytest.approx((0.3, 0.8))
    assert diffusion_lengths(rects, (200, 0), 0.005) == pytest.approx((0.8, 0.3))


@pytest.mark.parametrize("dl, dw, ok", [(0.49, 0, True), (-0.49, 0, True), (0.51, 0, False), (-0.51, 0, False),
                                        (0, 0.49, True), (0, -0.49, True), (0, 0.51, False), (0, -0.51, False)])
def test_gate_stress_drawn_size_against_netlist(dl, dw, ok):
    """The gate found at Magic's device position must have the netlist's L and W within half a unit."""
    from ilbend.layout.stress import diffusion_lengths
    unit = 0.005
    args = (_finger(), (100, 0), unit, 0.15 + dl * unit, 0.5 + dw * unit)
    if ok:
        diffusion_lengths(*args)
    else:
        with pytest.raises(RunError, match="drawn"):
            diffusion_lengths(*args)


def test_gate_stress_refuses_bad_geometry():
    from ilbend.layout.stress import diffusion_lengths
    one_side = {"scnmos": [(100, 0, 130, 100)], "ndiff": [(40, 0, 100, 100)]}
    with pytest.raises(RunError, match="one side"):
        diffusion_lengths(one_side, (100, 0), 0.005)
    with pytest.raises(RunError, match="no gate"):
        diffusion_lengths(_finger(), (10, 0), 0.005)
