"""The process kit on this machine (read-only): where its models, cells and tool set-ups lie.

Only kits installed under $PDK_ROOT are used, and nothing is ever written below $PDK_ROOT.
A kit we do not know raises KitError, whose message starts with the word ``nokit``.
"""
from __future__ import annotations

import functools
import os
import re
from dataclasses import dataclass
from pathlib import Path

from .errors import KitError

KNOWN_KITS = ("sky130A",)

# Sections of libs.tech/ngspice/sky130.lib.spice (legacy) per corner name, and the corner-RC pairs
# of the spec: the transistor corner and the resistor/capacitor corner. Read from the kit's .lib
# file itself (see Kit.model_includes), never retyped.
LIBRARY_FILES = {"legacy": "libs.tech/ngspice/sky130.lib.spice",
                 "combined": "libs.tech/combined/sky130.lib.spice"}


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def _pdk_roots() -> list[str]:
    """$PDK_ROOT as given and as resolved, longest first (each without a trailing slash)."""
    root = pdk_root()
    forms = {str(root.absolute()).rstrip("/"), str(root.resolve()).rstrip("/")}
    return sorted((f for f in forms if f), key=len, reverse=True)


def shown_path(path: str | Path, out: str | Path | None = None) -> str:
    """A path as written for people (a header, a note, a report): a kit file as `$PDK_ROOT/sky130A/...`,
    a file under `out` relative to `out`; anything else as given. Decks and tool scripts keep the real
    path (ngspice, Magic and the rest need it); this is only for what a person reads."""
    text = str(path)
    for root in _pdk_roots():
        if text.startswith(root + "/"):
            return "$PDK_ROOT" + text[len(root):]
    if out is not None:
        p, o = Path(path), Path(out)
        for base in (o, o.resolve()):
            if p.is_relative_to(base):
                return p.relative_to(base).as_posix()
    return text


def shown_text(text: str) -> str:
    """`text` with this machine's $PDK_ROOT written as `$PDK_ROOT` wherever a kit path occurs in it
    (the provenance lines of a written header)."""
    for root in _pdk_roots():
        text = text.replace(root + "/", "$PDK_ROOT/")
    return text


# The kit files that every run reads (relative to the kit's root). A kit under $PDK_ROOT that lacks
# one of them is a partial kit: `nokit`, naming the file, before any tool runs.
REQUIRED_FILES = (
    LIBRARY_FILES["legacy"],
    "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
    "libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v",
    "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef",
    "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds",
    "libs.tech/magic/{name}.magicrc",
    "libs.tech/magic/{name}.tcl",
    "libs.tech/magic/{name}.tech",
    "libs.tech/netgen/{name}_setup.tcl",
    "libs.tech/klayout/drc/{name}_mr.drc",
)


@functools.lru_cache(maxsize=None)
def open_kit(name: str) -> "Kit":
    """The installed kit `name`; KitError ('nokit ...') if it is not one we know, it is not installed,
    or it lacks a file that Ilbend reads (the message names the first missing file)."""
    if not isinstance(name, str) or name not in KNOWN_KITS:
        raise KitError(f"kit {name!r} is not one Ilbend knows; known kits: {', '.join(KNOWN_KITS)} "
                       f"(field 'kit' of the description)")
    root = pdk_root() / name
    if not root.is_dir():
        raise KitError(f"kit {name} is not installed under $PDK_ROOT={pdk_root()}; install it or set PDK_ROOT")
    for rel in REQUIRED_FILES:
        f = root / rel.format(name=name)
        if not f.is_file():
            raise KitError(f"kit {name} under $PDK_ROOT={pdk_root()} is partial: {f} is missing; "
                           f"reinstall the kit or set PDK_ROOT to a complete one")
    return Kit(name=name, root=root)


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    # --- standard cells -------------------------------------------------------------------
    @property
    def sc_dir(self) -> Path:
        return self.root / "libs.ref" / "sky130_fd_sc_hd"

    @property
    def cell_spice(self) -> Path:
        """The kit's transistor netlist of every hd cell (needs `.option scale=1e-6`)."""
        return self.sc_dir / "spice" / "sky130_fd_sc_hd.spice"

    @property
    def cell_verilog(self) -> Path:
        return self.sc_dir / "verilog" / "sky130_fd_sc_hd.v"

    @property
    def cell_lef(self) -> Path:
        return self.sc_dir / "lef" / "sky130_fd_sc_hd.lef"

    @property
    def cell_gds(self) -> Path:
        return self.sc_dir / "gds" / "sky130_fd_sc_hd.gds"

    @property
    def cell_mag_dir(self) -> Path:
        return self.sc_dir / "mag"

    def kit_liberty(self, filename: str) -> Path:
        """A shipped Liberty file: a reference to compare against, never a source of numbers."""
        return self.sc_dir / "lib" / filename

    @functools.cached_property
    def _cell_names(self) -> frozenset:
        text = self.cell_spice.read_text()
        return frozenset(re.findall(r"^\.subckt\s+(\S+)", text, flags=re.M | re.I))

    def has_cell(self, cell: str) -> bool:
        return cell in self._cell_names

    def cell_subckt(self, cell: str) -> str:
        """The .subckt text of one cell from the kit's netlist."""
        text = self.cell_spice.read_text()
        m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", text, flags=re.M | re.S | re.I)
        if not m:
            raise KitError(f"cell {cell} is not in {self.cell_spice}")
        return m.group(0)

    def cell_ports(self, cell: str) -> list[str]:
        """Port order of a cell's .subckt line."""
        return self.cell_subckt(cell).splitlines()[0].split()[2:]

    # --- device models --------------------------------------------------------------------
    def library_file(self, which: str) -> Path:
        if which not in LIBRARY_FILES:
            raise KitError(f"model library {which!r} unknown; use one of {', '.join(LIBRARY_FILES)}")
        return self.root / LIBRARY_FILES[which]

    def model_includes(self, which: str, section: str) -> list[str]:
        """The lines of one section of a .lib model file, with include paths made absolute.

        Loading a one-section wrapper with these lines gives the same results as `.lib FILE SECTION`
        but reads only that section (2.6 s instead of 15-17 s for the legacy library)."""
        path = self.library_file(which)
        text = path.read_text()
        m = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", text, flags=re.M | re.S | re.I)
        if not m:
            raise KitError(f"section {section!r} is not in {path}")
        lines = []
        for line in m.group(1).splitlines():
            inc = re.match(r'^\s*\.(include|lib)\s+"?([^"\s]+)"?(.*)$', line, flags=re.I)
            if inc:
                target = (path.parent / inc.group(2)).resolve()
                lines.append(f'.{inc.group(1).lower()} "{target}"{inc.group(3)}')
            elif line.strip() and not line.strip().startswith("*"):
                lines.append(line.strip())
        return lines

    def missing_model_file(self, which: str, section: str) -> Path | None:
        """The first file that the library or its section `section` includes and the kit lacks, or
        None (KitError if the section itself is missing)."""
        if not self.library_file(which).is_file():
            return self.library_file(which)
        for line in self.model_includes(which, section):
            m = re.match(r'^\.(?:include|lib)\s+"([^"]+)"', line)
            if m and not Path(m.group(1)).is_file():
                return Path(m.group(1))
        return None

    def model_wrapper(self, which: str, section: str, devices=None) -> str:
        """Text of a one-section model wrapper (absolute includes), with a header naming its source.

        With `devices` (the sky130_fd_pr__ MOS device names a deck instantiates) the wrapper of the
        legacy library holds only those devices' model files of the section's corner file, and from
        all.spice its scale option, the LOD (stress) parameters and the dlc_rotweak parameters: the
        same models, read in about 0.15 s instead of 2.9 s (tests/test_kit.py compares results).
        Where a device is not a MOS device of the corner file, the whole section is used."""
        light = self._light_includes(which, section, devices) if devices else None
        head = (f"* Ilbend model wrapper: {self.library_file(which)} section {section}"
                + (f", only the devices {' '.join(sorted(devices))}" if light else "") + "\n")
        return head + "\n".join(light or self.model_includes(which, section)) + "\n"

    def _light_includes(self, which: str, section: str, devices) -> list[str] | None:
        """The section's lines with its corner file cut down to `devices` (see model_wrapper), or None."""
        if which != "legacy":
            return None
        lines = self.model_includes(which, section)
        corner = [l for l in lines if re.search(r'/corners/\w+\.spice"$', l)]
        if len(corner) != 1:
            return None
        cfile = Path(re.search(r'"([^"]+)"', corner[0]).group(1))
        kept, found = [], set()
        for line in cfile.read_text().splitlines():
            inc = re.match(r'^\s*\.include\s+"([^"]+)"', line, flags=re.I)
            if not inc:
                continue
            target = (cfile.parent / inc.group(1)).resolve()
            dev = next((d for d in devices if target.name.startswith(f"{d}__")), None)
            if dev:
                kept.append(f'.include "{target}"')
                found.add(dev)
            elif target.name == "all.spice":
                head = []
                for a in target.read_text().splitlines():
                    if re.match(r"^\s*\.include\s+\S*diode", a, flags=re.I):
                        break                        # the devices all.spice goes on to include
                    ai = re.match(r'^\s*\.include\s+"([^"]+)"', a, flags=re.I)
                    if ai:
                        head.append(f'.include "{(target.parent / ai.group(1)).resolve()}"')
                    elif a.strip() and not a.strip().startswith("*"):
                        head.append(a.rstrip())
                kept += head
        if found != set(devices):
            return None
        out = []
        for line in lines:
            if line == corner[0]:
                out += kept
            elif "specialized_cells" not in line:
                out.append(line)
        return out

    # --- tool set-ups ---------------------------------------------------------------------
    @property
    def magicrc(self) -> Path:
        return self.root / "libs.tech" / "magic" / f"{self.name}.magicrc"

    @property
    def netgen_setup(self) -> Path:
        return self.root / "libs.tech" / "netgen" / f"{self.name}_setup.tcl"

    @property
    def klayout_drc(self) -> Path:
        return self.root / "libs.tech" / "klayout" / "drc" / f"{self.name}_mr.drc"
