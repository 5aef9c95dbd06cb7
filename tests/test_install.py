"""Ilbend installs like a tool, and carries the spec it is built against.

`pip install .` into a fresh venv gives an `ilbend` command that works from any folder, with an
empty HOME, no $ILBEND_SPEC and no ../shared beside it (the package's copy of the spec is read),
holds every file of ilbend/ (templates, Tcl, the Yosys script, data), and leaves nothing in the
checkout (no ilbend.egg-info/, no build/). The package's copy of the spec equals
../shared/spec/timing.yaml: a clone without shared/ beside it fails that check, it cannot run there.
The spec's lookup order: --spec, $ILBEND_SPEC, ../shared beside a checkout, the package copy.
"""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import pytest

import ilbend.spec as spec_module
from ilbend import __version__
from ilbend.spec import PACKAGE_SPEC, choose_spec, shared_spec_path, spec_label, spec_path

REPO = Path(__file__).resolve().parent.parent
SHARED_SPEC = REPO.parent / "shared" / "spec" / "timing.yaml"
SPINE = REPO / "tests" / "cases" / "macros" / "spine.yaml"
STRIP = REPO / "tests" / "cases" / "squares" / "strip.json"


def test_package_spec_copy_equals_shared():
    """Fails (never skips) when ../shared/spec/timing.yaml is not beside the clone: nothing to compare."""
    if not SHARED_SPEC.is_file():
        pytest.fail(f"../shared/spec/timing.yaml is not beside the repository (looked for {SHARED_SPEC}); this "
                    f"check compares the package's copy ilbend/data/timing.yaml with it and cannot run without "
                    f"it: put shared/ beside the clone")
    if PACKAGE_SPEC.read_bytes() != SHARED_SPEC.read_bytes():
        pytest.fail("ilbend/data/timing.yaml differs from ../shared/spec/timing.yaml: copy the spec into the "
                    "package (cp ../shared/spec/timing.yaml ilbend/data/timing.yaml) and run the tests again")


# ------------------------------------------------------------------------------- the lookup order
@pytest.fixture
def fake_checkout(tmp_path, monkeypatch):
    """A checkout (a folder with pyproject.toml) with shared/spec/timing.yaml beside it; no --spec,
    no $ILBEND_SPEC."""
    repo = tmp_path / "ilbend"
    repo.mkdir()
    (repo / "pyproject.toml").write_text("")
    shared = tmp_path / "shared" / "spec" / "timing.yaml"
    shared.parent.mkdir(parents=True)
    shared.write_bytes(PACKAGE_SPEC.read_bytes())
    monkeypatch.setattr(spec_module, "REPO", repo)
    monkeypatch.delenv("ILBEND_SPEC", raising=False)
    choose_spec(None)
    yield repo, shared
    choose_spec(None)


def test_lookup_order(fake_checkout, tmp_path, monkeypatch):
    repo, shared = fake_checkout
    env_spec, option_spec = tmp_path / "env.yaml", tmp_path / "option.yaml"
    assert spec_path() == shared
    monkeypatch.setenv("ILBEND_SPEC", str(env_spec))
    assert spec_path() == env_spec
    choose_spec(option_spec)
    assert spec_path() == option_spec                   # --spec comes before $ILBEND_SPEC
    choose_spec(None)
    monkeypatch.delenv("ILBEND_SPEC")
    shared.unlink()                                     # a clone without ../shared: the package copy
    assert spec_path() == PACKAGE_SPEC


def test_installed_package_never_reads_beside_itself(fake_checkout):
    """An installed package (no pyproject.toml beside it) reads its own copy, even with a shared/ there."""
    repo, shared = fake_checkout
    (repo / "pyproject.toml").unlink()
    assert shared.is_file() and shared_spec_path() is None and spec_path() == PACKAGE_SPEC


def test_labels_name_no_machine_path(fake_checkout, tmp_path, monkeypatch):
    repo, shared = fake_checkout
    assert spec_label().startswith("../shared/spec/timing.yaml beside the repository, sha256 ")
    shared.unlink()
    assert spec_label().startswith("package copy (ilbend/data/timing.yaml), sha256 ")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("ILBEND_SPEC", str(shared.parent / "other.yaml"))
    assert spec_label() == "ILBEND_SPEC shared/spec/other.yaml, sha256 unreadable"


def test_loaded_spec_is_the_package_copy_without_shared(fake_checkout):
    repo, shared = fake_checkout
    shared.write_text(PACKAGE_SPEC.read_text().replace("late: 1.05", "late: 1.04"))
    assert spec_module.load_spec()["derates"]["late"] == 1.04        # ../shared beside the checkout
    shared.unlink()
    assert spec_module.load_spec()["derates"]["late"] == 1.05        # the package copy


# --------------------------------------------------------------------------- pip install . in a venv
def _tree_state() -> dict:
    """What a build could leave in the checkout: its top-level names, build/'s entries, every *.egg-info."""
    build = REPO / "build"
    return {"top": sorted(p.name for p in REPO.iterdir()),
            "build": sorted(p.name for p in build.iterdir()) if build.is_dir() else None,
            "egg_info": sorted(str(p) for d in (REPO, REPO / "ilbend", REPO / "build_backend")
                               for p in d.glob("*.egg-info"))}


def _site_dirs() -> list[str]:
    """This interpreter's site-packages folders: the installed ilbend's dependencies, without network."""
    return [p for p in sys.path if p and Path(p).is_dir() and Path(p).name in ("site-packages", "dist-packages")]


@pytest.fixture(scope="module")
def installed(tmp_path_factory):
    """(venv, clean environment, folder outside the checkout): ilbend installed by `pip install
    --no-deps --no-build-isolation` into a fresh venv whose dependencies are this interpreter's."""
    tmp = tmp_path_factory.mktemp("install")
    venv, home, elsewhere = tmp / "venv", tmp / "home", tmp / "elsewhere"
    home.mkdir()
    elsewhere.mkdir()
    before = _tree_state()
    subprocess.run([sys.executable, "-m", "venv", "--without-pip", str(venv)], check=True)
    site = Path(subprocess.run([str(venv / "bin" / "python"), "-c", "import sysconfig; print(sysconfig.get_paths()"
                                "['purelib'])"], check=True, capture_output=True, text=True).stdout.strip())
    (site / "ilbend_test_dependencies.pth").write_text("\n".join(_site_dirs()) + "\n")
    env = {"PATH": f"{venv / 'bin'}:/usr/local/bin:/usr/bin:/bin", "HOME": str(home), "TMPDIR": str(tmp),
           "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk"), "LANG": "C.UTF-8", "PIP_NO_CACHE_DIR": "1",
           "PIP_DISABLE_PIP_VERSION_CHECK": "1"}
    pip = subprocess.run([str(venv / "bin" / "python"), "-m", "pip", "install", "--no-deps", "--no-build-isolation",
                          "--no-index", "--ignore-installed", "-q", str(REPO)],
                         cwd=elsewhere, env=env, capture_output=True, text=True, timeout=600)
    assert pip.returncode == 0, f"pip install . failed:\n{pip.stdout}\n{pip.stderr}"
    assert _tree_state() == before, "pip install . left files in the checkout"
    return venv, env, elsewhere


def _ilbend(installed, *args):
    venv, env, elsewhere = installed
    return subprocess.run(["ilbend", *args], cwd=elsewhere, env=env, capture_output=True, text=True, timeout=300)


def test_build_left_nothing_in_the_checkout(installed):
    assert not list(REPO.glob("*.egg-info")) and not (REPO / "build" / "lib").exists()


def test_installed_command_prints_its_version(installed):
    venv = installed[0]
    assert (venv / "bin" / "ilbend").is_file()
    for command in ([], ["run"], ["check"], ["family"], ["cells"], ["squares"]):
        p = _ilbend(installed, *command, "--version")
        assert p.returncode == 0 and p.stdout == f"ilbend {__version__}\n", (command, p.stdout, p.stderr)


def test_installed_package_is_the_venv_copy_with_every_file(installed):
    venv, env, elsewhere = installed
    p = subprocess.run(["python", "-c", "import ilbend.spec as s; print(s.__file__); print(s.spec_path()); "
                        "print(s.shared_spec_path())"], cwd=elsewhere, env=env, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    module, spec, shared = p.stdout.split("\n")[:3]
    package = Path(module).parent
    assert venv in package.parents and Path(spec) == package / "data" / "timing.yaml" and shared == "None"
    ours = {p.relative_to(REPO / "ilbend") for p in (REPO / "ilbend").rglob("*")
            if p.is_file() and "__pycache__" not in p.parts and p.suffix != ".pyc"}
    missing = sorted(str(f) for f in ours if not (package / f).is_file())
    assert not missing, f"files of ilbend/ that the install lacks (add them to package-data): {missing}"


@pytest.mark.parametrize("args", [(), ("--no-layout",)])
def test_installed_check_reads_the_package_spec(installed, args):
    p = _ilbend(installed, "check", str(SPINE), *args)
    assert p.returncode == 0, p.stderr
    assert p.stdout.startswith("ilbend_spine: ok") and "spec package copy (ilbend/data/timing.yaml)" in p.stdout


def test_installed_squares_and_a_bad_input(installed, tmp_path):
    p = _ilbend(installed, "squares", str(STRIP))
    assert p.returncode == 0 and '"squares": ' in p.stdout, p.stderr
    p = _ilbend(installed, "check", str(tmp_path / "nothing.yaml"))
    assert p.returncode == 2 and p.stderr.startswith("ilbend: error: ") and "Traceback" not in p.stderr
    assert len(p.stderr.strip().splitlines()) == 1
