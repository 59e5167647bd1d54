"""Writes tests/cases/corner_blocks.json from the model bench's model_params.json of each corner.

    python3 tests/cases/corner_blocks.py RUN_TT RUN_SS_HOT RUN_FF_COLD

Each argument is a `signoff sim` output folder of the model bench at that corner.
"""

import json
import sys
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ff_cold")
OUT = Path(__file__).resolve().parent / "corner_blocks.json"


def main(folders):
    if len(folders) != len(CORNERS):
        sys.exit("give one model bench output folder for each of %s" % ", ".join(CORNERS))
    corners = {}
    for corner, folder in zip(CORNERS, folders):
        path = Path(folder) / "spec" / "model" / corner / "model_params.json"
        params = json.loads(path.read_text())
        if params.get("corner") != corner:
            sys.exit("%s holds corner %r, not %s" % (path, params.get("corner"), corner))
        corners[corner] = params
    document = {
        "generated": "by tests/cases/corner_blocks.py from the model bench's model_params.json "
                     "at each corner; do not edit, run the script again",
        "corners": corners,
    }
    OUT.write_text(json.dumps(document, indent=1) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
