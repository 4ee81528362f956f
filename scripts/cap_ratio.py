#!/usr/bin/env python3
"""Ratio errors of the capacitor array, from the capacitances that benches/cap_ratio.sp writes."""

import os
import sys

# units of spice/cap_array.spice
# CB0/CF reads about 0.07 % high on the extracted array, because the kit's perimeter term makes the half
# unit 0.511 of a unit and it keeps a whole site's wiring to x. The target stays 56.5, and the row
# counts the difference against its limit.
CA_UNITS, CF_UNITS, CB0_UNITS = 11, 19, 56.5
NAMES = ("ca", "cf", "cb0", "cx", "cy")


class MeasureError(Exception):
    pass


def read_capacitances(path):
    """The single row of cap_ratio.txt as {name: farads}; every capacitance must be positive.

    wrdata writes each vector of an AC plot as a real and an imaginary column under one name, after
    the frequency. The capacitances are real, so their imaginary columns must be zero.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    # header and one row
    if len(lines) != 2:
        raise MeasureError(f"{path}: expected a header and one row, found {len(lines)} lines")
    header, row = lines
    if len(header) != len(row) or len(header) % 2 != 1:
        raise MeasureError(f"{path}: {len(row)} fields under a header of {len(header)}")
    try:
        numbers = [float(field) for field in row]
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    # real and imaginary pairs
    values = {}
    for index in range(1, len(header), 2):
        name = header[index].lower()
        if header[index + 1].lower() != name:
            raise MeasureError(f"{path}: column {name} has no imaginary part")
        real, imaginary = numbers[index], numbers[index + 1]
        if abs(imaginary) > 1e-6 * abs(real):
            raise MeasureError(f"{path}: {name} is not real ({real} {imaginary:+}j)")
        values[name] = real
    # expected columns, all positive
    found = {}
    for name in NAMES:
        if name not in values:
            raise MeasureError(f"{path}: no column {name}")
        if not values[name] > 0:
            raise MeasureError(f"{path}: {name} = {values[name]} is not a positive capacitance")
        found[name] = values[name]
    return found


def ratio_errors(caps):
    """Errors in percent (magnitudes) of CA/CF, CB0/CF and CY/Cx from 11/19, 56.5/19 and 1."""
    return {
        "ca_cf_error_pct": abs(caps["ca"] / caps["cf"] * CF_UNITS / CA_UNITS - 1) * 100,
        "cb0_cf_error_pct": abs(caps["cb0"] / caps["cf"] * CF_UNITS / CB0_UNITS - 1) * 100,
        "cy_cx_error_pct": abs(caps["cy"] / caps["cx"] - 1) * 100,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        caps = read_capacitances(os.path.join(folder, "cap_ratio.txt"))
    except MeasureError as error:
        sys.exit(f"cap_ratio: {error}")
    # capacitances and ratio errors
    for name in NAMES:
        print(f"{name}_ff = {caps[name] * 1e15:.6g}")
    errors = ratio_errors(caps)
    for name, value in errors.items():
        print(f"{name} = {value:.6g}")
    # one row judges all three
    for value in errors.values():
        print(f"ratio_error_pct = {value:.6g}")


if __name__ == "__main__":
    main()
