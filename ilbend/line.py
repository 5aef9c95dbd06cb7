"""Stage 5 (resistor): ngspice measurements of the resistor line that the prediction is gated on.

- R of the kit device at a given length (ohm);
- -3 dB bandwidth (Hz) of the line driven at one end, far end open: a >= 10-segment ladder of the
  same R and C, the kit's single instance (a pi: 20 % and 13 % low in Chapter 25 Resistors, Worked
  example 25.2), and a single lumped pi section;
- 50 % step delay (s) of the line with a far-end load, as a ladder;
- the line's reduced models against the ladder (`measure_line_models`, `line_model_gates`): Elmore
  delay and the moment-matched (O'Brien-Savarino) pi, from closed forms, and one kit instance, by
  ngspice; 50 % step delay and f3dB at the far end with its load, against a 20-segment ladder that
  agrees with a 10-segment one.
"""
from __future__ import annotations

import functools
import math
from dataclasses import asdict, dataclass

from . import gates
from .decks import (Models, kit_resistor_subckt, ladder_subckt, line_ac_job, line_bode_job, line_step_job,
                    resistor_dc_job)
from .errors import GateError
from .jobs import JobPool
from .parasitics.rc_models import (line_elmore_ns, line_f3db_ghz, line_moments, line_step_t50_ns, pi_far_tau_ns,
                                   pi_from_moments, single_pole_f3db_ghz, single_pole_t50_ns)

LADDER_SEGMENTS = 20          # the reference ladder (ten or more: Chapter 25 Resistors, Worked example 25.2)
COARSE_SEGMENTS = 10          # the ladder it must agree with (tolerances.ladder_convergence)


@dataclass(frozen=True)
class LineMeasurements:
    """ngspice figures of the resistor line (ohm, Hz, s)."""
    r_kit_ohm: float                  # kit device at the extracted length
    length_um: float                  # that length
    f3db_ladder_hz: float             # LADDER_SEGMENTS sections of R and C, far end open
    f3db_kit_instance_hz: float       # one kit instance (its C lumped half at each end)
    f3db_lumped_pi_hz: float          # one pi section of R and C (the lumped model)
    step_delay_ladder_s: float        # 50 % delay for an ideal step, far end loaded by cload_f
    cload_f: float
    segments: int = LADDER_SEGMENTS

    def as_dict(self) -> dict:
        return asdict(self)


def measure_line(pool: JobPool, models: Models, device: str, length_um: float, c_f: float,
                 cload_f: float, temp_c: float) -> LineMeasurements:
    """Run the line's ngspice jobs: R of the kit device at `length_um` first, then the ladder, the
    single instance and the lumped pi of that R and of `c_f` (F, the kit device's C at that length)."""
    r_ohm = pool.run(resistor_dc_job(models, device, [length_um], None, temp_c)).values["r_0"]
    ladder = ladder_subckt("ilbend_line", r_ohm, c_f, LADDER_SEGMENTS)
    lumped = ladder_subckt("ilbend_line", r_ohm, c_f, 1)
    kit_one = kit_resistor_subckt("ilbend_line", device, length_um)
    tau = r_ohm * (c_f + cload_f)
    jobs = [line_ac_job(models, ladder, f"{LADDER_SEGMENTS}-segment ladder", temp_c),
            line_ac_job(models, kit_one, f"one {device} instance", temp_c),
            line_ac_job(models, lumped, "one lumped pi section", temp_c),
            line_step_job(models, ladder, f"{LADDER_SEGMENTS}-segment ladder", temp_c, cload_f, 10 * tau)]
    r = pool.map(jobs)
    return LineMeasurements(r_kit_ohm=r_ohm, length_um=length_um,
                            f3db_ladder_hz=r[0].values["f3db_hz"], f3db_kit_instance_hz=r[1].values["f3db_hz"],
                            f3db_lumped_pi_hz=r[2].values["f3db_hz"], step_delay_ladder_s=r[3].values["t50_s"],
                            cload_f=cload_f)


# --------------------------------------------------------------------- reduced models against the ladder
"""The spec's tolerances.ladder_convergence is |10-segment / 20-segment - 1| allowed, step delay and
f3dB alike. Our closed forms of the pi-section
ladder put the gap at <= 0.22 % (f3dB, open line) and <= 0.03 % (step delay) for any C_L/C; a ladder's
error falls as 1/N^2, so the 20-segment ladder is then within a third of the gap of the continuous line.
The rest of the tolerance is ngspice's own resolution (AC grid of 400 points a decade, transient step)."""


@functools.lru_cache(maxsize=1)
def model_bands() -> dict:
    """Closed-form bounds of each model's error against the distributed line, for any C_L/C >= 0.

    Every model is exact as C_L/C -> infinity (the line's own R C is then negligible) and worst for an
    open line (C_L = 0); our solver finds each error monotonic in C_L/C between the two (checked in
    tests/test_line_models.py), so the open line's figure is one edge and the exact model the other:
    - Elmore T_D = R (C/2 + C_L) is an upper bound of the 50 % step delay (the impulse response of an
      RC line is unimodal and right-skewed: its median lies below its mean) and T_D * ln 2 a lower one:
      T_D / t50 in [0.5 / 0.3788 = 1.320, 1 / ln 2 = 1.443];
    - Elmore's single pole 1/(1 + s T_D): f3dB from 2 / 2.432 - 1 = -17.8 % (open) to 0;
    - the pi's far end 1/(1 + s R_pi C2): for an open line R_pi C2 = (12/25 R)(5/6 C) = 0.4 R C, so
      t50 = 0.277 R C (-26.8 %) and f3dB 2.5 / 2.432 - 1 = +2.8 %, both to 0 with the load;
    - one kit instance is a lumped pi with C/2 at each end (the kit's netlist: c1, c2 on r0, r1), whose
      far end is Elmore's single pole: the Elmore bands, and far end open exactly 2 / 2.432 - 1 = -17.8 %
      (Chapter 25 Resistors, Worked example 25.2: "20 % and 13 % low"; measured -17.7 % on nine
      flavours and -17.8 % on res_high_po_0p35: RUN-FAMILY, `python -m ilbend family
      tests/cases/macros/family --out OUT` at ca96121, docs/samples/flavours.md).
    Bands are (low, high) of the model's figure / ladder's figure - 1 (the Elmore delay: T_D / t50)."""
    t50_open = line_step_t50_ns(1.0, 1.0, 0.0)                          # R = C = 1: units of R C
    f_open = line_f3db_ghz(1.0, 1.0, 0.0)
    pi = pi_from_moments(*line_moments(1.0, 1.0, 0.0))
    tau_pi, tau_elmore = pi_far_tau_ns(pi), line_elmore_ns(1.0, 1.0)
    elmore_t50 = (single_pole_t50_ns(tau_elmore) / t50_open - 1, 0.0)
    elmore_f3db = (single_pole_f3db_ghz(tau_elmore) / f_open - 1, 0.0)
    return {"elmore_delay_ratio": (tau_elmore / t50_open, 1 / math.log(2)),
            "elmore_f3db_error": elmore_f3db,
            "pi_t50_error": (single_pole_t50_ns(tau_pi) / t50_open - 1, 0.0),
            "pi_f3db_error": (0.0, single_pole_f3db_ghz(tau_pi) / f_open - 1),
            "kit_t50_error": elmore_t50,
            "kit_f3db_error": elmore_f3db,
            "kit_open_f3db_error": (elmore_f3db[0], elmore_f3db[0])}


@dataclass(frozen=True)
class LineModelErrors:
    """A line (kit device R at a length, its C, far-end load C_L) and its models against the ladder.

    ngspice (far end loaded by cload_f unless `open`; ideal step or AC source at the near end):
    the 10- and 20-segment ladders and one kit instance. Closed forms (units ohm, F, s, Hz): the Elmore
    delay R (C/2 + C_L), whose single pole gives ln 2 T_D and 1/(2 pi T_D), and the O'Brien-Savarino pi
    matching the first three admittance moments of the line with its load (as in the SPEF pi), whose far
    end is the single pole R_pi C2. Errors are model / 20-segment ladder - 1."""
    device: str
    length_um: float
    r_ohm: float
    c_f: float
    cload_f: float
    ladder10_t50_s: float
    ladder20_t50_s: float
    ladder10_f3db_hz: float
    ladder20_f3db_hz: float
    kit_t50_s: float
    kit_f3db_hz: float
    open_ladder20_f3db_hz: float         # far end open (Chapter 25 Resistors, Worked example 25.2)
    open_kit_f3db_hz: float
    elmore_s: float
    pi_c1_f: float
    pi_r_ohm: float
    pi_c2_f: float

    @property
    def load_ratio(self) -> float:
        """C_L / C."""
        return self.cload_f / self.c_f

    @property
    def elmore_t50_s(self) -> float:
        return single_pole_t50_ns(self.elmore_s)

    @property
    def elmore_f3db_hz(self) -> float:
        return single_pole_f3db_ghz(self.elmore_s)

    @property
    def pi_t50_s(self) -> float:
        return single_pole_t50_ns(self.pi_r_ohm * self.pi_c2_f)

    @property
    def pi_f3db_hz(self) -> float:
        return single_pole_f3db_ghz(self.pi_r_ohm * self.pi_c2_f)

    def errors(self) -> dict:
        """Relative errors against the 20-segment ladder (the Elmore delay as T_D / t50) and the
        ladder's convergence (10 / 20 - 1)."""
        t, f = self.ladder20_t50_s, self.ladder20_f3db_hz
        return {"ladder_t50_convergence": self.ladder10_t50_s / t - 1,
                "ladder_f3db_convergence": self.ladder10_f3db_hz / f - 1,
                "elmore_delay_ratio": self.elmore_s / t,
                "elmore_t50_error": self.elmore_t50_s / t - 1,
                "elmore_f3db_error": self.elmore_f3db_hz / f - 1,
                "pi_t50_error": self.pi_t50_s / t - 1,
                "pi_f3db_error": self.pi_f3db_hz / f - 1,
                "kit_t50_error": self.kit_t50_s / t - 1,
                "kit_f3db_error": self.kit_f3db_hz / f - 1,
                "kit_open_f3db_error": self.open_kit_f3db_hz / self.open_ladder20_f3db_hz - 1}

    @classmethod
    def from_dict(cls, d: dict) -> "LineModelErrors":
        """Back from as_dict() (e.g. a report.json): the derived entries are dropped."""
        return cls(**{k: v for k, v in d.items() if k in cls.__dataclass_fields__})

    def as_dict(self) -> dict:
        return {**asdict(self), "load_ratio": self.load_ratio, "elmore_t50_s": self.elmore_t50_s,
                "elmore_f3db_hz": self.elmore_f3db_hz, "pi_t50_s": self.pi_t50_s, "pi_f3db_hz": self.pi_f3db_hz,
                "errors": self.errors()}


def line_models(r_ohm: float, c_f: float, cload_f: float) -> dict:
    """Closed forms of the line with its far-end load (ohm, F, s): Elmore delay and the moment-matched pi."""
    r_k, c_p, cl_p = r_ohm / 1e3, c_f * 1e12, cload_f * 1e12
    pi = pi_from_moments(*line_moments(r_k, c_p, cl_p))
    return {"elmore_s": line_elmore_ns(r_k, c_p, cl_p) * 1e-9, "pi_c1_f": pi.c1_pf * 1e-12,
            "pi_r_ohm": pi.r_kohm * 1e3, "pi_c2_f": pi.c2_pf * 1e-12}


def measure_line_models(pool: JobPool, models: Models, device: str, length_um: float, r_ohm: float, c_f: float,
                        cload_f: float, temp_c: float) -> LineModelErrors:
    """ngspice of the 10- and 20-segment ladders (R = r_ohm, C = c_f) and of one `device` instance at
    `length_um`, far end loaded by `cload_f` (and open, for the AC): 50 % step delay and f3dB; plus the
    closed-form Elmore and pi figures (`line_models`)."""
    duts = {"10": (ladder_subckt("ilbend_line", r_ohm, c_f, COARSE_SEGMENTS), f"{COARSE_SEGMENTS}-segment ladder"),
            "20": (ladder_subckt("ilbend_line", r_ohm, c_f, LADDER_SEGMENTS), f"{LADDER_SEGMENTS}-segment ladder"),
            "kit": (kit_resistor_subckt("ilbend_line", device, length_um), f"one {device} instance")}
    tau = r_ohm * (c_f + cload_f)
    jobs = []
    for dut, note in duts.values():
        jobs += [line_step_job(models, dut, note, temp_c, cload_f, 10 * tau),
                 line_ac_job(models, dut, note, temp_c, cload_f)]
    jobs += [line_ac_job(models, *duts["20"], temp_c), line_ac_job(models, *duts["kit"], temp_c)]
    r = [x.values for x in pool.map(jobs)]
    return LineModelErrors(
        device=device, length_um=length_um, r_ohm=r_ohm, c_f=c_f, cload_f=cload_f,
        ladder10_t50_s=r[0]["t50_s"], ladder10_f3db_hz=r[1]["f3db_hz"],
        ladder20_t50_s=r[2]["t50_s"], ladder20_f3db_hz=r[3]["f3db_hz"],
        kit_t50_s=r[4]["t50_s"], kit_f3db_hz=r[5]["f3db_hz"],
        open_ladder20_f3db_hz=r[6]["f3db_hz"], open_kit_f3db_hz=r[7]["f3db_hz"],
        **line_models(r_ohm, c_f, cload_f))


def check_band(what: str, value: float, band: tuple[float, float], slack: float, field: str = "") -> float:
    """low - slack <= value <= high + slack, else GateError naming `field`, the spec's name of slack.
    Returns value."""
    lo, hi = band[0] - slack, band[1] + slack
    if not lo <= value <= hi:
        raise GateError(f"{what}: {value:+.4f} is outside [{lo:+.4f}, {hi:+.4f}] (closed-form band "
                        f"[{band[0]:+.4f}, {band[1]:+.4f}] +- {slack:g}" + (f", {field})" if field else ")"))
    return value


def line_model_gates(m: LineModelErrors, spec: dict | None = None) -> dict:
    """The gates of the line's models; raises GateError on the first outside its band.

    - ladder convergence: 10 vs 20 segments within tolerances.ladder_convergence, step delay and f3dB;
    - Elmore, the pi and one kit instance within their closed-form bands (`model_bands`), each
      widened by tolerances.ladder_convergence, the ladder's own allowance. A factor of 2,
      a figure of the wrong edge or the open line's figure for the loaded one falls outside."""
    e = m.errors()
    tol, field = gates.tolerance("ladder_convergence", spec), gates.tolerance_field("ladder_convergence", spec)
    name = f"{m.device} l={m.length_um:.4g} um"
    for key in ("ladder_t50_convergence", "ladder_f3db_convergence"):
        gates.check_relative(f"{name}: {key} (10- vs 20-segment ladder)", 1 + e[key], 1.0, tol, field)
    for key, band in model_bands().items():
        check_band(f"{name}: {key}", e[key], band, tol, field)
    return e


def line_model_limits_text(spec: dict | None = None) -> str:
    """The limits of the line models' gates, in words for the reports: the ladders' convergence and
    each model's closed-form band (line.model_bands), widened by tolerances.ladder_convergence."""
    tol = gates.tolerance("ladder_convergence", spec)
    bands = "; ".join(f"{k} [{lo:+.4f}, {hi:+.4f}]" if k != "elmore_delay_ratio" else f"{k} [{lo:.4f}, {hi:.4f}]"
                      for k, (lo, hi) in model_bands().items())
    return (f"Limits: 10 vs 20 segments within +-{100 * tol:.1f} % (tolerances.ladder_convergence); each "
            f"model inside its closed-form band +- {tol:g} (model / ladder - 1; Elmore T_D / t50 as a ratio): "
            f"{bands}.")


MODEL_TABLE_HEAD = ("| flavour | l (um) | R (kohm) | C (fF) | C_L/C | ladder 20 t50 (ps) | 10 vs 20 t50 | "
                    "ladder 20 f3dB (GHz) | 10 vs 20 f3dB | Elmore T_D / t50 | Elmore ln2 T_D | Elmore f3dB | "
                    "pi t50 | pi f3dB | kit t50 | kit f3dB | kit f3dB, far end open |\n" + "|---" * 17 + "|")


def model_table_row(m: LineModelErrors) -> str:
    """One markdown row of the model table (MODEL_TABLE_HEAD): errors against the 20-segment ladder."""
    e = m.errors()
    pct = lambda k, d=1: f"{100 * e[k]:+.{d}f} %"
    return (f"| {m.device.replace('sky130_fd_pr__', '')} | {m.length_um:.2f} | {m.r_ohm / 1e3:.2f} | "
            f"{m.c_f * 1e15:.2f} | {m.load_ratio:.3f} | {m.ladder20_t50_s * 1e12:.2f} | "
            f"{pct('ladder_t50_convergence', 3)} | {m.ladder20_f3db_hz / 1e9:.4f} | "
            f"{pct('ladder_f3db_convergence', 3)} | {e['elmore_delay_ratio']:.4f} | {pct('elmore_t50_error')} | "
            f"{pct('elmore_f3db_error')} | {pct('pi_t50_error')} | {pct('pi_f3db_error')} | "
            f"{pct('kit_t50_error')} | {pct('kit_f3db_error')} | {pct('kit_open_f3db_error')} |")


def model_table(rows: list[LineModelErrors]) -> str:
    """The markdown table of the line's models, one row a flavour."""
    return "\n".join([MODEL_TABLE_HEAD] + [model_table_row(m) for m in rows]) + "\n"


# ----------------------------------------------------------------------------------------------- Bode
BODE_POINTS_PER_DECADE = 10


def bode_frequencies(f3db_hz: float, decades_below: int = 2, decades_above: int = 2) -> list[float]:
    """Log-spaced frequencies (Hz) around a -3 dB frequency: BODE_POINTS_PER_DECADE a decade."""
    import numpy as np
    lo = math.floor(math.log10(f3db_hz)) - decades_below
    n = (decades_below + decades_above + 1) * BODE_POINTS_PER_DECADE + 1
    return [float(f) for f in np.logspace(lo, lo + decades_below + decades_above + 1, n)]


def measure_bode(pool: JobPool, models: Models, m: LineModelErrors, temp_c: float,
                 freqs_hz: list[float]) -> dict:
    """Far-end magnitude (dB) at `freqs_hz` from ngspice AC runs, far end loaded by m.cload_f:
    {label: [dB ...]} for the 20-segment ladder, the SPEF pi (its C2 holds the load) and one kit instance."""
    from .parasitics.spice_writer import subckt_text
    from .tables import RcNet
    pi = RcNet("line", ("drv", "out"), ("rcv", "in"), [m.pi_r_ohm / 1e3], [m.pi_c1_f * 1e12, m.pi_c2_f * 1e12])
    short = m.device.replace("sky130_fd_pr__", "")
    runs = {f"ladder, {LADDER_SEGMENTS} segments": (ladder_subckt("ilbend_line", m.r_ohm, m.c_f, LADDER_SEGMENTS),
                                                    m.cload_f),
            "pi (moment-matched, load in C2)": (subckt_text(pi), 0.0),
            f"one kit instance ({short})": (kit_resistor_subckt("ilbend_line", m.device, m.length_um), m.cload_f)}
    jobs = [line_bode_job(models, text, label, temp_c, cload, freqs_hz) for label, (text, cload) in runs.items()]
    return {label: list(r.values["mag_db"]) for label, r in zip(runs, pool.map(jobs))}


def write_bode(pool: JobPool, models: Models, m: LineModelErrors, temp_c: float, path):
    """The Bode picture of `m`'s line (ladder vs pi vs one kit instance, far end loaded) as a PNG at `path`:
    BODE_POINTS_PER_DECADE points a decade from two decades below its f3dB to two above."""
    from .pictures import bode_figure
    freqs = bode_frequencies(m.ladder20_f3db_hz, 2, 1)
    curves = measure_bode(pool, models, m, temp_c, freqs)
    ladder, pi, kit = curves
    short = m.device.replace("sky130_fd_pr__", "")
    return bode_figure(freqs, curves, path,
                       f"{short}, l = {m.length_um:.1f} um: R = {m.r_ohm / 1e3:.2f} kohm, C = {m.c_f * 1e15:.1f} fF,\n"
                       f"far-end load {m.cload_f * 1e15:.2f} fF; ngspice AC, ideal source at the near end; dots: f3dB",
                       f3db_hz={ladder: m.ladder20_f3db_hz, pi: m.pi_f3db_hz, kit: m.kit_f3db_hz})
