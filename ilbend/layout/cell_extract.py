"""Stage layout: one kit standard cell extracted by Magic, parasitic capacitances included, as a DUT.

    from ilbend.layout.cell_extract import extracted_cell_dut
    dut = extracted_cell_dut(kit, "sky130_fd_sc_hd__lpflow_isobufsrc_1", workdir)
    characterise(pool, models, corner, spec, dut, read_header(kit, cell), name=cell)

The kit's `<cell>.mag` (libs.ref/sky130_fd_sc_hd/mag) is copied into a run folder below `workdir`
and Magic (its own process, the kit's magicrc) extracts it there with `extract path` = that folder,
so nothing is written below $PDK_ROOT and nothing is saved. If the kit has no .mag for the cell,
the kit's GDS is read read-only instead. The netlist is Magic's flat `ext2spice lvs` subckt with
`cthresh 0` (every wiring capacitance to substrate and every coupling capacitance between nets),
no extracted resistance; the device cards keep Magic's ad/as/pd/ps (junction capacitance), which
the kit's cell netlist leaves out.

Normalised for our decks (which set `.option scale=1e-6`, as the kit's cell netlist expects):
 * w, l, pd, ps are plain numbers in um and ad, as plain numbers in um^2 (a suffixed value such as
   `w=0.65u` is converted; a `.option scale` line of Magic's is applied and dropped);
 * the .subckt ports are in the order of the kit's .subckt line (`kit.cell_ports(cell)`), so
   `ilbend.decks.port_nodes` works unchanged; a port missing from the layout raises RunError.
Capacitor values (`0.1375f`) are absolute and `.option scale` does not touch them.

Cached in `workdir` as `<cell>_<hash>.spice`, hash = SHA-256 of the .mag (or GDS) file and of the
Tcl template (12 hex digits); a second call reads the file back without running Magic.
"""
from __future__ import annotations

import hashlib
import os
import re
import shutil
from pathlib import Path

from ..decks import Dut
from ..errors import KitError, RunError
from ..kit import Kit
from ..outdir import relative
from .extract import read_spice, spice_number
from .magic import TCL_DIR, fill_template, run_magic

TEMPLATE = TCL_DIR / "cell_extract.tcl"
LENGTH_KEYS = ("w", "l", "pd", "ps")       # um with .option scale=1e-6
AREA_KEYS = ("ad", "as")                   # um^2 with .option scale=1e-6


def cell_source(kit: Kit, cell: str) -> tuple[Path, bool]:
    """(the kit file Magic reads the cell from, whether it is a .mag)."""
    mag = kit.cell_mag_dir / f"{cell}.mag"
    if mag.is_file():
        return mag, True
    if kit.cell_gds.is_file() and kit.has_cell(cell):
        return kit.cell_gds, False
    raise KitError(f"cell {cell} has neither {mag} nor a GDS in the kit")


def source_hash(source: Path) -> str:
    h = hashlib.sha256()
    h.update(source.read_bytes())
    h.update(TEMPLATE.read_bytes())
    return h.hexdigest()[:12]


def _plain(value: str, si_per_unit: float, magic_scale: float | None) -> str:
    """A W/L/AD.. value as a plain number in um (or um^2): suffixed values from SI, plain ones by
    Magic's own `.option scale` (if it wrote one; else they already are um)."""
    if re.fullmatch(r"[-+]?[0-9.]+(?:[eE][-+]?\d+)?", value):
        x = float(value)
        if magic_scale is not None:
            x *= magic_scale / 1e-6 if si_per_unit == 1e-6 else (magic_scale / 1e-6) ** 2
    else:
        x = spice_number(value) / si_per_unit
    return f"{x:.6g}"


def normalise_netlist(text: str, cell: str, ports: list[str], note: str = "") -> str:
    """Magic's netlist of `cell` as one subckt for our decks: ports in `ports` order, plain W/L in um."""
    scale = None
    m = re.search(r"^\s*\.option\s+.*\bscale\s*=\s*(\S+)", text, flags=re.M | re.I)
    if m:
        scale = spice_number(m.group(1))
    tmp_subckts = read_spice_text(text)
    if cell not in tmp_subckts:
        raise RunError(f"Magic's netlist has no .subckt {cell}: has the cell's layout any ports?")
    sub = tmp_subckts[cell]
    have = sub["ports"]
    missing = [p for p in ports if p not in have]
    extra = [p for p in have if p not in ports]
    if missing or extra:
        raise RunError(f"{cell}: extracted ports {have} do not match the kit's {ports} "
                       f"(missing {missing}, extra {extra})")
    out = [f"* Ilbend: {cell} extracted by Magic with parasitic C (ext2spice lvs, cthresh 0){note}",
           "* W/L/PD/PS in um, AD/AS in um^2 as plain numbers: use with .option scale=1e-6",
           f".subckt {cell} {' '.join(ports)}"]
    caps = []
    for card in sub["lines"]:
        tok = card.split()
        if tok[0][0].upper() == "C" and len(tok) == 4:
            caps.append((tuple(sorted(tok[1:3])), tok[3]))   # Magic writes them in hash order
            continue
        if tok[0][0].upper() in "XM":
            new = []
            for t in tok:
                k, eq, v = t.partition("=")
                if eq and k.lower() in LENGTH_KEYS:
                    t = f"{k}={_plain(v, 1e-6, scale)}"
                elif eq and k.lower() in AREA_KEYS:
                    t = f"{k}={_plain(v, 1e-12, scale)}"
                new.append(t)
            card = " ".join(new)
        elif tok[0].lower().startswith(".option"):
            continue
        out.append(card)
    # capacitors in a fixed order, so that the same layout gives the same text (and deck hash)
    out += [f"C{k} {a} {b} {v}" for k, ((a, b), v) in enumerate(sorted(caps))]
    out.append(f".ends {cell}")
    return "\n".join(out) + "\n"


def read_spice_text(text: str) -> dict:
    """read_spice on a string."""
    import tempfile
    with tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False) as fh:
        fh.write(text)
    try:
        return read_spice(Path(fh.name))
    finally:
        os.unlink(fh.name)


def render_script(cell: str, rundir: Path, gds: Path | None, out_name: str) -> str:
    """The script for a Magic that runs in `rundir` (every path in it relative to `rundir`)."""
    return fill_template(TEMPLATE, cell=cell, rundir=".", gdsfile=relative(gds, rundir) if gds else "",
                         out_name=out_name)


def extract_cell(kit: Kit, cell: str, workdir: str | Path) -> Path:
    """The normalised extracted netlist of `cell` in `workdir` (cached by cell + source hash)."""
    workdir = Path(workdir).resolve()
    if kit.root.resolve() in (workdir, *workdir.parents):
        raise RunError(f"cell_extract: work folder {workdir} is inside the kit; choose another")
    ports = kit.cell_ports(cell)
    source, is_mag = cell_source(kit, cell)
    key = f"{cell}_{source_hash(source)}"
    final = workdir / f"{key}.spice"
    if final.is_file():
        return final
    rundir = workdir / f"{key}.run.{os.getpid()}"
    if rundir.exists():
        shutil.rmtree(rundir)
    rundir.mkdir(parents=True)
    if is_mag:
        shutil.copyfile(source, rundir / f"{cell}.mag")
    raw_name = f"{cell}_magic.spice"
    script = rundir / "cell_extract.tcl"
    script.write_text(render_script(cell, rundir, None if is_mag else source, raw_name))
    log = rundir / "cell_extract.log"
    stdout = run_magic(script, rundir, kit, log)
    raw = rundir / raw_name
    if "ILBEND_CELL_NETLIST" not in stdout or not raw.is_file():
        raise RunError(f"magic wrote no {raw_name} (log {log})")
    note = f"; from {source.name} ({'mag' if is_mag else 'gds'})"     # no run time: the text is hashed
    text = normalise_netlist(raw.read_text(), cell, ports, note)
    tmp = workdir / f"{key}.spice.tmp{os.getpid()}"
    tmp.write_text(text)
    os.replace(tmp, final)
    # keep Magic's own netlist (<key>.raw.spice) and log beside the result; drop the copied .mag and the .ext
    shutil.copyfile(raw, workdir / f"{key}.raw.spice")
    shutil.copyfile(log, workdir / f"{key}.log")
    shutil.rmtree(rundir, ignore_errors=True)
    return final


def extracted_cell_dut(kit: Kit, cell: str, workdir: str | Path) -> Dut:
    """`cell` extracted from the kit's layout with parasitic C, as a Dut for the decks (see the module)."""
    path = extract_cell(kit, cell, workdir)
    return Dut(name=cell, text=path.read_text(), ports=tuple(kit.cell_ports(cell)))
