"""The deliberate test bugs of tests/cases/faults/: each says so in its first line, applies to the
product file it names without fuzz, and changes it; a garbled patch fails."""
from __future__ import annotations

from pathlib import Path

import pytest

from planted import FAULTS, HEADER, patch_target, planted_copy

PATCHES = sorted(FAULTS.glob("*.patch"))


def test_there_are_planted_bugs():
    assert PATCHES, f"no patch in {FAULTS}"


@pytest.mark.parametrize("patch", PATCHES, ids=[p.stem for p in PATCHES])
def test_each_patch_says_it_is_a_test_bug_and_applies(patch, tmp_path):
    assert patch.read_text().startswith(HEADER + ":"), f"{patch.name}: first line must be '{HEADER}: ...'"
    assert patch_target(patch).startswith("ilbend/")
    copy = planted_copy(patch, tmp_path)
    assert copy.read_text() != (FAULTS.parent.parent.parent / patch_target(patch)).read_text()


@pytest.mark.parametrize("patch", PATCHES, ids=[p.stem for p in PATCHES])
def test_a_patch_that_no_longer_applies_fails(patch, tmp_path):
    """The first line the patch expects in the product (a context or removed line of its first hunk),
    garbled: the patch no longer applies and the planting fails."""
    lines = patch.read_text().splitlines(keepends=True)
    hunk = next(i for i, l in enumerate(lines) if l.startswith("@@"))
    first = next(i for i in range(hunk + 1, len(lines)) if lines[i][:1] in (" ", "-"))
    lines[first] = lines[first][0] + "GARBLED" + lines[first][1:]
    garbled = tmp_path / "garbled.patch"
    garbled.write_text("".join(lines))
    with pytest.raises(AssertionError, match="does not apply"):
        planted_copy(garbled, tmp_path / "copy")


def test_a_patch_without_its_header_fails(tmp_path):
    bare = tmp_path / "bare.patch"
    bare.write_text(PATCHES[0].read_text().split("\n", 1)[1])
    with pytest.raises(AssertionError, match=HEADER):
        planted_copy(bare, tmp_path / "copy")


def test_a_diff_without_a_target_fails(tmp_path):
    bad = tmp_path / "nodiff.patch"
    bad.write_text(f"{HEADER}: nothing\n")
    with pytest.raises(AssertionError, match="not a unified diff"):
        planted_copy(bad, tmp_path / "copy")
