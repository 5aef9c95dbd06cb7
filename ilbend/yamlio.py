"""Strict YAML reading for descriptions and the spec: one clear error, never a traceback.

``read_yaml(path, error, what)`` returns ``(data, marks)``: the document and, for every key and
list item, its (line, column) in the file (1-based), keyed by its path, e.g. ('resistor', 'legs', 1).
A missing file, a folder, a file over MAX_BYTES, a binary or non-UTF-8 file, an empty document, a
YAML syntax error or a duplicated key raises ``error(field, problem, fix)`` with file, line and
column: field ``file`` for the file, ``yaml`` for its syntax, the key's dotted path for a duplicate.
"""
from __future__ import annotations

from pathlib import Path

import yaml

MAX_BYTES = 1 << 20          # 1 MiB: a description or spec is a few kB
_MERGE_TAG = "tag:yaml.org,2002:merge"


def dotted(path: tuple) -> str:
    """('resistor', 'legs', 1) -> 'resistor.legs[1]'."""
    out = ""
    for p in path:
        out += f"[{p}]" if isinstance(p, int) else (f".{p}" if out else str(p))
    return out


def _line_col(text, offset: int) -> tuple[int, int]:
    """1-based line and column of `offset` in `text` (str or bytes)."""
    nl = "\n" if isinstance(text, str) else b"\n"
    return text.count(nl, 0, offset) + 1, offset - (text.rfind(nl, 0, offset) + 1) + 1


def read_yaml(path: str | Path, error, what: str, example: str, missing_fix: str = "") -> tuple[object, dict]:
    """The YAML document in `path` and the (line, column) of each of its keys and items; `example`
    names a file to copy from."""
    p = Path(path)
    if not p.exists():
        raise error("file", f"{what} {p} does not exist", missing_fix or f"give the path of a {what} file (YAML)")
    if p.is_dir():
        raise error("file", f"{p} is a folder, not a {what} file", f"give the path of a {what} file (YAML)")
    if not p.is_file():
        raise error("file", f"{p} is not a regular file", f"give the path of a {what} file (YAML)")
    try:
        size = p.stat().st_size
        if size > MAX_BYTES:
            raise error("file", f"{p} is {size} bytes, more than the {MAX_BYTES} a {what} may have",
                        f"give a {what} file (YAML, a few kB)")
        raw = p.read_bytes()
    except OSError as e:
        raise error("file", f"{p} cannot be read: {e.strerror}", "check the file's permissions") from None
    if b"\0" in raw:
        line, col = _line_col(raw, raw.index(b"\0"))
        raise error("file", f"{p} is a binary file (a NUL byte at {p}:{line}:{col}), not YAML text",
                    f"give a {what} written as YAML text")
    try:
        text = raw.decode("utf-8").removeprefix("\ufeff")
    except UnicodeDecodeError as e:
        line, col = _line_col(raw, e.start)
        raise error("file", f"byte 0x{raw[e.start]:02x} at {p}:{line}:{col} is not UTF-8 text",
                    "save the file as UTF-8") from None
    try:
        loader = yaml.SafeLoader(text)
        try:
            node = loader.get_single_node()
            if node is None:
                raise error("file", f"{p} is empty", f"write the {what} in it, as in {example}")
            marks: dict = {}
            _walk(node, (), marks, loader, error, p, set())
            return loader.construct_document(node), marks
        finally:
            loader.dispose()
    except yaml.MarkedYAMLError as e:
        mark = e.problem_mark or e.context_mark
        problem = " ".join(x for x in (e.context, e.problem) if x)
        raise error("yaml", f"{p}:{mark.line + 1}:{mark.column + 1}: {problem}",
                    "correct the YAML syntax there (indent with spaces, 'key: value', lists in [ ])") from None
    except yaml.YAMLError as e:            # ReaderError: a character YAML does not allow
        at = getattr(e, "position", None)
        where = f"{p}:{':'.join(map(str, _line_col(text, at)))}" if isinstance(at, int) else str(p)
        raise error("yaml", f"{where}: {str(e).splitlines()[0]}", "remove the character there") from None
    except RecursionError:
        raise error("yaml", f"{p} is nested too deeply", f"write the {what} as in {example}") from None


def _walk(node, path: tuple, marks: dict, loader, error, p: Path, seen: set) -> None:
    """Record each key's and item's position; a key given twice in one mapping is an error."""
    if id(node) in seen:                  # an alias: walked already
        return
    seen.add(id(node))
    if isinstance(node, yaml.MappingNode):
        first = {}
        for knode, vnode in node.value:
            if knode.tag == _MERGE_TAG:
                _walk(vnode, path, marks, loader, error, p, seen)
                continue
            key = loader.construct_object(knode, deep=True)
            try:
                ident = (type(key), key)
                hash(ident)
            except TypeError:             # a list or mapping as a key: the constructor names it
                continue
            here = (knode.start_mark.line + 1, knode.start_mark.column + 1)
            kpath = path + (key,)
            if ident in first:
                raise error(dotted(kpath) or str(key),
                            f"duplicated key at {p}:{here[0]}:{here[1]} (first at line {first[ident][0]}); "
                            f"YAML would keep the last value silently", f"keep one '{key}:'")
            first[ident] = here
            marks[kpath] = here
            _walk(vnode, kpath, marks, loader, error, p, seen)
    elif isinstance(node, yaml.SequenceNode):
        for i, item in enumerate(node.value):
            marks[path + (i,)] = (item.start_mark.line + 1, item.start_mark.column + 1)
            _walk(item, path + (i,), marks, loader, error, p, seen)
