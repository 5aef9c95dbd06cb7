"""Stage layout, extraction: Magic extracts a drawn macro into an LVS netlist and a parasitic netlist.

    from ilbend.layout.extract import extract
    ex = extract(layout_result, outdir)       # layout_result: draw_macro(...) or anything with
                                              # .top and .mag_dir (or .gds)
    ex.lvs_netlist, ex.pex_netlist            # Magic's netlists (ext2spice lvs / cthresh 0, flat)
    ex.net_caps_ff["rfar"]                    # parasitic C on a net, fF (flat: the cells' too);
                                              # the resistor's ends are keyed rnear and rfar
    ex.top_caps_ff["rfar"]                    # the part Magic keeps in the top cell
    ex.resistor_l_um, ex.resistor_w_um        # what Magic reports for the snake resistor
    ex.nets["rnear"], ex.nets["rfar"]         # the nets at the resistor's two ends

Magic runs in a process of its own (never the DRC process), in `outdir`, with the kit's magicrc,
and reads the layout by its path relative to `outdir`. Every .ext file goes to `outdir` (`extract
path .`), so nothing is written into the kit; nothing is saved. The parasitic netlists are made with
``cthresh 0`` and without ``extresist``.
"""
from __future__ import annotations

import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import RunError
from ..kit import Kit, open_kit
from ..outdir import relative
from .magic import TCL_DIR, fill_template, run_magic

TEMPLATE = TCL_DIR / "extract_macro.tcl"
MOS_PREFIX = ("sky130_fd_pr__nfet", "sky130_fd_pr__pfet", "sky130_fd_pr__special_nfet",
              "sky130_fd_pr__special_pfet")
RES_PREFIX = "sky130_fd_pr__res_"
_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "k": 1e3, "": 1.0}


@dataclass(frozen=True)
class Device:
    """One device line of a SPICE netlist: X<name> <nets...> <model> <k=v...>."""
    name: str
    nets: tuple[str, ...]
    model: str
    params: dict


@dataclass(frozen=True)
class Extraction:
    top: str
    outdir: Path
    lvs_netlist: Path              # hierarchical, for netgen (ext2spice lvs)
    pex_netlist: Path              # flat, every parasitic C (cthresh 0, no extresist)
    pex_hier_netlist: Path         # the same parasitics kept in their cells
    net_caps_ff: dict              # net -> all parasitic C on the net (to ground and to every other
                                   #   net), fF, flat netlist: the cells' own wiring of the net included
    top_caps_ff: dict              # net -> the C that Magic puts in the top cell (the macro's own
                                   #   wiring, less Magic's hierarchical corrections: may be < 0), fF
    coupling_ff: dict              # (net, net) -> C between the two nets, fF, flat netlist
    resistor_device: str           # e.g. sky130_fd_pr__res_high_po_0p69
    resistor_l_um: float           # Magic's l for the resistor (its netlist value)
    resistor_w_um: float           # its width (netlist w, else the .ext terminal width)
    nets: dict                     # role -> Magic's name of the net (rnear, rfar); the cap tables
                                   #   above key these two nets by their role
    log: Path
    seconds: float = 0.0
    devices: tuple = field(default=(), repr=False)   # Device lines of the flat netlist


def _layout_fields(layout) -> tuple[str, Path | None, Path | None]:
    """(top, mag_dir, gds) of a LayoutResult-like object or a dict."""
    get = (lambda k: layout.get(k)) if isinstance(layout, dict) else (lambda k: getattr(layout, k, None))
    top = get("top") or get("top_cell") or get("cell") or get("name")
    mag = get("mag_dir") or get("magdir")
    gds = get("gds") or get("gds_path")
    if not top:
        raise RunError(f"extract: {layout!r} names no top cell (want .top)")
    if not mag and not gds:
        raise RunError(f"extract: {layout!r} has neither a mag folder (.mag_dir) nor a GDS file (.gds)")
    return str(top), (Path(mag).resolve() if mag else None), (Path(gds).resolve() if gds else None)


def spice_number(text: str) -> float:
    """A SPICE value such as 2.76842f, 1e-15 or 15.78 (a trailing unit letter F is ignored)."""
    m = re.match(r"^([-+]?[0-9.]+(?:[eE][-+]?\d+)?)(meg|[fpnumak])?", text.strip(), flags=re.I)
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    suffix = (m.group(2) or "").lower()
    return float(m.group(1)) * (1e6 if suffix == "meg" else _SCALE[suffix])


def read_spice(path: Path) -> dict:
    """The subckts of a SPICE file: name -> {'ports': [...], 'lines': [joined card, ...]}."""
    cards, cur = [], None
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line)
    subckts = {}
    for card in cards:
        tok = card.split()
        low = tok[0].lower()
        if low == ".subckt":
            cur = tok[1]
            subckts[cur] = {"ports": [t for t in tok[2:] if "=" not in t], "lines": []}
        elif low == ".ends":
            cur = None
        elif cur is not None:
            subckts[cur]["lines"].append(card)
    return subckts


def parse_device(card: str) -> Device | None:
    tok = card.split()
    if not tok or tok[0][0].upper() != "X":
        return None
    pos = [t for t in tok[1:] if "=" not in t]
    params = dict(t.split("=", 1) for t in tok[1:] if "=" in t)
    return Device(name=tok[0], nets=tuple(pos[:-1]), model=pos[-1], params=params)


def caps_ff(lines: list[str]) -> tuple[dict, dict]:
    """Per-net total C (fF) and the coupling caps between two signal nets, from C cards."""
    total, coupling = {}, {}
    for card in lines:
        tok = card.split()
        if tok[0][0].upper() != "C" or len(tok) < 4:
            continue
        a, b, v = tok[1], tok[2], spice_number(tok[3]) * 1e15
        total[a] = total.get(a, 0.0) + v
        total[b] = total.get(b, 0.0) + v
        key = tuple(sorted((a, b)))
        coupling[key] = coupling.get(key, 0.0) + v
    return {k: round(v, 6) for k, v in total.items()}, {k: round(v, 6) for k, v in coupling.items()}


def _ext_resistor(outdir: Path, model: str) -> tuple[int, int, list[int]] | None:
    """(l units, l offset from the tech's `parameters` line, terminal lengths) of `model` in the .ext files."""
    for ext in sorted(outdir.glob("*.ext")):
        text = ext.read_text()
        m = re.search(rf"^device rsubckt {re.escape(model)} (.*)$", text, flags=re.M)
        if not m:
            continue
        lm = re.search(r"\bl=(\d+)", m.group(1))
        terms = [int(n) for n in re.findall(r'"[^"]*" (\d+) ', m.group(1) + " ")]
        off = re.search(rf"^parameters {re.escape(model)} .*\bl=l\+(\d+)", text, flags=re.M)
        if lm:
            return int(lm.group(1)), int(off.group(1)) if off else 0, [t for t in terms if t > 0]
    return None


def _roles(devices: list[Device], res: Device) -> dict:
    """rnear/rfar: the resistor end that is a MOS gate is the far end (load and receiver input)."""
    ends = list(res.nets[:2])
    if "rnear" in ends and "rfar" in ends:
        return {"rnear": "rnear", "rfar": "rfar"}
    gates = {d.nets[1] for d in devices if d.model.startswith(MOS_PREFIX) and len(d.nets) >= 4}
    far = [e for e in ends if e in gates]
    if len(far) == 1:
        return {"rfar": far[0], "rnear": next(e for e in ends if e != far[0])}
    return {"r0": ends[0], "r1": ends[1]}


def render_script(top: str, magdir: Path | None, gds: Path | None, outdir: Path) -> str:
    """The script for a Magic that runs in `outdir` (every path in it relative to `outdir`)."""
    return fill_template(TEMPLATE, top=top, magdir=relative(magdir, outdir) if magdir else "",
                         gdsfile=relative(gds, outdir) if gds else "", outdir=".",
                         lvs_name=f"{top}_lvs.spice", pex_name=f"{top}_pex.spice",
                         pexh_name=f"{top}_pex_hier.spice")


def extract(layout, outdir: str | Path, kit: Kit | None = None) -> Extraction:
    """Extract `layout` (a LayoutResult: .top and .mag_dir, or .gds) into `outdir`; see the module text."""
    t0 = time.monotonic()
    top, magdir, gds = _layout_fields(layout)
    kit = kit or open_kit("sky130A")
    outdir = Path(outdir).resolve()
    if kit.root.resolve() in (outdir, *outdir.parents):
        raise RunError(f"extract: output folder {outdir} is inside the kit; choose another")
    outdir.mkdir(parents=True, exist_ok=True)
    for old in outdir.glob("*.ext"):
        old.unlink()
    script = outdir / "extract.tcl"
    script.write_text(render_script(top, magdir, gds, outdir))
    log = outdir / "extract.log"
    stdout = run_magic(script, outdir, kit, log)
    lvs, pex, pexh = (outdir / f"{top}_lvs.spice", outdir / f"{top}_pex.spice", outdir / f"{top}_pex_hier.spice")
    for f in (lvs, pex, pexh):
        if not f.is_file():
            raise RunError(f"magic wrote no {f.name} (log {log})")
    if "ILBEND_PEXH_NETLIST" not in stdout:
        raise RunError(f"magic stopped before the end of {script.name} (log {log})")

    flat = read_spice(pex)
    if top not in flat:
        raise RunError(f"{pex.name} has no .subckt {top}: does the layout's top cell have ports? (log {log})")
    devices = [d for d in (parse_device(c) for c in flat[top]["lines"]) if d]
    net_caps, coupling = caps_ff(flat[top]["lines"])
    hier = read_spice(pexh)
    top_caps, _ = caps_ff(hier.get(top, {"lines": []})["lines"])

    resistors = [d for d in devices if d.model.startswith(RES_PREFIX)]
    if len(resistors) != 1:
        raise RunError(f"extract: {len(resistors)} resistor devices in {pex.name}, expected 1 "
                       f"({', '.join(d.model for d in resistors) or 'none'})")
    res = resistors[0]
    if "l" not in res.params:
        raise RunError(f"extract: the resistor in {pex.name} has no l ({res})")
    l_um = spice_number(res.params["l"])
    w_um = spice_number(res.params["w"]) if "w" in res.params else None
    if w_um is None:
        ext = _ext_resistor(outdir, res.model)
        if ext and ext[2] and ext[0] + ext[1] > 0:
            l_units, l_off, terms = ext
            um_per_unit = l_um / (l_units + l_off)
            w_um = round(min(terms) * um_per_unit, 4)
        else:
            m = re.search(r"_(\d+)p(\d+)$", res.model)
            if not m:
                raise RunError(f"extract: cannot tell the width of {res.model} from {pex.name} or its .ext")
            w_um = float(f"{m.group(1)}.{m.group(2)}")
    roles = _roles(devices, res)
    # the resistor's ends go by their roles (rnear, rfar) in the cap tables, whatever Magic named them
    rename = {name: role for role, name in roles.items()}
    ren = lambda n: rename.get(n, n)
    zero = {ren(n): 0.0 for d in devices for n in d.nets}
    return Extraction(
        top=top, outdir=outdir, lvs_netlist=lvs, pex_netlist=pex, pex_hier_netlist=pexh,
        net_caps_ff={**zero, **{ren(k): v for k, v in net_caps.items()}},
        top_caps_ff={ren(k): v for k, v in top_caps.items()},
        coupling_ff={tuple(sorted((ren(a), ren(b)))): v for (a, b), v in coupling.items()},
        resistor_device=res.model, resistor_l_um=l_um, resistor_w_um=w_um,
        nets=roles, log=log, seconds=round(time.monotonic() - t0, 2), devices=tuple(devices))
