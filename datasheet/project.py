"""What the datasheet's pages say about the configuration and the checkout that made a run."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from crossings.table import TableError, extracted_cells, read_configs, schematic_cells  # noqa: E402

# paths whose changes alter a simulated figure
SOURCES = ["benches", "cells", "layout", "rtl", "signoff", "datasheet", "Makefile"]


# a configuration that cannot be read raises the same error as in the crossings table
ProjectError = TableError


def corners(path):
    names = [corner["name"] for data in read_configs(path) for corner in data.get("corner", [])]
    if not names:
        raise ProjectError(f"{path}: no corners")
    return names


def netlist_text(path):
    cells = extracted_cells(path)
    if not cells:
        return "every block simulated from its schematic"
    names = sorted(cells)
    if not schematic_cells(path):
        return f"every block simulated from its extraction ({', '.join(cells[name] for name in names)})"
    return f"{' and '.join(names)} simulated from their extraction ({', '.join(cells[name] for name in names)}), " \
           "every other block from its schematic"


def transistors_text(path):
    """The datasheet's short word for the netlists of a transistor-level figure."""
    cells = extracted_cells(path)
    if not cells:
        return "schematic"
    if not schematic_cells(path):
        return "extracted blocks"
    if set(cells) == {"ea", "refctl"}:
        return "extracted core"
    return f"extracted {' and '.join(sorted(cells))}"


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
