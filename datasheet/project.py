"""What the datasheet's pages say about the configuration and the checkout that made a run."""

import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# paths whose changes alter a simulated figure
SOURCES = ["benches", "cells", "layout", "rtl", "signoff", "datasheet", "Makefile"]


class ProjectError(Exception):
    pass


def read_configs(path, seen=()):
    """A configuration and everything it includes, the included ones first."""
    path = Path(path)
    if path in seen:
        raise ProjectError(f"{path}: included twice")
    try:
        data = tomllib.loads((ROOT / path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ProjectError(f"{path}: {error}") from None
    included = data.get("include", [])
    datas = []
    for name in [included] if isinstance(included, str) else included:
        datas += read_configs(name, seen + (path,))
    return datas + [data]


def corners(path):
    names = [corner["name"] for data in read_configs(path) for corner in data.get("corner", [])]
    if not names:
        raise ProjectError(f"{path}: no corners")
    return names


def extracted_cells(path):
    """Cells that the configuration simulates from their extraction, with the netlist of each."""
    return {cell["name"]: cell["extracted"] for data in read_configs(path) for cell in data.get("cell", [])
            if cell.get("extracted")}


def netlist_text(path):
    cells = extracted_cells(path)
    if not cells:
        return "every block simulated from its schematic"
    names = sorted(cells)
    return f"{' and '.join(names)} simulated from their extraction ({', '.join(cells[name] for name in names)}), " \
           "every other block from its schematic"


def source_commit():
    """Short hash of the checkout, marked when the sources differ from it."""
    def git(*args):
        result = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        if result.returncode:
            raise ProjectError(f"git {' '.join(args)}: {result.stderr.strip()}")
        return result.stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--untracked-files=no", "--", *SOURCES)
    return f"{commit} with local changes" if changed else commit
