"""SDC writer: the spec's constraints (ilbend.spec) for a macro's ports. Units ns and pF.

Written: a virtual clock (no source), set_input_delay / set_input_transition on every input,
set_output_delay / set_load on every output, set_timing_derate -early/-late for cell and net delays,
set_max_transition on the design.
"""
from __future__ import annotations

from pathlib import Path

from ..spec import load_spec


def _n(v: float) -> str:
    return f"{float(v):.6g}"


def sdc_text(inputs: list[str], outputs: list[str], spec: dict | None = None) -> str:
    """The SDC text for ports `inputs`/`outputs` from the spec's sdc, derates and limits."""
    spec = spec or load_spec()
    s, d, lim = spec["sdc"], spec["derates"], spec["limits"]
    clk = s["virtual_clock"]
    ins, outs = " ".join(inputs), " ".join(outputs)
    lines = ["# Ilbend SDC, from the timing spec (ilbend.spec). Units: ns, pF.",
             f"create_clock -name {clk['name']} -period {_n(clk['period'])}",
             f"set_input_delay {_n(s['input_delay'])} -clock {clk['name']} [get_ports {{{ins}}}]",
             f"set_output_delay {_n(s['output_delay'])} -clock {clk['name']} [get_ports {{{outs}}}]",
             f"set_input_transition {_n(s['input_transition'])} [get_ports {{{ins}}}]",
             f"set_load {_n(s['output_load'])} [get_ports {{{outs}}}]"]
    for when in ("early", "late"):
        for kind in ("cell_delay", "net_delay"):
            lines.append(f"set_timing_derate -{when} -{kind} {_n(d[when])}")
    lines.append(f"set_max_transition {_n(lim['max_transition'])} [current_design]")
    return "\n".join(lines) + "\n"


def write_sdc(path: str | Path, inputs: list[str], outputs: list[str], spec: dict | None = None) -> Path:
    """Write the spec's SDC for the given ports to `path`."""
    path = Path(path); path.write_text(sdc_text(inputs, outputs, spec)); return path
