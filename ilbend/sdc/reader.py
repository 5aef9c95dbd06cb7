"""Read back the SDC that ilbend.sdc.writer writes (its own command forms only), for tests."""
from __future__ import annotations

import re
import shlex
from pathlib import Path


def read_sdc(path: str | Path) -> dict:
    """{'clock': {'name', 'period'}, 'input_delay': {port: (value, clock)}, 'output_delay': {...},
    'input_transition': {port: ns}, 'load': {port: pF}, 'derate': {(early|late, cell_delay|net_delay): x},
    'max_transition': ns}. Unknown commands raise ValueError."""
    out = {"clock": None, "input_delay": {}, "output_delay": {}, "input_transition": {}, "load": {},
           "derate": {}, "max_transition": None}
    for raw in Path(path).read_text().splitlines():
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        ports = []
        m = re.search(r"\[get_ports \{([^}]*)\}\]", line)
        if m:
            ports = m.group(1).split()
            line = line[:m.start()] + line[m.end():]
        line = line.replace("[current_design]", "")
        w = shlex.split(line)
        cmd, args = w[0], w[1:]
        opts, pos, i = {}, [], 0
        while i < len(args):
            if args[i].startswith("-") and not re.match(r"^-?[0-9.]+$", args[i]):
                key = args[i][1:]
                if key in ("name", "period", "clock"):
                    opts[key] = args[i + 1]; i += 2; continue
                opts[key] = True; i += 1; continue
            pos.append(args[i]); i += 1
        if cmd == "create_clock":
            out["clock"] = {"name": opts["name"], "period": float(opts["period"])}
        elif cmd in ("set_input_delay", "set_output_delay"):
            for p in ports:
                out[cmd[4:]][p] = (float(pos[0]), opts.get("clock"))
        elif cmd == "set_input_transition":
            for p in ports:
                out["input_transition"][p] = float(pos[0])
        elif cmd == "set_load":
            for p in ports:
                out["load"][p] = float(pos[0])
        elif cmd == "set_timing_derate":
            when = "early" if opts.get("early") else "late"
            kinds = [k for k in ("cell_delay", "net_delay") if opts.get(k)] or ["cell_delay", "net_delay"]
            for k in kinds:
                out["derate"][(when, k)] = float(pos[0])
        elif cmd == "set_max_transition":
            out["max_transition"] = float(pos[0])
        else:
            raise ValueError(f"{path}: command {cmd} is not one the Ilbend SDC writer writes")
    return out
