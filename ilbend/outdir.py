"""The output folder (--out): refused early when unsafe, replaced whole, kept as OUT.failed/ when a run fails.

- ``check_out(out)``: the resolved OUT, or IlbendError (bad input, exit 2) naming --out and the fix
  when OUT is empty, ``/``, the current folder, the home folder, Ilbend's source folder or a folder
  holding one of them, inside the kit, a file, a folder that Ilbend did not write, or where nothing
  can be written. Ilbend wrote a folder when it holds the marker file ``.ilbend-output`` (one line
  of JSON listing the files Ilbend put there) and no other file; an empty folder holds nothing to
  lose and is accepted too. The same applies to ``OUT.failed``, which a failed run replaces.
- ``work_folder(out)``: a context giving a new work folder ``.OUT.ilbend-tmp-<pid>-<random>`` beside
  OUT (same file system; mode 0777 less the umask). Leaving it normally replaces OUT: the old OUT
  is renamed aside (``.OUT.ilbend-old-<pid>-<random>``), the new one renamed in, then the old one
  removed. Leaving it by an exception (a failed gate or tool, a bug, Ctrl-C or SIGTERM) keeps the
  work folder, every log and report in it, as ``OUT.failed/`` (replaced the same way) and re-points
  the error's message there, so no message names a deleted folder. Work and aside folders left by
  a killed run (its pid no longer alive) are removed on the next run; an aside folder whose OUT is
  missing (killed between the two renames) is put back as OUT.
- ``relative(path, cwd)``: a path as a tool running in ``cwd`` sees it. Tools run in their work
  folder with relative paths, so the odd characters of an absolute path (a space, ``[``, ``$``,
  ``{``) never reach a tool's command language. ``absolute(path)``: a kit file for a tool that hands
  it on to a program running elsewhere (Yosys to ABC). Both refuse a path that still holds one.
"""
from __future__ import annotations

import contextlib
import json
import os
import re
import secrets
import shutil
import tempfile
from pathlib import Path

from . import __version__
from .errors import IlbendError, RunError
from .kit import pdk_root

MARKER = ".ilbend-output"
REPO = Path(__file__).resolve().parent.parent
# characters that some tool's command language (Tcl, Yosys scripts) would read as syntax
_ODD = re.compile(r"[\s\[\]{}$\"'\\;#]")


def failed_path(out: Path) -> Path:
    return out.with_name(out.name + ".failed")


def _refuse(out: str, problem: str, fix: str) -> IlbendError:
    return IlbendError(f"--out {out!r}: {problem}; {fix}")


def check_out(out) -> Path:
    """The output folder, resolved; IlbendError (exit 2) naming --out and the fix if it may not be written."""
    text = "" if out is None else str(out)
    if not text.strip():
        raise _refuse(text, "is empty", "name a new folder, e.g. --out build/spine")
    try:
        path = Path(text).resolve()
        _check_place(text, path)
        for folder in (path, failed_path(path)):
            why = foreign(folder)
            if why:
                raise _refuse(text, f"{folder} {why}",
                              "give a new folder or one that Ilbend wrote (it never deletes what it did not write)")
        _check_writable(text, path)
    except OSError as e:
        raise _refuse(text, f"cannot be checked ({e.strerror}: {e.filename})",
                      "give a folder you can read and write") from None
    return path


def _check_place(text: str, path: Path) -> None:
    """Refuse / and the folders whose replacement would lose what the user works in."""
    if path == Path(path.anchor):
        raise _refuse(text, "is the file system's root", "name a new folder, e.g. --out build/spine")
    home = os.environ.get("HOME") or ""
    for what, folder in (("the current folder", Path.cwd()), ("the home folder", Path(home) if home else None),
                         ("Ilbend's source folder", REPO)):
        if folder is None:
            continue
        folder = folder.resolve()
        if path == folder or path in folder.parents:
            where = what if path == folder else f"a folder that holds {what} ({folder})"
            raise _refuse(text, f"is {where}", "name a new folder below it, e.g. --out build/spine")
    kit = pdk_root().resolve()
    if path == kit or kit in path.parents or path in kit.parents:
        raise _refuse(text, f"is in or around the kit folder $PDK_ROOT ({kit}), which Ilbend never writes",
                      "name a folder outside $PDK_ROOT")


def _files(folder: Path) -> list[str]:
    """The files (and links) below `folder`, relative, sorted; the marker left out."""
    found = []
    for root, dirs, files in os.walk(folder, onerror=_raise):
        rel = Path(root).relative_to(folder)
        found += [str(rel / f) for f in files]
        found += [str(rel / d) for d in dirs if (Path(root) / d).is_symlink()]
    return sorted(f for f in found if f != MARKER)


def _raise(e: OSError):
    raise e


def foreign(folder: Path) -> str | None:
    """Why `folder` may not be replaced, or None when it may (absent, empty, or Ilbend's with nothing added)."""
    if folder.is_symlink():
        return "is a symbolic link, not a folder Ilbend wrote"
    if not folder.exists():
        return None
    if not folder.is_dir():
        return "is a file, not a folder"
    if not any(folder.iterdir()):
        return None
    try:
        mark = json.loads((folder / MARKER).read_text().splitlines()[0])
        listed = set(mark["files"]) if mark.get("written_by") == "ilbend" else None
    except (OSError, ValueError, IndexError, KeyError, TypeError, AttributeError):
        listed = None
    if listed is None:
        return f"exists and was not written by Ilbend (it has no valid {MARKER} marker)"
    added = [f for f in _files(folder) if f not in listed]
    if added:
        shown = ", ".join(added[:3]) + (f" and {len(added) - 3} more" if len(added) > 3 else "")
        return f"holds {len(added)} file(s) that Ilbend did not write ({shown})"
    return None


def _check_writable(text: str, path: Path) -> None:
    """The nearest existing folder above `path` must take a new folder (probed: the kit may be a
    read-only mount, where permissions say nothing)."""
    above = path.parent
    while not above.exists():
        above = above.parent
    if not above.is_dir():
        raise _refuse(text, f"{above} is a file, so no folder can be made below it", "name a folder elsewhere")
    try:
        Path(tempfile.mkdtemp(prefix=".ilbend-probe-", dir=above)).rmdir()
    except OSError as e:
        raise _refuse(text, f"nothing can be written in {above} ({e.strerror})",
                      "choose a folder you can write to") from None


def write_marker(folder: Path) -> None:
    """Mark `folder` as Ilbend's: one line of JSON listing every file in it now."""
    (folder / MARKER).write_text(json.dumps({"written_by": "ilbend", "version": __version__,
                                             "files": _files(folder)}, sort_keys=True) + "\n")


def _umask() -> int:
    mask = os.umask(0o022)
    os.umask(mask)
    return mask


def _alive(pid: int) -> bool:
    if pid == os.getpid():
        return True
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def remove_stale(out: Path) -> list[Path]:
    """Remove the work and aside folders that killed runs left beside OUT and OUT.failed (their pid
    is no longer alive); an aside folder whose destination is missing is put back. Returns what was
    removed or put back."""
    done = []
    for dest in (out, failed_path(out)):
        if not dest.parent.is_dir():
            continue
        pattern = re.compile(rf"^\.{re.escape(dest.name)}\.ilbend-(tmp|old)-(\d+)-\w+$")
        for entry in os.scandir(dest.parent):
            m = pattern.match(entry.name)
            if not m or not entry.is_dir(follow_symlinks=False) or _alive(int(m.group(2))):
                continue
            if m.group(1) == "old" and not dest.exists():
                os.rename(entry.path, dest)
            else:
                shutil.rmtree(entry.path, ignore_errors=True)
            done.append(Path(entry.path))
    return done


def _swap(new: Path, dest: Path) -> None:
    """Put folder `new` at `dest`: the old `dest` is renamed aside, `new` renamed in, the old one removed."""
    why = foreign(dest)
    if why:
        raise IlbendError(f"{dest} {why} (changed during the run); it was left as it is")
    if not dest.exists():
        os.rename(new, dest)
        return
    old = dest.with_name(f".{dest.name}.ilbend-old-{os.getpid()}-{secrets.token_hex(4)}")
    os.rename(dest, old)
    try:
        os.rename(new, dest)
    except OSError:
        os.rename(old, dest)
        raise
    shutil.rmtree(old, ignore_errors=True)     # what is left is removed by the next run


@contextlib.contextmanager
def work_folder(out):
    """A new work folder beside `out` (see the module): replaces `out` when the block ends normally,
    is kept as OUT.failed/ when it raises."""
    out = check_out(out)
    remove_stale(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = Path(tempfile.mkdtemp(prefix=f".{out.name}.ilbend-tmp-{os.getpid()}-", dir=out.parent))
    tmp.chmod(0o777 & ~_umask())
    try:
        write_marker(tmp)
        yield tmp
        write_marker(tmp)
        _swap(tmp, out)
    except BaseException as e:
        _keep_failed(tmp, out, e)
        raise


def _keep_failed(tmp: Path, out: Path, exc: BaseException) -> None:
    """Move the work folder to OUT.failed/ and point the error's message there."""
    where = failed_path(out)
    try:
        write_marker(tmp)
        _swap(tmp, where)
    except (OSError, IlbendError):
        where = tmp                         # left where it is: the message says so
    note = f"the run's files are kept in {where}/"
    if isinstance(exc, IlbendError):
        text = str(exc).replace(str(tmp), str(where))
        exc.args = (text if str(where) in text else f"{text} ({note})",)
    else:
        exc.add_note(note)


def relative(path, cwd) -> str:
    """`path` as a tool running in `cwd` sees it (relative, both resolved); RunError if even that
    holds a character that a tool's command language reads as syntax."""
    return _plain(os.path.relpath(Path(path).resolve(), Path(cwd).resolve()), path)


def absolute(path) -> str:
    """`path` resolved, for a tool that hands it on to a program running in another folder (Yosys
    to ABC): a kit file; RunError if it holds a character that a command language reads as syntax."""
    return _plain(str(Path(path).resolve()), path)


def _plain(text: str, path) -> str:
    if _ODD.search(text):
        raise RunError(f"{Path(path).resolve()} holds a space, quote, bracket, brace, $, ; or # that the tools "
                       f"cannot be given (as {text!r}); move it to a plain path")
    return text
