"""Stage 5 (resistor): ngspice measurements of the resistor line that the prediction is gated on.

- R of the kit device at a given length (ohm);
- -3 dB bandwidth (Hz) of the line driven at one end, far end open: a >= 10-segment ladder of the
  same R and C, the kit's single instance (a pi, about 20 % low), and a single lumped pi section;
- 50 % step delay (s) of the line with a far-end load, as a ladder.
"""
from __future__ import annotations

from dataclasses import asdict, dataclass

from .decks import (Models, kit_resistor_subckt, ladder_subckt, line_ac_job, line_step_job,
                    resistor_dc_job)
from .jobs import JobPool

LADDER_SEGMENTS = 16          # >= 10, the chapter's advice for a distributed line in SPICE


@dataclass(frozen=True)
class LineMeasurements:
    """ngspice figures of the resistor line (ohm, Hz, s)."""
    r_kit_ohm: float                  # kit device at the extracted length
    length_um: float                  # that length
    f3db_ladder_hz: float             # LADDER_SEGMENTS sections of R and C, far end open
    f3db_kit_instance_hz: float       # one kit instance (its C lumped half at each end)
    f3db_lumped_pi_hz: float          # one pi section of R and C (the lumped model)
    step_delay_ladder_s: float        # 50 % delay for an ideal step, far end loaded by cload_f
    step_delay_lumped_s: float        # the same with one lumped pi section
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
            line_step_job(models, ladder, f"{LADDER_SEGMENTS}-segment ladder", temp_c, cload_f, 10 * tau),
            line_step_job(models, lumped, "one lumped pi section", temp_c, cload_f, 10 * tau)]
    r = pool.map(jobs)
    return LineMeasurements(r_kit_ohm=r_ohm, length_um=length_um,
                            f3db_ladder_hz=r[0].values["f3db_hz"], f3db_kit_instance_hz=r[1].values["f3db_hz"],
                            f3db_lumped_pi_hz=r[2].values["f3db_hz"], step_delay_ladder_s=r[3].values["t50_s"],
                            step_delay_lumped_s=r[4].values["t50_s"], cload_f=cload_f)
