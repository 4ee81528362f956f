"""The model's trim code for a whole-circuit deck, called from its control block.

The deck passes the VBE8 and VBE1 that its own transients saw, so the code follows the deck's
netlist and mismatch draw. The blocks run on the deck's header and cells in its own folder.
The array's MIM units come from array_units.txt, which the deck wrote from its own draw. This writes
model_code.ngs, which the deck sources, and model_prediction.json for its post script.

    deck_code.py LOW HIGH TEMP:VBE8:VBE1 [TEMP:VBE8:VBE1 ...]
"""

import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import array_capacitors, blocks  # noqa: E402
from model.vref_model import ModelInputError, Reference, predict  # noqa: E402


def corner_temperature(deck):
    match = re.search(r"^\.temp\s+(\S+)", Path(deck).read_text(), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ModelInputError(f"{deck} has no .temp line")
    return float(match.group(1))


def measured_points(arguments):
    measured = {"vbe8": {}, "vbe1": {}}
    for argument in arguments:
        try:
            temperature, vbe8, vbe1 = (float(field) for field in argument.split(":"))
        except ValueError as error:
            raise ModelInputError(f"unreadable measured point '{argument}'") from error
        measured["vbe8"][temperature] = vbe8
        measured["vbe1"][temperature] = vbe1
    if not measured["vbe8"]:
        raise ModelInputError("no measured points")
    return measured


def main(argv):
    if len(argv) < 3:
        raise ModelInputError("usage: deck_code.py LOW HIGH TEMP:VBE8:VBE1 ...")
    low, high = int(argv[0]), int(argv[1])
    folder = Path.cwd()
    measured = measured_points(argv[2:])
    units = array_capacitors.array_units((folder / "cells.spice").read_text())
    drawn = array_capacitors.group_sums(units, array_capacitors.read_values(folder / "array_units.txt", units))
    parameters = blocks.parameters_for_run(folder / "run.sp", folder / "cells.spice", folder)
    reference = Reference(parameters, measured, drawn)
    temperature = corner_temperature(folder / "run.sp")
    figures = predict(reference, temperature, codes=range(low, high + 1))
    code = figures["best_code"]
    prediction = {
        "code": code,
        "corner_temp_c": temperature,
        "model_vref_v": figures["model_vref_v"],
        "model_vref_by_code_v": {str(each): reference.vref(temperature, each) for each in (code - 1, code, code + 1)},
        "model_box_tc_ppm": figures["model_box_tc_ppm"],
        "measured": {name: {str(t): v for t, v in points.items()} for name, points in measured.items()},
        "mim_run_f": drawn,
        "mim_blocks_f": parameters["mim_f"],
    }
    (folder / "model_prediction.json").write_text(json.dumps(prediction, indent=1) + "\n")
    (folder / "model_code.ngs").write_text(
        "*ng_script\n"
        f"let model_code = {code}\n"
        f"let model_vref = {figures['model_vref_v']:.7f}\n")
    print(f"model: code {code}, vref {figures['model_vref_v']:.6f} V at {temperature:g} C")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (blocks.BlockError, ModelInputError, array_capacitors.ArrayError, OSError, ValueError) as error:
        print(f"deck_code: {error}", file=sys.stderr)
        sys.exit(1)
