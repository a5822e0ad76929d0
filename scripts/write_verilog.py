#!/usr/bin/env python3
# Verilog models from Liberty
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tapline.liberty import LibertyError  # noqa: E402
from tapline.logic import FunctionError  # noqa: E402
from tapline.views import Library, ViewError, verilog_model, write_all  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Write a Verilog model of each cell from its Liberty entry.")
    parser.add_argument("cells", nargs="+", help="cell names")
    parser.add_argument("--lib", required=True, help="Liberty file whose nominal delays the models quote")
    parser.add_argument("--output-dir", required=True)
    arguments = parser.parse_args()

    try:
        print(f"write_verilog: reading {arguments.lib}", flush=True)
        library = Library(arguments.lib)

        # Build every model before writing any
        models = {}
        for name in arguments.cells:
            models[Path(arguments.output_dir) / f"{name}.v"] = verilog_model(library, name)
        for path in write_all(models):
            print(f"write_verilog: wrote {path}")
    except (ViewError, LibertyError, FunctionError) as error:
        sys.exit(f"write_verilog: error: {error}")


if __name__ == "__main__":
    main()
