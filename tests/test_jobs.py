"""Gate 6, the job pool: results cached by deck hash; a second run starts no ngspice process and
gives byte-identical outputs; a changed deck parameter misses the cache; a failed run or a missing
.meas raises and never yields a number."""
import json

import pytest

from ilbend.decks import Models, resistor_dc_job
from ilbend.errors import RunError
from ilbend.jobs import Job, JobPool, deck_hash
from ilbend.kit import open_kit


@pytest.fixture()
def models():
    return Models(open_kit("sky130A"), "legacy", "tt")


def _entry(pool, key):
    d = pool.cache_dir / key[:2] / key
    return (d / "result.json").read_bytes(), (d / "ngspice.log").read_bytes()


def test_second_run_is_cached_and_identical(tmp_path, models):
    job = resistor_dc_job(models, "sky130_fd_pr__res_high_po_0p69", [5.0, 10.0], None, 25.0)
    with JobPool(tmp_path / "cache", tmp_path / "run", workers=2) as pool:
        first = pool.run(job)
        assert pool.started == 1 and not first.cached
        stored = _entry(pool, first.key)
    with JobPool(tmp_path / "cache", tmp_path / "run2", workers=2) as pool:
        second = pool.run(job)
        assert pool.started == 0 and second.cached          # no ngspice process
        assert second.values == first.values and second.log == first.log
        assert _entry(pool, second.key) == stored
        assert json.dumps(second.values, sort_keys=True).encode() == stored[0]


def test_changed_parameter_misses_the_cache(tmp_path, models):
    a = resistor_dc_job(models, "sky130_fd_pr__res_high_po_0p69", [5.0], None, 25.0)
    b = resistor_dc_job(models, "sky130_fd_pr__res_high_po_0p69", [5.01], None, 25.0)
    assert deck_hash(a) != deck_hash(b)
    with JobPool(tmp_path / "cache", workers=1) as pool:
        pool.run(a)
        pool.run(b)
        assert pool.started == 2


def test_model_file_is_part_of_the_hash(tmp_path, models):
    job = resistor_dc_job(models, "sky130_fd_pr__res_high_po_0p69", [5.0], None, 25.0)
    other = Job(job.name, job.deck, job.expect, (("models.spice", models.text + "* changed\n"),))
    assert deck_hash(job) != deck_hash(other)


def test_failed_run_raises(tmp_path):
    bad = Job("bad", "* broken deck\nV1 a 0 1\nR1 a 0 nonsense_value\n.control\nset num_threads=1\nop\n"
              "quit 3\n.endc\n.end\n", ("x",))
    with JobPool(tmp_path / "cache", workers=1) as pool, pytest.raises(RunError):
        pool.run(bad)
    assert not any((tmp_path / "cache").glob("*/*/result.json"))


def test_missing_measurement_raises(tmp_path):
    deck = ("* a .meas that cannot be met\nV1 a 0 pulse(0 1 0 1n 1n 5n 20n)\nR1 a b 1k\nC1 b 0 1p\n"
            ".control\nset num_threads=1\ntran 5p 10n 0 5p\nmeas tran t trig v(a) val=0.5 rise=1 targ v(b) val=2 rise=1\n"
            'echo "RESULT t $&t"\n.endc\n.end\n')
    with JobPool(tmp_path / "cache", workers=1) as pool, pytest.raises(RunError):
        pool.run(Job("unmeasurable", deck, ("t",)))
