"""Sign-off of a characterised cell, entry type by entry type, against independent ngspice runs.

Every check takes (pool, models, corner, spec, dut, header, model) explicitly, measures with its own
deck (never arc_grid.sp / arc_point.sp / pin_cap.sp) and its own method, and returns what it measured;
a gate then judges the model's Liberty values against the measurement and raises GateError naming
every entry outside its tolerance. Units are the Liberty's: ns, pF, V.

- Delays and transitions (`measure_arcs`, `arc_gate`): at the unseen points of the model's own
  index (characterise.unseen_points: one in each of 18 cells that use every slew and load interval and
  touch every index point, the last interval of both axes included, and one near each table corner),
  one DUT instance per point and input edge, each with its own inline PWL input from its DC operating
  point, one transient a point (templates/arc_check.sp); the output waveforms are printed and the
  threshold crossings computed here by linear interpolation between the simulator's time points (the
  input's crossing is the PWL's own, exact). Gate: every table at every point within
  tolerances.transistor_point_worst (the larger of its relative and absolute_ns sides).
- Timing sense (`sense_gate`): the output's settled level with the related input low and high (the
  other inputs at their sensitising values), from the same instances' DC operating points and final
  levels, against the Liberty's timing_sense: each level within SETTLED_FRACTION of VDD of the rail
  that the sense says.
- Pin capacitance (`measure_pin_caps`, `pin_cap_gate`): (a) small-signal AC at AC_POINTS DC biases
  from 0 to VDD (templates/pin_cap_ac.sp), C(V) = Im(I)/(2 pi f), the sweep refined wherever the pin's
  own output moves by more than AC_OUTPUT_STEP of VDD between two biases, integrated over the bias to
  a charge / VDD, against the Liberty's `capacitance` (C(V) itself may be negative where the cell's
  gain is large: feedback from the output through the pin's gate, as on xor2_1's B; the charge is
  what `capacitance` stands for); (b) each edge on its own: the pin driven through
  STEP_R_OHM by an ideal step (templates/pin_cap_step.sp), the charge through the resistor / VDD,
  against rise_capacitance and fall_capacitance. Tolerance: the spec's tolerances.pin_capacitance.
  A settled edge's charge is a state function, so the two edges' charges can differ only a little;
  a swap of rise_capacitance and fall_capacitance shows only on a pin whose two edges differ by more
  than the tolerance. The 50 % delay-equivalent capacitance of each edge, t50 / (R ln 2), is measured
  by (b) too and reported, not gated.
- max_capacitance (`measure_max_capacitance`, `max_cap_gate`): each arc of the output, both input
  edges, at the slowest slew (the spec's max_transition) into the model's max_capacitance: the
  worst output transition must equal the pin's max_transition within the spec's
  tolerances.max_capacitance_check (relative). An edge that does not reach its far slew threshold
  within the window (SETTLE_S + MAXCAP_WINDOW_TRANSITIONS max_transitions) fails by its level at the
  window's end.

What these checks measured on the six cells is in docs/samples/cells/report.md (its command and
commit are in docs/samples/README.md): the unseen points of each arc with the error of each table,
both decks, and each gate's worst figure.
"""
from __future__ import annotations

import math

import numpy as np

from .. import gates
from ..cells import CellHeader, sensitising_values
from ..characterise import SETTLED_FRACTION, unseen_points
from ..decks import (SETTLE_S, SETTLE_S_PER_PF, Dut, EdgeCase, Models, arc_check_job, pin_cap_ac_job,
                     pin_cap_step_job)
from ..errors import GateError, IlbendError, MeasureError, RunError
from ..jobs import JobPool
from ..tables import TABLE_NAMES, CellModel, Corner, arc_value
from ..verdict import of_limit, worst_per_table

AC_POINTS = 91              # DC biases 0..VDD on the first sweep (20 mV at 1.8 V)
AC_OUTPUT_STEP = 0.05       # a sweep interval across which the pin's own output moves by more than this fraction of
                            # VDD is divided until it moves by less: where the cell's gain is large the small-signal
                            # C swings (Miller feedback through the cell, negative on xor2_1's B) within millivolts.
                            # Against a sweep of 181 first biases refined at 0.01 in up to 6 rounds (plain netlists
                            # of xor2_1, isobufsrc_8, inputiso0p_1, clkinvkapwr_2): each pin's charge within 0.107 %
                            # (README, RUN-ACSTEP: scripts/ac_step_probe.py)
AC_REFINE_ROUNDS = 3        # rounds of that division (a count); an interval still moving more after them: MeasureError
AC_REFINE_MAX = 64          # sub-intervals one interval is divided into in one round (a count)
AC_REFINE_FACTOR = 2        # an interval is divided as if its output moved this many times as far (the gain is not
                            # even inside it: the margin lets one round do)
AC_FREQ_HZ = 1e6            # inputiso0p_1: A's integral is 0.6 % higher at 0.1 MHz, 0.6 % lower at 10 MHz (a
                            # node of its NAND stack is slow near cut-off); SLEEP's moves < 0.01 %
STEP_R_OHM = 20e3           # series resistor of the edge-by-edge pin capacitance: RC 20-350 ps on these pins,
                            # settled (< 2 % of VDD across it) well inside SETTLE_S
STEP_EDGE_S = 1e-12         # the ideal step's 0-100 % time
MAXCAP_WINDOW_TRANSITIONS = 4   # the max_capacitance run watches SETTLE_S + this many max_transitions


# ---------------------------------------------------------------------------------------- helpers
def thresholds(spec: dict) -> dict:
    """The spec's thresholds as fractions of VDD: input and output delay, slew lower and upper."""
    t = spec["thresholds"]
    return {"input": t["input_delay"] / 100, "output": t["output_delay"] / 100,
            "lower": t["slew_lower"] / 100, "upper": t["slew_upper"] / 100}


def arc_static(header: CellHeader, arc) -> dict:
    """The other inputs' values under which the arc is measured: its `when` state, else the first
    sensitising state (ilbend.cells.sensitising_values, as characterisation uses)."""
    if arc.when:
        state = {}
        for lit in arc.when.split("&"):
            lit = lit.strip().strip("()")
            state[lit.lstrip("!")] = 0 if lit.startswith("!") else 1
        return state
    return sensitising_values(header, arc.related_pin, arc.pin)


def crossing(t: np.ndarray, v: np.ndarray, level: float, direction: str, after: float = 0.0) -> float | None:
    """The first time after `after` at which v crosses `level` going `direction` (rise | fall), linearly
    interpolated between time points; None if it does not."""
    s = (v - level) if direction == "rise" else (level - v)
    idx = np.nonzero((s[1:] >= 0) & (s[:-1] < 0) & (t[1:] > after))[0]
    if not len(idx):
        return None
    i = int(idx[0])
    return float(t[i] + (t[i + 1] - t[i]) * (-s[i]) / (s[i + 1] - s[i]))


def input_crossing_s(edge: str, ramp_s: float, fraction: float) -> float:
    """When an ideal PWL input edge of 0-100 % time `ramp_s` (from t = 0) crosses `fraction` of VDD."""
    return ramp_s * (fraction if edge == "rise" else 1 - fraction)


def output_edge(v: np.ndarray, vdd: float, what: str, complete: bool = True) -> str:
    """rise | fall: the output's move from its DC operating point to its last level. With `complete`
    the move must exceed VDD/2 (else MeasureError: the input does not toggle the output, or the window is
    short); without, any move of more than 1 mV gives the direction."""
    move = float(v[-1] - v[0])
    if abs(move) < (0.5 * vdd if complete else 1e-3):
        raise MeasureError(f"{what}: the output moves {move:+.4f} V (from {v[0]:.4f} to {v[-1]:.4f} V): the input "
                       f"does not toggle it, or the window is too short")
    return "rise" if move > 0 else "fall"


def edge_figures(t: np.ndarray, v: np.ndarray, vdd: float, th: dict, input_edge: str, ramp_s: float,
                 what: str, complete: bool = True) -> dict:
    """Delay (ns, input to output threshold), 20-80 % transition (ns) and levels (V) of one output edge.

    Where the output does not reach a threshold within the window, that figure is None (`complete`:
    see output_edge)."""
    out = output_edge(v, vdd, what, complete)
    t_in = input_crossing_s(input_edge, ramp_s, th["input"])
    t_mid = crossing(t, v, th["output"] * vdd, out)
    lo, hi = (th["lower"], th["upper"]) if out == "rise" else (th["upper"], th["lower"])
    t_a, t_b = crossing(t, v, lo * vdd, out), crossing(t, v, hi * vdd, out)
    return {"output_edge": out, "delay_ns": None if t_mid is None else (t_mid - t_in) * 1e9,
            "transition_ns": None if (t_a is None or t_b is None) else (t_b - t_a) * 1e9,
            "v_start": float(v[0]), "v_end": float(v[-1]), "t_end_ns": float(t[-1]) * 1e9,
            "t_first_threshold_ns": None if t_a is None else t_a * 1e9}


def _slew_span(spec: dict) -> float:
    th = thresholds(spec)
    return th["upper"] - th["lower"]


def _run_edges(pool: JobPool, models: Models, corner: Corner, spec: dict, dut: Dut, cases: list[EdgeCase],
               note: str, complete: bool = True, groups: list[list[EdgeCase]] | None = None) -> dict:
    """Run the cases in arc_check decks, one a group (default: all in one), the decks at once;
    {case key: edge_figures(...)}."""
    groups = groups or [cases]
    futures = [pool.submit(arc_check_job(models, corner, dut, g, _slew_span(spec), note + (f"#{i}" if i else "")))
               for i, g in enumerate(groups)]
    th = thresholds(spec)
    out = {}
    for g, f in zip(groups, futures):
        values = f.result().values
        t = np.atleast_1d(np.asarray(values["time"], float))
        for c in g:
            v = np.atleast_1d(np.asarray(values[c.key], float))
            if len(v) != len(t):
                raise RunError(f"{dut.name}: case {c.key} has {len(v)} samples for {len(t)} time points")
            ramp = c.slew_ns * 1e-9 / _slew_span(spec)
            out[c.key] = edge_figures(t, v, corner.vdd_v, th, c.input_edge, ramp,
                                      f"{dut.name} {c.related_pin}->{c.pin} input {c.input_edge} at "
                                      f"({c.slew_ns} ns, {c.load_pf} pF)", complete)
    return out


# ------------------------------------------------------------------------------ delays, transitions
def measure_arcs(pool: JobPool, models: Models, corner: Corner, spec: dict, dut: Dut, header: CellHeader,
                 model: CellModel) -> dict:
    """Independent delays and transitions (ns) of every arc at its unseen points, and the output's
    levels (V) with the related input low and high.

    {arc key: {"points": [(slew ns, load pf)], "cell_rise": [...], "cell_fall": [...],
    "rise_transition": [...], "fall_transition": [...], "level_in_low": [V, V per instance],
    "level_in_high": [...]}} -- the tables by the output edge the simulation shows, not by the
    Liberty's timing_sense."""
    cases, where, out, groups = [], {}, {}, []
    for k, arc in enumerate(model.arcs):
        static = tuple(sorted(arc_static(header, arc).items()))
        points = unseen_points(arc.index_1_ns, arc.index_2_pf)
        out[arc.key] = {"points": points, **{n: [None] * len(points) for n in TABLE_NAMES},
                        "level_in_low": [], "level_in_high": []}
        for p, (s, c) in enumerate(points):
            groups.append([])               # one deck a point: its window is its own load's
            for edge in ("rise", "fall"):
                key = f"a{k}p{p}{edge[0]}"
                cases.append(EdgeCase(key, arc.related_pin, arc.pin, static, edge, s, c,
                                      SETTLE_S + SETTLE_S_PER_PF * c))
                groups[-1].append(cases[-1])
                where[key] = (arc.key, p, edge)
    figs = _run_edges(pool, models, corner, spec, dut, cases, ":held-out check", groups=groups)
    for key, f in figs.items():
        akey, p, edge = where[key]
        m = out[akey]
        if f["delay_ns"] is None or f["transition_ns"] is None:
            raise MeasureError(f"{dut.name} {akey} at {m['points'][p]}: the output edge does not complete in the window")
        oe = f["output_edge"]
        m[f"cell_{oe}"][p] = f["delay_ns"]
        m[f"{oe}_transition"][p] = f["transition_ns"]
        low, high = (f["v_start"], f["v_end"]) if edge == "rise" else (f["v_end"], f["v_start"])
        m["level_in_low"].append(low)
        m["level_in_high"].append(high)
    for akey, m in out.items():
        for n in TABLE_NAMES:
            if any(v is None for v in m[n]):
                raise MeasureError(f"{dut.name} {akey}: both input edges give the same output edge: no {n}")
    return out


def arc_entries(model: CellModel, measured: dict, spec: dict, tables=TABLE_NAMES) -> list[dict]:
    """Each table of each arc at each held-out point: {"arc", "table", "point", "value_ns" (the
    Liberty's, interpolated), "reference_ns" (measured), "limit_ns", "within", "message"}."""
    rel, abs_ns = gates.point_tolerance(spec)
    out = []
    for arc in model.arcs:
        m = measured.get(arc.key)
        if m is None:
            raise IlbendError(f"{model.name}: arc {arc.key} has no measurement; run measure_arcs on this model")
        for name in tables:
            for (s, c), ref in zip(m["points"], m[name]):
                value = arc_value(arc, name, s, c)
                e = {"arc": arc.key, "table": name, "point": (s, c), "value_ns": value, "reference_ns": ref,
                     "limit_ns": max(rel * abs(ref), abs_ns), "within": True, "message": ""}
                try:
                    gates.check_point(f"{model.name} {arc.key} {name} at ({s} ns, {c} pF)", value, ref, spec)
                except GateError as err:
                    e["within"], e["message"] = False, str(err)
                out.append(e)
    return out


def arc_gate(model: CellModel, measured: dict, spec: dict, tables=TABLE_NAMES) -> dict:
    """Every table of every arc at every held-out point within tolerances.transistor_point_worst of the
    measurement.

    Returns {"<arc> <table>": {"worst_ns": signed difference of largest size against its limit,
    "worst_rel", "worst_of_limit": |difference| / limit}}; raises GateError listing every point outside."""
    entries = arc_entries(model, measured, spec, tables)
    report = {}
    for (arc, table), e in worst_per_table(entries, of_limit).items():
        diff = e["value_ns"] - e["reference_ns"]
        report[f"{arc} {table}"] = {"worst_ns": diff, "worst_rel": diff / e["reference_ns"], "worst_of_limit": of_limit(e)}
    failures = [e["message"] for e in entries if not e["within"]]
    if failures:
        raise GateError(f"{model.name}: {len(failures)} held-out point(s) outside the tolerance: "
                        + "; ".join(failures))
    return report


def sense_gate(model: CellModel, measured: dict, vdd: float) -> dict:
    """The Liberty's timing_sense against the simulated levels: positive_unate needs the output within
    SETTLED_FRACTION * VDD of 0 with the related input low and of VDD with it high; negative_unate the
    reverse. Returns {arc: the measured sense}; raises GateError naming the level outside."""
    report, failures = {}, []
    lim = SETTLED_FRACTION * vdd
    for arc in model.arcs:
        m = measured[arc.key]
        lows, highs = m["level_in_low"], m["level_in_high"]
        sim = "positive_unate" if np.mean(highs) > np.mean(lows) else "negative_unate"
        report[arc.key] = sim
        if arc.timing_sense not in ("positive_unate", "negative_unate"):
            failures.append(f"{arc.key}: timing_sense {arc.timing_sense!r} where the simulation shows {sim} "
                            f"(a non_unate arc is written as one arc per `when` state)")
            continue
        want_low, want_high = (0.0, vdd) if arc.timing_sense == "positive_unate" else (vdd, 0.0)
        for what, levels, want in (("low", lows, want_low), ("high", highs, want_high)):
            for v in levels:
                if not abs(v - want) <= lim:
                    failures.append(f"{arc.key} is {arc.timing_sense} in the Liberty, but with {arc.related_pin} "
                                    f"{what} the output settles at {v:.4g} V, not within {lim:.4g} V of "
                                    f"{want:g} V (the simulation shows {sim})")
    if failures:
        raise GateError(f"{model.name}: timing sense: " + "; ".join(failures))
    return report


# --------------------------------------------------------------------------------- pin capacitance
def _pin_setups(header: CellHeader) -> list[tuple[str, str, dict]]:
    """(pin, output, static) of each input: its first arc's output and sensitising state."""
    out = []
    for pin in header.inputs:
        arc = next((a for a in header.arcs if a[0] == pin), None)
        if arc is None:
            raise IlbendError(f"{header.name}: input {pin} has no arc: its capacitance has no sensitising state")
        out.append((pin, arc[1], sensitising_values(header, pin, arc[1])))
    return out


def _refine(curve: dict, vdd: float) -> list[float]:
    """The biases (V) that divide every interval of `curve` ({bias: (C, output level)}) across which the
    output moves by more than AC_OUTPUT_STEP of VDD into pieces it would cross by half that if it moved
    evenly (the gain is not even inside one: the margin lets one round do) (at most AC_REFINE_MAX pieces
    an interval)."""
    biases = sorted(curve)
    step = AC_OUTPUT_STEP * vdd
    new = []
    for a, b in zip(biases, biases[1:]):
        move = abs(curve[b][1] - curve[a][1])
        if move > step:
            n = min(AC_REFINE_MAX, math.ceil(AC_REFINE_FACTOR * move / step))
            new += [round(a + (b - a) * i / n, 9) for i in range(1, n)]
    return sorted(set(new) - set(biases))


def _ac_curves(pool: JobPool, models: Models, corner: Corner, dut: Dut, setups: list, load_pf: float) -> dict:
    """{pin: {bias V: (C F, output level V)}}: the AC sweep (AC_POINTS biases from 0 to VDD), refined
    where the pin's output moves fast (_refine, AC_REFINE_ROUNDS rounds). MeasureError when an interval
    still moves more than AC_OUTPUT_STEP of VDD after the last round; RunError on a non-finite C."""
    vdd = corner.vdd_v

    def read(values: dict, n: int) -> None:
        for j in range(n):
            b, o = values[f"b{j}"], values[f"o{j}"]
            for k in range(len(setups)):
                bias, c, level = float(b[2 * k]), float(b[2 * k + 1]), float(o[2 * k + 1])
                if not (math.isfinite(c) and math.isfinite(level)):
                    raise RunError(f"{dut.name}: AC sweep of {setups[k][0]} gave C {c} F, output {level} V at {bias} V")
                curves[k].setdefault(round(bias, 9), (c, level))      # a repeated bias keeps its first figures

    curves: dict = {k: {} for k in range(len(setups))}
    first = [vdd * j / (AC_POINTS - 1) for j in range(AC_POINTS)]
    read(pool.run(pin_cap_ac_job(models, corner, dut, setups, load_pf, [first] * len(setups), AC_FREQ_HZ)).values,
         AC_POINTS)
    for rnd in range(1, AC_REFINE_ROUNDS + 1):
        todo = [_refine(curves[k], vdd) for k in range(len(setups))]
        if not any(todo):
            break
        todo = [pts or [min(curves[k])] for k, pts in enumerate(todo)]       # a pin with none repeats a known bias
        read(pool.run(pin_cap_ac_job(models, corner, dut, setups, load_pf, todo, AC_FREQ_HZ, f":refine{rnd}")).values,
             max(len(t) for t in todo))
    for k, curve in curves.items():
        if _refine(curve, vdd):
            raise MeasureError(f"{dut.name}: the AC sweep of {setups[k][0]} does not resolve its output's swing: "
                               f"after {AC_REFINE_ROUNDS} rounds an interval still moves more than "
                               f"{AC_OUTPUT_STEP:g} of VDD")
    return {setups[k][0]: curve for k, curve in curves.items()}


def measure_pin_caps(pool: JobPool, models: Models, corner: Corner, spec: dict, dut: Dut,
                     header: CellHeader, model: CellModel | None = None) -> dict:
    """Input capacitance (pF) of each input pin by two independent methods (see the module):
    {pin: {"ac": the charge the AC sweep's C(V) integrates to from 0 to VDD, / VDD, "ac_points": the
    biases it took, "step_rise", "step_fall": charge/VDD of each edge through STEP_R_OHM,
    "delay_rise", "delay_fall": t50 / (R ln 2) of each edge (reported)}}. The small-signal C may be
    negative where the cell's gain is large (feedback from its output through the pin's own gate);
    only its integral, the charge, is judged. A pin that does not settle or cross VDD/2 through the
    resistor, or a sweep that does not resolve, is a MeasureError. `model` is not read (every check
    has the same signature)."""
    vdd = corner.vdd_v
    setups = _pin_setups(header)
    load = spec["limits"]["min_load"]
    f_step = pool.submit(_step_job(models, corner, spec, dut, setups))
    curves = _ac_curves(pool, models, corner, dut, setups, load)
    step = _step_figures(f_step.result().values, setups, vdd, dut.name)
    out = {}
    for pin, _, _ in setups:
        bias = np.array(sorted(curves[pin]))
        c = np.array([curves[pin][b][0] for b in bias])
        r = {"ac": float(np.trapezoid(c, bias) / vdd * 1e12), "ac_points": len(bias)}
        if not r["ac"] > 0:
            raise MeasureError(f"{dut.name}: the AC charge of {pin} from 0 to VDD is not positive "
                               f"({r['ac']:.4g} pF x VDD)")
        out[pin] = {**r, **step[pin]}
    return out


def _step_job(models: Models, corner: Corner, spec: dict, dut: Dut, setups: list):
    load = spec["limits"]["min_load"]
    return pin_cap_step_job(models, corner, dut, setups, load, STEP_R_OHM, STEP_EDGE_S,
                            SETTLE_S + SETTLE_S_PER_PF * load)


def measure_step_pin_caps(pool: JobPool, models: Models, corner: Corner, spec: dict, dut: Dut,
                          header: CellHeader) -> dict:
    """The edge-by-edge method of measure_pin_caps alone (each input through STEP_R_OHM, the other
    inputs at its sensitising state, outputs into the spec's min_load): {pin: {"step_rise",
    "step_fall" (charge / VDD, pF), "delay_rise", "delay_fall"}}. MeasureError as measure_pin_caps."""
    setups = _pin_setups(header)
    return _step_figures(pool.run(_step_job(models, corner, spec, dut, setups)).values, setups, corner.vdd_v,
                         dut.name)


def _step_figures(step: dict, setups: list, vdd: float, name: str) -> dict:
    """measure_step_pin_caps' figures from the printed voltages across the series resistors."""
    t = np.asarray(step["time"], float)
    out = {}
    for pin, _, _ in setups:
        r = {}
        for edge in ("rise", "fall"):
            vr = np.asarray(step[f"{pin}_{edge}"], float)
            q = float(np.trapezoid(vr, t)) / STEP_R_OHM          # C, source to pin
            if abs(vr[-1]) > SETTLED_FRACTION * vdd:
                raise MeasureError(f"{name}: {pin} {edge}: the pin has not settled through {STEP_R_OHM:g} ohm "
                                   f"({vr[-1]:.3g} V across the resistor at the end)")
            r[f"step_{edge}"] = abs(q) / vdd * 1e12
            src = np.clip(t / STEP_EDGE_S, 0, 1) * vdd
            src = src if edge == "rise" else vdd - src
            t_pin = crossing(t, src - vr, vdd / 2, edge)
            if t_pin is None:
                raise MeasureError(f"{name}: {pin} {edge}: the pin never crosses VDD/2")
            r[f"delay_{edge}"] = (t_pin - STEP_EDGE_S / 2) / (STEP_R_OHM * math.log(2)) * 1e12
        out[pin] = r
    return out


def step_pin_cap_gate(model: CellModel, measured: dict, spec: dict) -> dict:
    """Each input's capacitance against the mean of its two edges' charges, rise_capacitance and
    fall_capacitance against the charge of their own edge (measure_step_pin_caps), each within the
    spec's tolerances.pin_capacitance; an input of the model that was not measured fails. Returns
    {"<pin> <entry>": relative error}; raises GateError listing every entry outside."""
    report, failures = {}, []
    for p in (p for p in model.pins if p.direction == "input"):
        m = measured.get(p.name)
        if m is None:
            failures.append(f"{p.name} was not measured")
            continue
        for entry, value, ref in (("capacitance", p.capacitance_pf, (m["step_rise"] + m["step_fall"]) / 2),
                                  ("rise_capacitance", p.rise_capacitance_pf, m["step_rise"]),
                                  ("fall_capacitance", p.fall_capacitance_pf, m["step_fall"])):
            if value is None:
                failures.append(f"{p.name} has no {entry}")
                continue
            report[f"{p.name} {entry}"] = gates.rel_error(value, ref)
            try:
                gates.check_tolerance(f"{p.name} {entry}", value, ref, "pin_capacitance", spec)
            except GateError as e:
                failures.append(str(e))
    if failures:
        raise GateError(f"{model.name}: pin capacitance: " + "; ".join(failures))
    return report


def pin_cap_gate(model: CellModel, measured: dict, spec: dict) -> dict:
    """capacitance against the AC charge, rise_capacitance and fall_capacitance against the charge of
    their own edge, each within the spec's tolerances.pin_capacitance. Returns {"<pin> <entry>":
    relative error}; raises GateError listing every entry outside."""
    report, failures = {}, []
    for pin, m in measured.items():
        p = model.pin(pin)
        for entry, value, ref in (("capacitance", p.capacitance_pf, m["ac"]),
                                  ("rise_capacitance", p.rise_capacitance_pf, m["step_rise"]),
                                  ("fall_capacitance", p.fall_capacitance_pf, m["step_fall"])):
            if value is None:
                failures.append(f"{pin} has no {entry}")
                continue
            try:
                report[f"{pin} {entry}"] = gates.check_tolerance(f"{pin} {entry}", value, ref, "pin_capacitance", spec)
            except GateError as e:
                report[f"{pin} {entry}"] = gates.rel_error(value, ref)
                failures.append(str(e))
    if failures:
        raise GateError(f"{model.name}: pin capacitance: " + "; ".join(failures))
    return report


# -------------------------------------------------------------------------------- max_capacitance
def measure_max_capacitance(pool: JobPool, models: Models, corner: Corner, spec: dict, dut: Dut,
                            header: CellHeader, model: CellModel) -> dict:
    """Each output's worst transition (ns) over its arcs and both input edges, at the slowest slew
    (the spec's max_transition) into the model's max_capacitance, from one arc_check deck.

    {pin: {"load_pf", "slew_ns", "worst_transition_ns", "edges": {case: transition or None},
    "incomplete": [cases whose output did not reach the far threshold within the window]}}. The
    window is SETTLE_S + MAXCAP_WINDOW_TRANSITIONS max_transitions after the input ramp."""
    slew = spec["limits"]["max_transition"]
    out = {}
    cases, where = [], {}
    for pin in [p for p in model.pins if p.direction == "output"]:
        if pin.max_capacitance_pf is None:
            raise IlbendError(f"{model.name}: output {pin.name} has no max_capacitance")
        window = SETTLE_S + MAXCAP_WINDOW_TRANSITIONS * slew * 1e-9
        for k, arc in enumerate(a for a in model.arcs if a.pin == pin.name):
            static = tuple(sorted(arc_static(header, arc).items()))
            for edge in ("rise", "fall"):
                key = f"{pin.name}_{k}{edge[0]}"
                cases.append(EdgeCase(key, arc.related_pin, arc.pin, static, edge, slew, pin.max_capacitance_pf,
                                      window))
                where[key] = (pin.name, arc.key, edge)
    figs = _run_edges(pool, models, corner, spec, dut, cases, ":max_capacitance check", complete=False)
    for key, f in figs.items():
        pname, akey, edge = where[key]
        m = out.setdefault(pname, {"load_pf": model.pin(pname).max_capacitance_pf, "slew_ns": slew,
                                   "worst_transition_ns": 0.0, "edges": {}, "incomplete": []})
        tr = f["transition_ns"]
        m["edges"][f"{akey} input {edge}"] = tr
        if tr is None:
            m["incomplete"].append({"case": f"{akey} input {edge}", "v_end": f["v_end"], "t_end_ns": f["t_end_ns"],
                                    "t_first_threshold_ns": f["t_first_threshold_ns"]})
        else:
            m["worst_transition_ns"] = max(m["worst_transition_ns"], tr)
    return out


def max_cap_gate(model: CellModel, measured: dict, spec: dict) -> dict:
    """At (slowest slew, max_capacitance) the worst output transition equals the pin's max_transition
    within tolerances.max_capacitance_check (relative). An edge that does not complete within the
    window fails (its transition is longer than the window allows, far past the limit). Returns
    {pin: signed difference ns}."""
    report, failures = {}, []
    for pname, m in measured.items():
        target = model.pin(pname).max_transition_ns
        if m["incomplete"]:
            for inc in m["incomplete"]:
                failures.append(f"{pname}: at {m['load_pf']:.5g} pF ({inc['case']}) the output is at "
                                f"{inc['v_end']:.4g} V {inc['t_end_ns']:.3g} ns after the input began, short of "
                                f"its far slew threshold, where an edge of max_transition {target} ns is long "
                                f"past it: the transition is far longer than max_transition")
            continue
        try:
            gates.check_tolerance(f"{model.name} {pname} worst transition (ns) at max_capacitance "
                                  f"{m['load_pf']:.5g} pF against max_transition", m["worst_transition_ns"], target,
                                  "max_capacitance_check", spec)
            report[pname] = m["worst_transition_ns"] - target
        except GateError as e:
            report[pname] = m["worst_transition_ns"] - target
            failures.append(str(e))
    if failures:
        raise GateError(f"{model.name}: max_capacitance: " + "; ".join(failures))
    return report


# ------------------------------------------------------------------------------------- everything
def check_cell(pool: JobPool, models: Models, corner: Corner, spec: dict, dut: Dut, header: CellHeader,
               model: CellModel) -> dict:
    """Every check of the module on one cell; the measurements and each gate's outcome (its report,
    or its GateError message). A measurement the cell does not allow (MeasureError: an output that does
    not toggle or settle, a pin that never crosses, a sweep that does not resolve) fails the gates that
    need it, with its message, and leaves that measurement out. Raises nothing for the cell; RunError
    for a failed run."""
    meas, unmeasured = {}, {}
    for name, fn in (("arcs", measure_arcs), ("pin_caps", measure_pin_caps),
                     ("max_capacitance", measure_max_capacitance)):
        try:
            meas[name] = fn(pool, models, corner, spec, dut, header, model)
        except MeasureError as e:
            unmeasured[name] = f"not measured: {e}"
    out = {"measured": meas, "gates": {}}
    for name, needs, fn in (("arcs", "arcs", lambda: arc_gate(model, meas["arcs"], spec)),
                            ("timing_sense", "arcs", lambda: sense_gate(model, meas["arcs"], corner.vdd_v)),
                            ("pin_caps", "pin_caps", lambda: pin_cap_gate(model, meas["pin_caps"], spec)),
                            ("max_capacitance", "max_capacitance",
                             lambda: max_cap_gate(model, meas["max_capacitance"], spec))):
        if needs in unmeasured:
            out["gates"][name] = {"passed": False, "error": unmeasured[needs]}
            continue
        try:
            out["gates"][name] = {"passed": True, "report": fn()}
        except GateError as e:
            out["gates"][name] = {"passed": False, "error": str(e)}
    return out


# ------------------------------------------------------------------------ rise against fall
def differing_arcs(model: CellModel, measured: dict, spec: dict) -> dict:
    """{arc key: the largest |rise - fall| of the measurement at the held-out points, delay or
    transition, in point limits (max(5 %, 2 ps) of either edge's value)}: how far a table written from
    the other edge would be off the measurement."""
    rel, abs_ns = gates.point_tolerance(spec)
    out = {}
    for arc in model.arcs:
        m = measured[arc.key]
        far = 0.0
        for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
            for ra, rb in zip(m[a], m[b]):
                far = max(far, abs(ra - rb) / max(rel * abs(ra), abs_ns), abs(ra - rb) / max(rel * abs(rb), abs_ns))
        out[arc.key] = far
    return out
