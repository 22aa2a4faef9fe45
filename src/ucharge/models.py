# ------------------------------------------------------------------------------------------------------------
# models.py  Device models of a deck, unused subcircuits left out
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import functools
import hashlib
import re
from pathlib import Path

from . import UchargeError

# A file of model subcircuits is cut down only when it is at least this large: below it, parsing costs less than
# the cut-down copy's hashing.
SUBSET_MIN_BYTES = 100_000

_INCLUDE = re.compile(r"""^\s*\.include\s+["']?([^"'\s]+)["']?\s*$""", re.I)
_LIB     = re.compile(r"""^\s*\.lib\s+["']?([^"'\s]+)["']?\s+(\S+)\s*$""", re.I)


# ------------------------------------------------------------------------------------------------------------
# Subcircuit blocks
# ------------------------------------------------------------------------------------------------------------

def _logical_lines(text: str) -> list[str]:
    """Lines with their `+` continuations joined."""
    out: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def _is_blank(line: str) -> bool:
    s = line.strip()
    return not s or s.startswith("*")


def instantiated(text: str) -> set[str]:
    """Subcircuit names of the X lines of a netlist (lower case): the last token that is no parameter."""
    names = set()
    for line in _logical_lines(text):
        s = line.split("$")[0].split(";")[0].strip()
        if not s or s[0] not in "xX":
            continue
        tokens = [t for t in s.split()[1:] if "=" not in t]
        if tokens:
            names.add(tokens[-1].lower())
    return names


def subckt_blocks(text: str) -> list[tuple[str, str]] | None:
    """Top-level (name, text) subcircuit blocks of a file; None if anything but comments stands between them (a
    parameter or model outside a subcircuit), since then the whole file is needed."""
    blocks: list[tuple[str, str]] = []
    lines = text.splitlines(keepends=True)
    depth, start, name = 0, 0, ""
    for k, raw in enumerate(lines):
        s = raw.strip().lower()
        if depth == 0:
            if s.startswith(".subckt"):
                parts = s.split()
                if len(parts) < 2:
                    raise UchargeError(f"model file: .subckt with no name at line {k + 1}")
                depth, start, name = 1, k, parts[1]
            elif not _is_blank(raw):
                return None
            continue
        if s.startswith(".subckt"):
            depth += 1
        elif s.startswith(".ends"):
            depth -= 1
            if depth == 0:
                blocks.append((name, "".join(lines[start:k + 1])))
    if depth:
        raise UchargeError(f"model file: .subckt {name} has no .ends")
    return blocks


def subset(text: str, wanted: set[str]) -> tuple[str, list[str]] | None:
    """The blocks of `text` that `wanted` needs, with the blocks they instantiate in turn, and their names; None
    when the file holds more than subcircuits."""
    return _subset_of(subckt_blocks(text), wanted)


def _subset_of(parsed: list | None, wanted: set[str]) -> tuple[str, list[str]] | None:
    if parsed is None:
        return None
    blocks = dict(parsed)
    if len(blocks) != len(parsed):
        raise UchargeError("model file: a subcircuit is defined twice")
    keep, todo = [], sorted(n for n in wanted if n in blocks)
    while todo:
        n = todo.pop(0)
        if n in keep:
            continue
        keep.append(n)
        todo += sorted(m for m in instantiated(blocks[n]) if m in blocks and m not in keep)
    # file order, as ngspice would read them
    kept = [n for n, _ in parsed if n in keep]
    return "".join(blocks[n] for n in kept), kept


# ------------------------------------------------------------------------------------------------------------
# Model sections
# ------------------------------------------------------------------------------------------------------------

def lib_section(lib: Path, section: str) -> list[str]:
    """Lines of one `.lib NAME` ... `.endl` section of a model library."""
    lines = lib.read_text().splitlines()
    out, inside = [], False
    for line in lines:
        s = line.strip().lower().split()
        if not inside and s[:1] == [".lib"] and len(s) == 2 and s[1] == section.lower():
            inside = True
        elif inside and s[:1] == [".endl"]:
            return out
        elif inside:
            out.append(line)
    raise UchargeError(f"{lib}: no whole section .lib {section}")


def models_text(lines: list[str], base: Path, wanted: set[str]) -> str:
    """A model section with every include made absolute, and each large file of subcircuits inlined with only the
    subcircuits `wanted` needs."""
    out = []
    for line in lines:
        if _LIB.match(line):
            raise UchargeError(f"model section: a nested .lib line is not supported ({line.strip()})")
        m = _INCLUDE.match(line)
        if not m:
            out.append(line)
            continue
        path = Path(m.group(1))
        path = path if path.is_absolute() else base / path
        if not path.is_file():
            raise UchargeError(f"model section includes {path}, which does not exist")
        path = path.resolve()
        if path.stat().st_size >= SUBSET_MIN_BYTES:
            cut = _subset_of(_file_blocks(str(path), path.stat().st_mtime_ns), wanted)
            if cut is not None:
                body, kept = cut
                out.append(f"* {path}: subcircuits {', '.join(kept) or 'none'}")
                out.append(body.rstrip("\n"))
                continue
        out.append(f'.include "{path}"')
    return "\n".join(out) + "\n"


# A build stages one section per cell from the same kit files, so each file is read and parsed once per process.
@functools.lru_cache(maxsize=32)
def _file_blocks(path: str, mtime_ns: int) -> list | None:
    return subckt_blocks(Path(path).read_text())


def stage_models(source: Path, section: str | None, netlists: list[Path], folder: Path) -> Path:
    """Writes the model section (of a `.lib` file, or a whole header when `section` is None) for the devices of
    `netlists` into `folder`, named by its content, and returns its path."""
    wanted: set[str] = set()
    for n in netlists:
        wanted |= instantiated(Path(n).read_text())
    lines = lib_section(source, section) if section else source.read_text().splitlines()
    # The source is named without its folder, so that a header staged by signoff in any folder gives the same text.
    text = (f"* Device models of {source.name}" + (f", section {section}" if section else "") +
            f", subcircuits of {', '.join(sorted(wanted))}\n" + models_text(lines, source.parent, wanted))
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"models_{hashlib.sha256(text.encode()).hexdigest()[:16]}.spice"
    if not path.is_file() or path.read_text() != text:
        tmp = path.with_suffix(f".{id(text)}.tmp")
        tmp.write_text(text)
        tmp.replace(path)
    return path
