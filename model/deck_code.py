"""The model's trim code for a whole-circuit deck, called from its control block.

    deck_code.py LOW HIGH [TEMP:RECORD TEMP:RECORD ...]

With no records the blocks run on the corner's libraries in the deck's folder and the deck takes
the code of the blocks' own model. Each record is a trim-search transient that the deck then wrote
at one temperature, and the model is moved onto its VBE and onto the array's MIM units in
array_units.txt, which the deck wrote from its own draw, on the parameters that the blocks gave.
This writes model_code.ngs, which the deck sources, and model_prediction.json for its post script.
"""

import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import array_capacitors, blocks, records, seq_timing  # noqa: E402
from model.vref_model import ModelInputError, Reference, load_parameters, predict  # noqa: E402

# least fall of VBE8 from the coldest record to the hottest, to tell that the temperatures took
LEAST_FALL_V = 0.05


def corner_temperature(deck):
    match = re.search(r"^\.temp\s+(\S+)", Path(deck).read_text(), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ModelInputError(f"{deck} has no .temp line")
    return float(match.group(1))


def search_records(arguments):
    """(temperature, path) of each TEMP:RECORD argument."""
    found = []
    for argument in arguments:
        temperature, _, path = argument.partition(":")
        try:
            found.append((float(temperature), Path(path)))
        except ValueError as error:
            raise ModelInputError(f"unreadable search record '{argument}'") from error
        if not path:
            raise ModelInputError(f"unreadable search record '{argument}'")
    if len(found) < 2 or len({temperature for temperature, _ in found}) != len(found):
        raise ModelInputError("the search needs records at two or more temperatures")
    return found


def measured_points(found, timing):
    """VBE8 and VBE1 by temperature from the search records, and the code that they ran."""
    measured = {"vbe8": {}, "vbe1": {}}
    codes = set()
    for temperature, path in found:
        vbe8, vbe1, code = records.emitter_readings(path, timing)
        measured["vbe8"][temperature] = vbe8
        measured["vbe1"][temperature] = vbe1
        codes.add(code)
    if len(codes) != 1:
        raise ModelInputError(f"the search records run codes {sorted(codes)}, not one")
    vbe8 = [measured["vbe8"][temperature] for temperature in sorted(measured["vbe8"])]
    if vbe8[-1] > vbe8[0] - LEAST_FALL_V:
        raise ModelInputError(f"VBE8 is {vbe8[0]:.4f} V at the coldest record and {vbe8[-1]:.4f} V at the hottest")
    return measured, codes.pop()


def by_code(reference, codes, low=0.0, high=85.0):
    return {str(code): reference.drift(code, low, high) * 1e3 for code in codes}


def write_code(folder, code, vref):
    (folder / "model_code.ngs").write_text(f"*ng_script\nlet model_code = {code}\nlet model_vref = {vref:.7f}\n")


def blocks_code(low, high, folder):
    """The code of the blocks' own model, before any search record."""
    alone = Reference(blocks.parameters_for_run(folder / "run.sp", folder / "cells.spice", folder, mismatch=False))
    temperature = corner_temperature(folder / "run.sp")
    figures = predict(alone, temperature, codes=range(low, high + 1))
    code = figures["best_code"]
    prediction = {
        "blocks_code": code,
        "corner_temp_c": temperature,
        "blocks_vref_v": figures["model_vref_v"],
    }
    (folder / "model_prediction.json").write_text(json.dumps(prediction, indent=1) + "\n")
    write_code(folder, code, figures["model_vref_v"])
    print(f"model: code {code} from the blocks alone, vref {figures['model_vref_v']:.6f} V at {temperature:g} C")
    return 0


def block_parameters(folder):
    """What the blocks gave earlier in this run; a search is never fed blocks that did not run."""
    path = folder / "model_parameters.json"
    if not path.exists():
        raise ModelInputError(f"{path} is missing: the deck must take the blocks' code before its search")
    return load_parameters(path)


def main(argv):
    if len(argv) < 2 or len(argv) == 3:
        raise ModelInputError("usage: deck_code.py LOW HIGH [TEMP:RECORD TEMP:RECORD ...]")
    low, high = int(argv[0]), int(argv[1])
    folder = Path.cwd()
    if len(argv) == 2:
        return blocks_code(low, high, folder)
    timing = seq_timing.read_timing()
    measured, search_code = measured_points(search_records(argv[2:]), timing)
    units = array_capacitors.array_units((folder / "cells.spice").read_text())
    drawn = array_capacitors.group_sums(units, array_capacitors.read_values(folder / "array_units.txt", units))
    parameters = block_parameters(folder)

    # the run's model chooses; the blocks' own model is judged at the corners
    run = Reference(parameters, measured, drawn, search_code)
    alone = Reference(parameters)
    temperature = corner_temperature(folder / "run.sp")
    figures = predict(run, temperature, codes=range(low, high + 1))
    code = figures["best_code"]
    neighbours = (code - 1, code, code + 1)
    prediction = {
        "code": code,
        "blocks_code": predict(alone, temperature, codes=range(low, high + 1))["best_code"],
        "corner_temp_c": temperature,
        "sample": blocks.is_sample(folder / "run.sp"),
        "model_vref_v": figures["model_vref_v"],
        "blocks_vref_v": alone.vref(temperature, code),
        "model_drift_mv": by_code(run, neighbours),
        "blocks_drift_mv": by_code(alone, neighbours),
        "model_box_tc_ppm": figures["model_box_tc_ppm"],
        "search_code": search_code,
        "measured": {name: {str(t): v for t, v in points.items()} for name, points in measured.items()},
        "mim_run_f": drawn,
        "mim_blocks_f": parameters["mim_f"],
    }
    (folder / "model_prediction.json").write_text(json.dumps(prediction, indent=1) + "\n")
    write_code(folder, code, figures["model_vref_v"])
    print(f"model: code {code}, vref {figures['model_vref_v']:.6f} V at {temperature:g} C, "
          f"drift {figures['model_drift_mv']:.4f} mV, box TC {figures['model_box_tc_ppm']:.2f} ppm/C")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (blocks.BlockError, ModelInputError, array_capacitors.ArrayError, records.RecordError,
            seq_timing.TimingError, OSError, ValueError) as error:
        print(f"deck_code: {error}", file=sys.stderr)
        sys.exit(1)
