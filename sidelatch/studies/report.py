# =============================================================================
# report.py    revision name and reStructuredText tables of the studies
# =============================================================================

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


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
