#!/usr/bin/env python3
# Cell datasheets from Liberty
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tapline.liberty import LibertyError  # noqa: E402
from tapline.logic import FunctionError  # noqa: E402
from tapline.views import Library, Sheet, ViewError, check_corner, kit_library_path, write_all  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Write a datasheet of each cell, beside the nearest kit cell.")
    parser.add_argument("cells", nargs="+", help="cell names")
    parser.add_argument("--lib-tt", required=True, help="tapline Liberty file at tt")
    parser.add_argument("--lib-ss", required=True, help="tapline Liberty file at ss")
    parser.add_argument("--kit-lib-tt", help="kit Liberty file at tt (default: the kit's file for the same corner)")
    parser.add_argument("--kit-lib-ss", help="kit Liberty file at ss (default: the kit's file for the same corner)")
    parser.add_argument("--lef-dir", default="lef", help="folder of the cells' LEF abstracts")
    parser.add_argument("--cell-dir", default="cells", help="folder of the cells' description files")
    parser.add_argument("--receiver-dir", default="build/lib",
                        help="folder of the receiver figures that scripts/characterise.py writes")
    parser.add_argument("--output-dir", required=True)
    arguments = parser.parse_args()

    try:
        # Read both corners and the kit's files at the same corners
        corners = []
        kits = []
        for label, path, kit_path in (("tt", arguments.lib_tt, arguments.kit_lib_tt),
                                      ("ss", arguments.lib_ss, arguments.kit_lib_ss)):
            print(f"write_datasheet: reading {path}", flush=True)
            library = Library(path)
            kit_path = kit_path or kit_library_path(library)
            print(f"write_datasheet: reading {kit_path}", flush=True)
            kit = Library(kit_path)
            check_corner(library, kit)
            corners.append((label, library))
            kits.append((label, kit))

        # Build every page before writing any
        pages = {}
        for name in arguments.cells:
            description = Path(arguments.cell_dir) / name / f"{name}.toml"
            lef = Path(arguments.lef_dir) / f"{name}.lef"
            receiver = Path(arguments.receiver_dir) / f"{name}.receiver.toml"
            pages[Path(arguments.output_dir) / f"{name}.md"] = Sheet(name, corners, kits, description, lef,
                                                                     receiver).text()
        for path in write_all(pages):
            print(f"write_datasheet: wrote {path}")
    except (ViewError, LibertyError, FunctionError) as error:
        sys.exit(f"write_datasheet: error: {error}")


if __name__ == "__main__":
    main()
