"""trim_model: the model's trim code and mean VREF at one corner and mismatch draw.

Run by signoff as a command bench. It simulates the blocks through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST in $SIGNOFF_DIR and prints the model's figures.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import blocks  # noqa: E402
from model.vref_model import ModelInputError, Reference, predict  # noqa: E402


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelInputError(f"{name} is not set; trim_model runs under signoff")
    return value


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    temperature = float(environment("SIGNOFF_TEMP"))
    reference = Reference(blocks.parameters_for_run(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                                                    folder))
    figures = predict(reference, temperature)
    for name in ("best_code", "model_vref_v", "model_drift_mv", "model_box_tc_ppm", "model_gain_mv", "model_gain_error_mv", "model_s3_mv",
                 "model_held_input_mv", "model_input_coupling_mv", "model_hold_mv", "model_remainder_mv", "model_ktc_noise_mv"):
        print(f"{name} = {figures[name]:.6g}")
    for code, box in figures["box_tc_by_code"].items():
        print(f"model_box_tc_code{code}_ppm = {box:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.BlockError, ModelInputError) as error:
        print(f"trim_model: {error}", file=sys.stderr)
        sys.exit(1)
