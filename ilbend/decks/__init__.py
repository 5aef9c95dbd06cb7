"""Stage 3, decks: SPICE decks rendered from the template files in ilbend/decks/templates/.

Each function returns a `Job` for the job pool. Netlists name W and L as plain numbers (um, with
`.option scale=1e-6` for MOS devices as the kit's cell netlist expects); never with a `u` suffix.
Every deck runs ngspice single-threaded and with a transient step limit of min(T/1000, 5 ps).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path
from string import Template

from ..jobs import Job
from ..kit import Kit, shown_path
from ..tables import Corner

TEMPLATES = Path(__file__).parent / "templates"
MAX_STEP_S = 5e-12
SETTLE_S = 6e-9              # time after an input ramp for the output to settle, plus
SETTLE_S_PER_PF = 40e-9      # this much per pF of load (checked: the deck measures the settled level)


def template(name: str) -> Template:
    return Template((TEMPLATES / name).read_text())


def step_limit(tstop_s: float) -> float:
    """Transient step limit, s: min(T/1000, 5 ps)."""
    return min(tstop_s / 1000.0, MAX_STEP_S)


def fmt(x: float) -> str:
    """A number for a deck, in plain SI units, exact enough for any timing figure."""
    return f"{x:.9g}"


@dataclass(frozen=True)
class Models:
    """Which model library and section a deck loads; written beside the deck as models.spice."""
    kit: Kit
    library: str          # legacy | combined
    section: str          # tt, ss, ff, hh, ll ...

    @property
    def text(self) -> str:
        return self.kit.model_wrapper(self.library, self.section)

    @property
    def note(self) -> str:
        """The library and section for a deck's comment (the real path: part of the deck's cache key)."""
        return f"{self.kit.library_file(self.library)} section {self.section} ({self.library})"

    @property
    def shown(self) -> str:
        """The library and section as written for people: `$PDK_ROOT/sky130A/... section tt (legacy)`."""
        return f"{shown_path(self.kit.library_file(self.library))} section {self.section} ({self.library})"

    def for_netlist(self, *texts: str) -> str:
        """The wrapper holding only the MOS devices that `texts` instantiate (Kit.model_wrapper), or
        the whole section where they use another device (a resistor, a capacitor)."""
        devices = set()
        for text in texts:
            devices |= set(re.findall(r"^[XxMm]\S*\s[^\n]*?\b(sky130_fd_pr__\w+)", text, flags=re.M))
        mos = {d for d in devices if re.match(r"sky130_fd_pr__[np]fet_", d)}
        return self.kit.model_wrapper(self.library, self.section, sorted(mos) if mos and mos == devices else None)


# ----------------------------------------------------------------------------------------- resistor
def resistor_instance(device: str, length_um: float, width_um: float | None) -> str:
    """Parameters of a kit resistor instance: l (and w for the width-parametrised device), in um."""
    return f"l={fmt(length_um)}" + (f" w={fmt(width_um)}" if width_um is not None else "")


def resistor_dc_job(models: Models, device: str, lengths_um: list[float], width_um: float | None,
                    temp_c: float, vtest: float = 0.1) -> Job:
    """R (ohm) of `device` at each length, as RESULT r_<k>."""
    inst, res = [], []
    for k, length in enumerate(lengths_um):
        inst.append(f"V{k} n{k} 0 {fmt(vtest)}")
        inst.append(f"XR{k} n{k} 0 0 {device} {resistor_instance(device, length, width_um)}")
        res.append(f"let r{k} = {fmt(vtest)} / (-i(v{k}))")
        res.append(f'echo "RESULT r_{k} $&r{k}"')
    deck = template("resistor_dc.sp").substitute(device=device, vtest=fmt(vtest), library=models.note,
                                                 temp_c=fmt(temp_c), instances="\n".join(inst),
                                                 results="\n".join(res))
    return Job(name=f"dc:{device}", deck=deck, expect=tuple(f"r_{k}" for k in range(len(lengths_um))),
               files=(("models.spice", models.text),))


def resistor_cap_job(models: Models, device: str, lengths_um: list[float], width_um: float | None,
                     temp_c: float, freq_hz: float = 1e6) -> Job:
    """C (F) from both terminals to the body of `device` at each length, as RESULT c_<k>."""
    inst, res = [], []
    for k, length in enumerate(lengths_um):
        inst.append(f"V{k} n{k} 0 dc 0 ac 1")
        inst.append(f"XR{k} n{k} n{k} 0 {device} {resistor_instance(device, length, width_um)}")
        res.append(f"let c{k} = -imag(i(v{k})) / (2*pi*{fmt(freq_hz)})")
        res.append(f'echo "RESULT c_{k} $&c{k}"')
    deck = template("resistor_cap_ac.sp").substitute(device=device, freq=fmt(freq_hz), library=models.note,
                                                     temp_c=fmt(temp_c), instances="\n".join(inst),
                                                     results="\n".join(res))
    return Job(name=f"cap:{device}", deck=deck, expect=tuple(f"c_{k}" for k in range(len(lengths_um))),
               files=(("models.spice", models.text),))


def ladder_subckt(name: str, r_ohm: float, c_f: float, segments: int, ports=("near", "far", "gnd")) -> str:
    """A uniform RC ladder of `segments` sections: each R/N with C/(2N) at both of its ends (pi sections)."""
    a, b, g = ports
    lines = [f".subckt {name} {a} {b} {g}"]
    rs, cs = r_ohm / segments, c_f / segments
    nodes = [a] + [f"m{k}" for k in range(1, segments)] + [b]
    for k in range(segments):
        lines.append(f"R{k} {nodes[k]} {nodes[k + 1]} {fmt(rs)}")
    for k, node in enumerate(nodes):
        share = cs / 2 if k in (0, segments) else cs
        lines.append(f"C{k} {node} {g} {fmt(share)}")
    lines.append(f".ends {name}")
    return "\n".join(lines)


def kit_resistor_subckt(name: str, device: str, length_um: float, width_um: float | None = None) -> str:
    """One kit resistor instance as a 3-port subckt (near, far, body)."""
    return (f".subckt {name} near far gnd\nXR near far gnd {device} {resistor_instance(device, length_um, width_um)}\n"
            f".ends {name}")


def line_ac_job(models: Models, dut: str, dut_note: str, temp_c: float, cload_f: float = 0.0,
                fstart: float = 1e6, fstop: float = 1e12) -> Job:
    """-3 dB frequency (Hz) of the line `ilbend_line` (subckt text `dut`), as RESULT f3db_hz."""
    deck = template("line_ac.sp").substitute(cload_f=fmt(cload_f), dut_note=dut_note, library=models.note,
                                             temp_c=fmt(temp_c), fstart=fmt(fstart), fstop=fmt(fstop))
    return Job(name=f"ac:{dut_note}", deck=deck, expect=("f3db_hz",),
               files=(("models.spice", models.text), ("dut.spice", dut)))


def line_step_job(models: Models, dut: str, dut_note: str, temp_c: float, cload_f: float,
                  tstop_s: float) -> Job:
    """50 % step delay (s) of the line `ilbend_line`, as RESULT t50_s."""
    t0, t1 = tstop_s * 0.01, tstop_s * 0.01 + 1e-15
    deck = template("line_step.sp").substitute(cload_f=fmt(cload_f), dut_note=dut_note, library=models.note,
                                               temp_c=fmt(temp_c), t0=fmt(t0), t1=fmt(t1),
                                               tstep=fmt(step_limit(tstop_s) / 5), tstop=fmt(tstop_s))
    return Job(name=f"step:{dut_note}", deck=deck, expect=("t50_s",),
               files=(("models.spice", models.text), ("dut.spice", dut)))


def line_bode_job(models: Models, dut: str, dut_note: str, temp_c: float, cload_f: float,
                  freqs_hz: list[float]) -> Job:
    """Far-end magnitude (dB) of the line `ilbend_line` at each of `freqs_hz`, as RESULT mag_db (one value
    a frequency, in order); ideal AC source at the near end, far end loaded by `cload_f`."""
    meas = [f"meas ac m{k} find vdb(far) at={fmt(f)}" for k, f in enumerate(freqs_hz)]
    deck = template("line_bode.sp").substitute(
        cload_f=fmt(cload_f), dut_note=dut_note, library=models.note, temp_c=fmt(temp_c), count=len(freqs_hz),
        freq_list=" ".join(fmt(f) for f in freqs_hz), fstart=fmt(min(freqs_hz) / 1.01),
        fstop=fmt(max(freqs_hz) * 1.01), measures="\n".join(meas),
        values=" ".join(f"$&m{k}" for k in range(len(freqs_hz))))
    return Job(name=f"bode:{dut_note}", deck=deck, expect=("mag_db",),
               files=(("models.spice", models.text), ("dut.spice", dut)))


# -------------------------------------------------------------------------------------------- arcs
@dataclass(frozen=True)
class Dut:
    """A device under test: subckt text, its name, and its port order."""
    name: str
    text: str
    ports: tuple[str, ...]


def kit_cell_dut(kit: Kit, cell: str) -> Dut:
    return Dut(name=cell, text=kit.cell_subckt(cell), ports=tuple(kit.cell_ports(cell)))


SUPPLY_HIGH = {"VPWR", "VPB", "KAPWR"}
SUPPLY_LOW = {"VGND", "VNB"}


def port_nodes(dut: Dut, input_pin: str, output_pin: str, static: dict) -> str:
    """Node list of the DUT instance: input -> in, output -> out, supplies, static inputs to vdd or 0."""
    nodes = []
    for p in dut.ports:
        if p == input_pin:
            nodes.append("in")
        elif p == output_pin:
            nodes.append("out")
        elif p in SUPPLY_HIGH:
            nodes.append("vdd")
        elif p in SUPPLY_LOW:
            nodes.append("0")
        elif p in static:
            nodes.append("vdd" if static[p] else "0")
        else:
            raise ValueError(f"pin {p} of {dut.name} has no value: give it in `static`")
    return " ".join(nodes)


@dataclass(frozen=True)
class ArcSpec:
    """One arc to measure: related_pin -> pin with the other inputs held static."""
    related_pin: str
    pin: str
    timing_sense: str           # positive_unate | negative_unate
    static: dict                # other input pins -> 0 or 1
    when: str | None = None     # the Liberty condition of a state-dependent arc (non_unate split)

    @property
    def key(self) -> str:
        """The arc's name in held-out records and reports: "A->X" (or "A->X when !B")."""
        return f"{self.related_pin}->{self.pin}" + (f" when {self.when}" if self.when else "")


def arc_points_job(models: Models, corner: Corner, dut: Dut, arc: ArcSpec,
                   points: list[tuple[float, float]], tag: str = "",
                   settle: tuple[float, float] = (SETTLE_S, SETTLE_S_PER_PF)) -> Job:
    """Delays and transitions (s) at each (input slew ns, load pF) point, one ngspice looping over them.

    `settle` = (s, s per pF): how long each edge is given after its input ramp (the deck reports
    the level reached, which the caller checks). RESULT p<k> = [delay of the first output edge, delay of the second, transition of the first,
    transition of the second, output voltage just before the second input edge]. The input rises
    first; for a positive_unate arc the output then rises (cell_rise) and falls (cell_fall)."""
    vdd = corner.vdd_v
    pos = arc.timing_sense == "positive_unate"
    out_first, out_second = ("rise", "fall") if pos else ("fall", "rise")
    blocks = []
    point_t = template("arc_point.sp")
    for k, (slew_ns, load_pf) in enumerate(points):
        ramp = slew_ns * 1e-9 / 0.6
        wait = settle[0] + settle[1] * load_pf
        t0 = 0.05e-9
        width = ramp + wait
        tstop = t0 + ramp + width + ramp + wait
        levels = {"rise": (0.2 * vdd, 0.8 * vdd), "fall": (0.8 * vdd, 0.2 * vdd)}
        blocks.append(point_t.substitute(
            key=f"p{k}", slew_ns=fmt(slew_ns), load_pf=fmt(load_pf), v_from="0", v_to=fmt(vdd), t0=fmt(t0),
            ramp=fmt(ramp), width=fmt(width), load_f=fmt(load_pf * 1e-12), tstep=fmt(step_limit(tstop)),
            tstop=fmt(tstop), vhalf=fmt(vdd / 2), in_first="rise", in_second="fall", out_first=out_first,
            out_second=out_second, first_from=fmt(levels[out_first][0]), first_to=fmt(levels[out_first][1]),
            second_from=fmt(levels[out_second][0]), second_to=fmt(levels[out_second][1]),
            t_settled=fmt(t0 + ramp + width - 0.01e-9)))
    deck = template("arc_grid.sp").substitute(
        arc_note=f"{dut.name} {arc.related_pin} -> {arc.pin} ({arc.timing_sense}), static {arc.static} {tag}",
        vdd=fmt(vdd), library=models.note, corner=corner.name, temp_c=fmt(corner.temperature_c),
        static_sources="", v_from="0", v_to=fmt(vdd), t0="0.05e-9",
        dut_ports=port_nodes(dut, arc.related_pin, arc.pin, arc.static), dut_name=dut.name,
        points="\n".join(blocks))
    return Job(name=f"arc:{dut.name}:{arc.related_pin}->{arc.pin}{tag}", deck=deck,
               expect=tuple(f"p{k}" for k in range(len(points))),
               files=(("models.spice", models.for_netlist(dut.text)), ("dut.spice", dut.text)))


def pin_cap_job(models: Models, corner: Corner, dut: Dut, pin: str, output_pin: str, static: dict,
                slew_ns: float = 0.1, load_pf: float = 0.005) -> Job:
    """Input capacitance (F) of `pin`, rising and falling: RESULT c_rise_f, c_fall_f."""
    vdd = corner.vdd_v
    ramp = slew_ns * 1e-9 / 0.6
    settle = 4e-9
    t0 = 0.1e-9
    width = ramp + settle
    tstop = t0 + 2 * ramp + width + settle
    deck = template("pin_cap.sp").substitute(
        pin=pin, dut_name=dut.name, slew_ns=fmt(slew_ns), load_pf=fmt(load_pf), library=models.note,
        corner=corner.name, temp_c=fmt(corner.temperature_c), vdd=fmt(vdd), static_sources="",
        t0=fmt(t0), ramp=fmt(ramp), width=fmt(width), dut_ports=port_nodes(dut, pin, output_pin, static),
        load_f=fmt(load_pf * 1e-12), tstep=fmt(step_limit(tstop)), tstop=fmt(tstop),
        t_rise_end=fmt(t0 + ramp + settle), t_fall_start=fmt(t0 + ramp + width),
        t_fall_end=fmt(t0 + 2 * ramp + width + settle))
    return Job(name=f"pincap:{dut.name}:{pin}", deck=deck, expect=("c_rise_f", "c_fall_f"),
               files=(("models.spice", models.for_netlist(dut.text)), ("dut.spice", dut.text)))


# ------------------------------------------------------------------------------------------ macros
def macro_dut(macro, line: str, line_note: str, wire_caps_f: dict | None = None,
              cell_texts: dict | None = None) -> Dut:
    """The macro as a transistor-level subckt: driver cell -> `ilbend_line` (rnear -> rfar) with the
    MOS gate load on rfar -> receiver cell. `line` is the text of subckt ilbend_line (near far gnd);
    `wire_caps_f` adds extracted wiring capacitance (F) to the nets rnear / rfar; `cell_texts` gives
    the cells' subckt texts (e.g. Magic-extracted), else the kit's transistor netlist."""
    kit = macro.kit
    ports = tuple(macro.inputs) + tuple(macro.outputs) + (macro.power, macro.ground)
    pw, gnd = macro.power, macro.ground

    def inst(ref, name, internal):
        nodes = []
        for p in kit.cell_ports(ref.cell):
            if p in SUPPLY_HIGH:
                nodes.append(pw)
            elif p in SUPPLY_LOW:
                nodes.append(gnd)
            elif p in ref.connect:
                nodes.append(ref.connect[p])
            elif p in internal:
                nodes.append(internal[p])
            else:
                raise ValueError(f"{ref.cell} pin {p} is not connected in the description")
        return f"X{name} {' '.join(nodes)} {ref.cell}"

    from ..cells import read_header
    drv_out = read_header(kit, macro.driver.cell).outputs[0]
    rcv_h = read_header(kit, macro.receiver.cell)
    far_pin = next(p for p in rcv_h.inputs if p not in macro.receiver.connect)
    ld = macro.load
    lines = [f"* Ilbend macro {macro.name}: {line_note}",
             f".subckt {macro.name} {' '.join(ports)}",
             inst(macro.driver, "drv", {drv_out: "rnear"}),
             f"Xres rnear rfar {gnd} ilbend_line",
             f"Xload {gnd} rfar {gnd} {gnd} {ld.device} w={fmt(ld.w_um)} l={fmt(ld.l_um)}",
             inst(macro.receiver, "rcv", {far_pin: "rfar"})]
    for net, c in (wire_caps_f or {}).items():
        lines.append(f"Cwire_{net} {net} {gnd} {fmt(c)}")
    lines.append(f".ends {macro.name}")
    cells = {macro.driver.cell, macro.receiver.cell}
    texts = cell_texts or {}
    text = ("\n".join(lines) + "\n" + line + "\n"
            + "\n".join(texts.get(c) or kit.cell_subckt(c) for c in sorted(cells)) + "\n")
    return Dut(name=macro.name, text=text, ports=ports)


def path_stages_job(models: Models, corner: Corner, dut: Dut, arc: ArcSpec, slew_ns: float, load_pf: float,
                    nodes: dict[str, bool]) -> Job:
    """Arrival times (s after the input's 50 % crossing) and 20-80 % transitions (s) at each of
    `nodes` (internal nodes of the DUT instance, e.g. rnear, rfar: node -> True when it follows the
    input's edge, False when it goes the other way, as characterise.line_node_senses gives them) and
    at the output (by the arc's timing_sense), for the first (input rising) and second (input
    falling) edges. RESULT <node>_<edge> = [arrival, transition], <edge> the node's own edge."""
    vdd = corner.vdd_v
    ramp = slew_ns * 1e-9 / 0.6
    settle = SETTLE_S + SETTLE_S_PER_PF * load_pf
    t0 = 0.05e-9
    width = ramp + settle
    tstop = t0 + 2 * ramp + width + settle
    pos = arc.timing_sense == "positive_unate"
    lines, keys = [], []
    probes = [(n, f"v(xdut.{n})", follows) for n, follows in nodes.items()] + [("out", "v(out)", pos)]
    for node, vec, follows in probes:
        for k, in_edge in ((1, "rise"), (2, "fall")):
            edge = in_edge if follows else ("fall" if in_edge == "rise" else "rise")
            lo, hi = (0.2 * vdd, 0.8 * vdd) if edge == "rise" else (0.8 * vdd, 0.2 * vdd)
            key = f"{node}_{edge}"
            # a name per probe: a failed meas leaves its name undefined (RunError), never an earlier value
            lines += [f"meas tran a_{key} trig v(in) val={fmt(vdd / 2)} {in_edge}=1 targ {vec} val={fmt(vdd / 2)} {edge}=1",
                      f"meas tran s_{key} trig {vec} val={fmt(lo)} {edge}=1 targ {vec} val={fmt(hi)} {edge}=1",
                      f'echo "RESULT {key} $&a_{key} $&s_{key}"']
            keys.append(key)
    deck = template("path_stages.sp").substitute(
        dut_name=dut.name, related_pin=arc.related_pin, pin=arc.pin, slew_ns=fmt(slew_ns), load_pf=fmt(load_pf),
        vdd=fmt(vdd), library=models.note, corner=corner.name, temp_c=fmt(corner.temperature_c), t0=fmt(t0),
        ramp=fmt(ramp), width=fmt(width), dut_ports=port_nodes(dut, arc.related_pin, arc.pin, arc.static),
        load_f=fmt(load_pf * 1e-12), tstep=fmt(step_limit(tstop)), tstop=fmt(tstop), measures="\n".join(lines))
    return Job(name=f"path:{dut.name}:{arc.related_pin}->{arc.pin}", deck=deck, expect=tuple(keys),
               files=(("models.spice", models.for_netlist(dut.text)), ("dut.spice", dut.text)))


# ------------------------------------------------------------------------- independent cell checks
@dataclass(frozen=True)
class EdgeCase:
    """One instance of a check deck: `related_pin` -> `pin` of the DUT with the other inputs at
    `static`, one input edge (rise | fall) of `slew_ns` (the spec's slew thresholds) into `load_pf`,
    watched for `window_s` after the input ramp ends."""
    key: str
    related_pin: str
    pin: str
    static: tuple               # ((input pin, 0 | 1), ...)
    input_edge: str             # rise | fall
    slew_ns: float
    load_pf: float
    window_s: float


CHECK_T0_S = 0.05e-9            # every check deck's input edge starts here (its RESULT times are from here)


def _instance_nodes(dut: Dut, input_pin: str, output_pin: str, static: dict, k: int, inp: str = "in",
                    out: str = "out") -> str:
    """port_nodes with the input and output nodes of instance k named <inp><k> and <out><k>."""
    nodes = port_nodes(dut, input_pin, output_pin, static).split()
    return " ".join({"in": f"{inp}{k}", "out": f"{out}{k}"}.get(n, n) for n in nodes)


def arc_check_job(models: Models, corner: Corner, dut: Dut, cases: list[EdgeCase], slew_span: float,
                  note: str = "", nodes: tuple[str, ...] = ()) -> Job:
    """One transient with a DUT instance per case (templates/arc_check.sp): RESULT time = the time points
    (s from CHECK_T0_S) and RESULT <case key> = that instance's output voltage at each (V); with `nodes`
    (internal nodes of the DUT, e.g. the macro's rnear and rfar) also RESULT <case key>.<node> = that
    node's voltage (V). The input of each instance is an inline PWL from its DC operating point: 0-100 %
    in slew_ns / slew_span."""
    vdd = corner.vdd_v
    inst, prints, tstop = [], [], 0.0
    t0 = CHECK_T0_S
    for k, c in enumerate(cases):
        ramp = c.slew_ns * 1e-9 / slew_span
        v0, v1 = (0.0, vdd) if c.input_edge == "rise" else (vdd, 0.0)
        inst += [f"* {c.key}: {c.related_pin} -> {c.pin}, input {c.input_edge}, {fmt(c.slew_ns)} ns, "
                 f"{fmt(c.load_pf)} pF, static {dict(c.static)}",
                 f"Vin{k} in{k} 0 pwl(0 {fmt(v0)} {fmt(t0)} {fmt(v0)} {fmt(t0 + ramp)} {fmt(v1)})",
                 f"X{k} {_instance_nodes(dut, c.related_pin, c.pin, dict(c.static), k)} {dut.name}",
                 f"Cload{k} out{k} 0 {fmt(c.load_pf * 1e-12)}"]
        prints.append(f"echo RESULT {c.key} $&v(out{k})")
        prints += [f"echo RESULT {c.key}.{n} $&v(x{k}.{n})" for n in nodes]
        tstop = max(tstop, t0 + ramp + c.window_s)
    deck = template("arc_check.sp").substitute(
        note=f"{dut.name}: {len(cases)} edges {note}", slew_span=fmt(slew_span), t0=fmt(t0), library=models.note,
        corner=corner.name, temp_c=fmt(corner.temperature_c), vdd=fmt(vdd), instances="\n".join(inst),
        tstep=fmt(step_limit(tstop)), tstop=fmt(tstop), prints="\n".join(prints))
    return Job(name=f"arccheck:{dut.name}{note}", deck=deck,
               expect=("time",) + tuple(k for c in cases for k in (c.key, *(f"{c.key}.{n}" for n in nodes))),
               files=(("models.spice", models.for_netlist(dut.text)), ("dut.spice", dut.text)))


def pin_cap_ac_job(models: Models, corner: Corner, dut: Dut, pins: list[tuple[str, str, dict]], load_pf: float,
                   biases: list[list[float]], freq_hz: float, tag: str = "") -> Job:
    """Small-signal input capacitance (F) of each (pin, output pin, static inputs) at each DC bias of its
    own list in `biases` (V; pin k steps through biases[k], a shorter list holding its last bias)
    (templates/pin_cap_ac.sp): RESULT b<j> = [bias, C (F)] of each pin in the order given; RESULT o<j>
    = [bias, the DC level of the pin's output (V)] of each pin. `tag` tells apart the jobs of one DUT."""
    vdd = corner.vdd_v
    inst = []
    for k, (pin, out, static) in enumerate(pins):
        inst += [f"Vin{k} in{k} 0 dc 0 ac 1",
                 f"X{k} {_instance_nodes(dut, pin, out, static, k)} {dut.name}",
                 f"Cload{k} out{k} 0 {fmt(load_pf * 1e-12)}"]
    blocks = []
    w = f"(2*pi*{fmt(freq_hz)})"
    steps = max(len(b) for b in biases)
    for j in range(steps):
        at = [fmt(b[min(j, len(b) - 1)]) for b in biases]
        blocks += [f"alter @vin{k}[dc] = {v}" for k, v in enumerate(at)]
        blocks.append("op")
        blocks += [f"let vo{k} = v(out{k})" for k in range(len(pins))]
        blocks.append(f"echo RESULT o{j} " + " ".join(f"{v} $&vo{k}" for k, v in enumerate(at)))
        blocks.append(f"ac lin 1 {fmt(freq_hz)} {fmt(freq_hz)}")
        blocks += [f"let c{k} = -imag(i(vin{k})) / {w}" for k in range(len(pins))]
        blocks.append(f"echo RESULT b{j} " + " ".join(f"{v} $&c{k}" for k, v in enumerate(at)))
        blocks.append("destroy all")
    deck = template("pin_cap_ac.sp").substitute(
        dut_name=dut.name, load_pf=fmt(load_pf), count=steps, vdd=fmt(vdd), freq=fmt(freq_hz),
        pins=" ".join(p for p, _, _ in pins), library=models.note, corner=corner.name,
        temp_c=fmt(corner.temperature_c), instances="\n".join(inst), points="\n".join(blocks))
    return Job(name=f"pincapac:{dut.name}{tag}", deck=deck,
               expect=tuple(f"{kind}{j}" for j in range(steps) for kind in ("b", "o")),
               files=(("models.spice", models.for_netlist(dut.text)), ("dut.spice", dut.text)))


def pin_cap_step_job(models: Models, corner: Corner, dut: Dut, pins: list[tuple[str, str, dict]], load_pf: float,
                     r_ohm: float, edge_s: float, window_s: float) -> Job:
    """Each (pin, output pin, static inputs) driven through `r_ohm` by an ideal step of `edge_s`, rising
    on one instance and falling on another (templates/pin_cap_step.sp): RESULT time (s from
    CHECK_T0_S) and RESULT <pin>_<rise|fall> = the voltage across the resistor (V, source minus pin)."""
    vdd = corner.vdd_v
    t0 = CHECK_T0_S
    inst, prints, k = [], [], 0
    for pin, out, static in pins:
        for edge, (v0, v1) in (("rise", (0.0, vdd)), ("fall", (vdd, 0.0))):
            inst += [f"* {pin} {edge}",
                     f"Vs{k} s{k} 0 pwl(0 {fmt(v0)} {fmt(t0)} {fmt(v0)} {fmt(t0 + edge_s)} {fmt(v1)})",
                     f"Rs{k} s{k} in{k} {fmt(r_ohm)}",
                     f"X{k} {_instance_nodes(dut, pin, out, static, k)} {dut.name}",
                     f"Cload{k} out{k} 0 {fmt(load_pf * 1e-12)}"]
            prints += [f"let vr{k} = v(s{k}) - v(in{k})", f"echo RESULT {pin}_{edge} $&vr{k}"]
            k += 1
    tstop = t0 + edge_s + window_s
    deck = template("pin_cap_step.sp").substitute(
        dut_name=dut.name, load_pf=fmt(load_pf), r_ohm=fmt(r_ohm), edge_ps=fmt(edge_s * 1e12), t0=fmt(t0),
        library=models.note, corner=corner.name, temp_c=fmt(corner.temperature_c), vdd=fmt(vdd),
        instances="\n".join(inst), tstep=fmt(step_limit(tstop)), tstop=fmt(tstop), prints="\n".join(prints))
    return Job(name=f"pincapstep:{dut.name}", deck=deck,
               expect=("time",) + tuple(f"{p}_{e}" for p, _, _ in pins for e in ("rise", "fall")),
               files=(("models.spice", models.for_netlist(dut.text)), ("dut.spice", dut.text)))
