# =============================================================================
# __main__.py    write the hs row template from the kit
# =============================================================================

import argparse
import os
import sys
from pathlib import Path

from sidelatch import files
from sidelatch.template.build import build
from sidelatch.template.kit import TemplateError

DEFAULT_OUTPUT = Path(__file__).resolve().parents[2] / "template" / "hs_row.toml"


def write_atomic(path, text):
    path = Path(path)
    if not path.parent.is_dir():
        raise TemplateError(f"{path.parent}: output folder not found")
    files.write_atomic(path, text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sidelatch.template",
                                     description="Write the hs row template from the kit LEF and GDS.")
    parser.add_argument("--platform", help="sky130hs platform folder (default $FLOW_HOME/platforms/sky130hs)")
    parser.add_argument("-o", "--output", default=str(DEFAULT_OUTPUT), help="template file to write")
    options = parser.parse_args(argv)

    try:
        platform = options.platform
        if platform is None:
            flow_home = os.environ.get("FLOW_HOME")
            if not flow_home:
                raise TemplateError("FLOW_HOME is not set and --platform is not given")
            platform = os.path.join(flow_home, "platforms", "sky130hs")
        text = build(platform)
        write_atomic(options.output, text)
    except TemplateError as error:
        print(f"sidelatch.template: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
