"""Writes the logic bench's corner input from a characterisation: the lane's parameters without the pulses, and
the eye height of each CTLE code from the peak-distortion eye."""

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import parameters, plant  # noqa: E402

GENERATOR = "tb/make_corners.py"


def corner_data(characterisation):
    """The corner file's content from a characterisation folder (or its parameters.json)."""
    path = Path(characterisation)
    if path.is_dir():
        path = path / "parameters.json"
    found = parameters.load(path)
    data = parameters._plain(found.to_dict())
    path = path.resolve()
    source = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
    return {"generator": GENERATOR, "source": str(source),
            **{key: data[key] for key in plant.LANE_KEYS}, "eye_height_v": plant.eye_heights(found)}


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("characterisation", help="folder of a characterisation, holding parameters.json")
    parser.add_argument("output", help="corner file to write, such as tests/cases/logic_tt.json")
    arguments = parser.parse_args()
    data = corner_data(arguments.characterisation)
    Path(arguments.output).write_text(json.dumps(data, indent=1) + "\n")
    print(f"{arguments.output}: corner {data['corner']['name']}, eye heights (mV) "
          + " ".join(f"{1e3 * height:.1f}" for height in data["eye_height_v"]))


if __name__ == "__main__":
    main()
