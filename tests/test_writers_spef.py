"""The SPEF writer: header, *D_NET/*CONN/*CAP/*RES of the resistor net, name agreement with the Verilog."""
from __future__ import annotations

import re

import pytest

from ilbend.netlist.verilog_writer import RESISTOR_NET
from ilbend.parasitics.rc_models import total_cap_pf
from ilbend.parasitics.spef_writer import ladder_net, write_spef
from ilbend.signoff import sample


@pytest.fixture(scope="module")
def spef(tmp_path_factory):
    d = tmp_path_factory.mktemp("spef")
    net = sample.spine_net()
    return net, write_spef("ilbend_spine", [net], d / "rfar.spef",
                           cell_of={"u_drv": sample.DRIVER, "u_rcv": sample.RECEIVER}).read_text()


def test_header(spef):
    _, text = spef
    for line in ('*SPEF "IEEE 1481-1998"', '*DESIGN "ilbend_spine"', '*DESIGN_FLOW "PIN_CAP NONE"',
                 "*DIVIDER /", "*DELIMITER :", "*T_UNIT 1 NS", "*C_UNIT 1 PF", "*R_UNIT 1 KOHM"):
        assert line in text.splitlines()
    assert "*R_NET" not in text


def test_d_net(spef):
    net, text = spef
    assert net.name == RESISTOR_NET == sample.NET
    m = re.search(r"^\*D_NET (\S+) (\S+)$", text, flags=re.M)
    assert m.group(1) == "rfar" and float(m.group(2)) == pytest.approx(total_cap_pf(net))
    assert "*I u_drv:X O *D sky130_fd_sc_hd__lpflow_isobufsrc_1" in text
    assert "*I u_rcv:A I *D sky130_fd_sc_hd__lpflow_inputiso0p_1" in text
    cap = text.split("*CAP\n")[1].split("*RES\n")[0].splitlines()
    res = text.split("*RES\n")[1].split("*END")[0].splitlines()
    assert len(cap) == 11 and len(res) == 10
    assert sum(float(l.split()[2]) for l in cap) == pytest.approx(total_cap_pf(net))
    assert sum(float(l.split()[3]) for l in res) == pytest.approx(sample.SPINE_R_KOHM)
    assert res[0].split()[1] == "u_drv:X" and res[-1].split()[2] == "u_rcv:A"
    # a chain: each resistor starts where the previous one ended
    for a, b in zip(res, res[1:]):
        assert a.split()[2] == b.split()[1]


def test_name_map_and_ports(tmp_path):
    net = ladder_net("n1", ("", "IN"), ("u1", "A"), 1.0, 0.01, 0.0, 10)
    text = write_spef("top", [net], tmp_path / "p.spef", ports={"IN": "I"}, name_map=True).read_text()
    assert "*NAME_MAP\n*1 n1\n*2 u1\n" in text
    assert "*PORTS\nIN I\n" in text
    assert "*P IN I" in text and "*I *2:A I" in text
    assert "*D_NET *1 " in text and "1 IN *1:1 0.1" in text
