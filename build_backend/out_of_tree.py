"""PEP 517 build backend: setuptools, run on a copy of the sources in a temporary folder.

setuptools builds in the folder it is started in and has no setting that moves its `build/` and
`ilbend.egg-info/` elsewhere, so `pip install .` would leave both in the checkout. This backend
copies what the package is built from (pyproject.toml and ilbend/, without
__pycache__) into a temporary folder, runs setuptools' own hooks there, and removes the copy: the
checkout is only read. An editable install (`pip install -e .`) needs the checkout itself and is
refused; `python -m ilbend` from the checkout runs its code as it is.
"""
from __future__ import annotations

import contextlib
import importlib.util
import os
import shutil
import tempfile
from pathlib import Path

import setuptools
from setuptools import build_meta as _setuptools

SOURCES = ("pyproject.toml", "ilbend")


@contextlib.contextmanager
def _in_copy():
    """Run the body in a temporary copy of SOURCES; the caller's folder is restored and the copy removed."""
    here = Path.cwd()
    with tempfile.TemporaryDirectory(prefix="ilbend-build-") as tmp:
        for name in SOURCES:
            src, dst = here / name, Path(tmp) / name
            if src.is_dir():
                shutil.copytree(src, dst, ignore=shutil.ignore_patterns("__pycache__", "*.pyc"))
            elif src.is_file():
                shutil.copy2(src, dst)
        os.chdir(tmp)
        try:
            yield
        finally:
            os.chdir(here)


def _can_build_wheels() -> None:
    """A clear error when setuptools is older than 70.1 and the wheel package is absent (as in a
    --no-build-isolation build in a venv that has only the setuptools venv put there)."""
    if importlib.util.find_spec("setuptools.command.bdist_wheel") is None and importlib.util.find_spec("wheel") is None:
        raise RuntimeError(f"ilbend: setuptools {setuptools.__version__} cannot build a wheel here (no bdist_wheel); "
                           f"install setuptools>=70.1 (requirements.txt does), or leave out --no-build-isolation")


def _absolute(path: str | None) -> str | None:
    return os.path.abspath(path) if path else path


def get_requires_for_build_wheel(config_settings=None):
    with _in_copy():
        return _setuptools.get_requires_for_build_wheel(config_settings)


def prepare_metadata_for_build_wheel(metadata_directory, config_settings=None):
    metadata_directory = _absolute(metadata_directory)
    _can_build_wheels()
    with _in_copy():
        return _setuptools.prepare_metadata_for_build_wheel(metadata_directory, config_settings)


def build_wheel(wheel_directory, config_settings=None, metadata_directory=None):
    wheel_directory, metadata_directory = _absolute(wheel_directory), _absolute(metadata_directory)
    _can_build_wheels()
    with _in_copy():
        return _setuptools.build_wheel(wheel_directory, config_settings, metadata_directory)


def get_requires_for_build_sdist(config_settings=None):
    with _in_copy():
        return _setuptools.get_requires_for_build_sdist(config_settings)


def build_sdist(sdist_directory, config_settings=None):
    sdist_directory = _absolute(sdist_directory)
    with _in_copy():
        return _setuptools.build_sdist(sdist_directory, config_settings)


def build_editable(wheel_directory, config_settings=None, metadata_directory=None):
    raise RuntimeError("ilbend: an editable install would write ilbend.egg-info/ and build/ into the checkout; "
                       "install with `pip install .` (rerun it after a change), or run `python -m ilbend` "
                       "from the checkout")
