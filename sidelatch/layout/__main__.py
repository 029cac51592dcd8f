# =============================================================================
# __main__.py    write layout/CELL.mag from layout/plans/CELL.py
# =============================================================================

import argparse
import importlib.util
import sys
import tomllib
from pathlib import Path

from sidelatch import files

from sidelatch.layout.cell import PlanError
from sidelatch.layout.magwrite import mag_text


REQUIRED = {"row": ("height", "site", "site_width"),
            "nwell": ("bottom", "top", "overhang"),
            "nsdm": ("bottom", "top"),
            "psdm": ("bottom", "top")}
RAILS = ("width", "vgnd_centre", "vpwr_centre")


def load_template(path):
    path = Path(path)
    if not path.is_file():
        raise PlanError(f"{path}: row template not found")
    try:
        template = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PlanError(f"{path}: {error}") from None
    wanted = dict(REQUIRED)
    wanted.update({f"rails.{layer}": RAILS for layer in ("met1", "li1")})
    for table, keys in wanted.items():
        node = template
        for part in table.split("."):
            node = node.get(part) if isinstance(node, dict) else None
        if not isinstance(node, dict):
            raise PlanError(f"{path}: table [{table}] is missing")
        for key in keys:
            if not isinstance(node.get(key), (int, float, str)) or isinstance(node.get(key), bool):
                raise PlanError(f"{path}: [{table}] has no {key}")
    return template


def load_plan(path):
    path = Path(path)
    if not path.is_file():
        raise PlanError(f"{path}: cell plan not found")
    spec = importlib.util.spec_from_file_location(f"plan_{path.stem}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if not hasattr(module, "build"):
        raise PlanError(f"{path}: cell plan has no build(template)")
    return module


def build_cell(plan_path, template):
    cell = load_plan(plan_path).build(template)
    if cell.name != Path(plan_path).stem:
        raise PlanError(f"{plan_path}: plan draws {cell.name}, not {Path(plan_path).stem}")
    return cell.finish()


def write_atomic(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    files.write_atomic(path, text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sidelatch.layout")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--plans", default="layout/plans")
    parser.add_argument("--template", default="template/hs_row.toml")
    parser.add_argument("--out", default="layout")
    args = parser.parse_args(argv)
    try:
        template = load_template(args.template)
        texts = {name: mag_text(build_cell(Path(args.plans) / f"{name}.py", template)) for name in args.cells}
    except (PlanError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, text in texts.items():
        write_atomic(Path(args.out) / f"{name}.mag", text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
