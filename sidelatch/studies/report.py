# =============================================================================
# report.py    revision name and reStructuredText parts of the studies
# =============================================================================

import argparse
import re
import subprocess
import sys
import textwrap
from pathlib import Path

from sidelatch import files

ROOT  = Path(__file__).resolve().parents[2]
RULE  = "=" * 77
WIDTH = 88

UNIT_SPACE = re.compile(r"(?<=\d) (?=[A-Za-z%])")


class Parser(argparse.ArgumentParser):
    """Command-line parser of a study that exits with one error line."""

    def error(self, message):
        self.print_usage(sys.stderr)
        self.exit(1, f"{self.prog}: error: {message}\n")


def commit_name(root=ROOT):
    """Short commit of the tree, or how the tree differs from it."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
    head = git("rev-parse", "--short", "HEAD")
    if head.returncode != 0:
        return "no commit yet"
    if git("status", "--porcelain").stdout.strip():
        return f"uncommitted changes on {head.stdout.strip()}"
    return head.stdout.strip()


def table(header, rows):
    """Simple reStructuredText table, columns as wide as their longest text."""
    cells = [header] + rows
    widths = [max(len(row[i]) for row in cells) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, ""]


def banner(name, description):
    """Ruled comment that opens a study report."""
    return [".. " + RULE, f".. {name}    {description}", ".. " + RULE, ""]


def paragraph(text, width=WIDTH):
    """Lines of text wrapped to width, each number kept beside its unit."""
    joined = UNIT_SPACE.sub("\u00a0", text)
    lines = textwrap.wrap(joined, width, break_on_hyphens=False)
    return [line.replace("\u00a0", " ") for line in lines] + [""]


def section(number, title):
    heading = f"{number}. {title}"
    return [heading, "-" * len(heading), ""]


def write_report(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    files.write_atomic(path, text)
