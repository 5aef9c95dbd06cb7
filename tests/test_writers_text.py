"""The Verilog, SDC and SDF writers."""
from __future__ import annotations

import re
from pathlib import Path

from ilbend.describe import load_macro
from ilbend.netlist.verilog_writer import RESISTOR_NET, MacroNetlist, macro_verilog, top_verilog
from ilbend.sdc.reader import read_sdc
from ilbend.sdc.writer import sdc_text, write_sdc
from ilbend.sdf.writer import Interconnect, IoPath, SdfCell, sdf_text, triple
from ilbend.signoff import sample

SPINE = Path(__file__).parent / "cases" / "macros" / "spine.yaml"


def _netlist():
    macro = load_macro(SPINE)
    cells = sample._libraries("tt")[0]
    pins = lambda name: {p.name: p.direction for p in cells.cell(name).pins}
    return MacroNetlist.from_macro(macro, pins(macro.driver.cell), pins(macro.receiver.cell))


def test_macro_verilog_from_description():
    m = _netlist()
    text = macro_verilog(m)
    assert "module ilbend_spine (A, SLEEP, X);" in text
    assert f"wire {RESISTOR_NET};" in text
    assert re.search(r"sky130_fd_sc_hd__lpflow_isobufsrc_1 u_drv \(.*\.X\(rfar\)", text)
    assert re.search(r"sky130_fd_sc_hd__lpflow_inputiso0p_1 u_rcv \(.*\.A\(rfar\)", text)
    assert ".SLEEP(SLEEP)" in text and ".X(X)" in text and ".A(A)" in text
    # the resistor and the gate-cap load are not in the Verilog
    assert "res_" not in text and "nfet" not in text


def test_top_verilog():
    text = top_verilog(_netlist())
    assert "module ilbend_spine_top (A, SLEEP, X);" in text
    assert "ilbend_spine u_macro (.A(A), .SLEEP(SLEEP), .X(X));" in text


def test_sdc_round_trip(tmp_path):
    p = write_sdc(tmp_path / "c.sdc", ["A", "SLEEP"], ["X"])
    r = read_sdc(p)
    assert r["clock"] == {"name": "vclk", "period": 20.0}
    assert r["input_delay"] == {"A": (2.0, "vclk"), "SLEEP": (2.0, "vclk")}
    assert r["output_delay"] == {"X": (2.0, "vclk")}
    assert r["input_transition"] == {"A": 0.1, "SLEEP": 0.1}
    assert r["load"] == {"X": 0.01}
    assert r["derate"] == {("early", "cell_delay"): 0.95, ("early", "net_delay"): 0.95,
                           ("late", "cell_delay"): 1.05, ("late", "net_delay"): 1.05}
    assert r["max_transition"] == 1.5
    assert "get_clocks" not in sdc_text(["A"], ["X"])   # virtual clock: no source pins


def test_sdf_text():
    cells = [SdfCell("ilbend_spine", "", interconnects=[Interconnect("u_drv/X", "u_rcv/A", triple(0.1), triple(0.2))]),
             SdfCell("sky130_fd_sc_hd__lpflow_isobufsrc_1", "u_drv",
                     [IoPath("A", "X", triple(0.11, 0.1, 0.12), triple(0.09))])]
    text = sdf_text("ilbend_spine", cells, date="d")
    assert text.startswith('(DELAYFILE\n  (SDFVERSION "3.0")\n  (DESIGN "ilbend_spine")')
    assert "(TIMESCALE 1ns)" in text and "(DIVIDER /)" in text
    assert "(INSTANCE)" in text and "(INSTANCE u_drv)" in text
    assert "(INTERCONNECT u_drv/X u_rcv/A (0.100000:0.100000:0.100000) (0.200000:0.200000:0.200000))" in text
    assert "(IOPATH A X (0.100000:0.110000:0.120000) (0.090000:0.090000:0.090000))" in text
    assert text.count("(") == text.count(")")
