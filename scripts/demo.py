#!/usr/bin/env python3
"""Summary and plot of one top_run: VREF, time to valid, supply current; vref, vbe and the phases."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import vref_measure as vm  # noqa: E402


def supply_current(waves):
    for name in ("i(vdd)", "vdd#branch"):
        if name in waves:
            return -waves[name]
    raise vm.MeasureError("no supply current in the record")


def main(folder, picture):
    # figures of the run
    waves = vm.read_wrdata(os.path.join(folder, "top_run.txt"))
    figures = vm.measure_top_run(folder)
    time = vm.column(waves, "time")
    half = vm.logic_level(waves, "v(dvdd)")
    starts = vm.crossings(time, vm.column(waves, "v(xtop.p1)"), half)
    valid_at = figures["valid_time_us"] * 1e-6 + vm.first_crossing(time, vm.column(waves, "v(enable)"), half)
    current = vm.frame_mean(time, supply_current(waves), starts, valid_at, time[-1], frames=2)

    # summary
    print(f"VREF           {figures['vref_mean_v']:.4f} V (mean of the last two frames)")
    print(f"enable to valid {figures['valid_time_us']:.2f} us")
    print(f"VREF at valid  {figures['valid_error_mv']:.2f} mV from its final value")
    print(f"supply current {current * 1e6:.1f} uA (vdd, fast mode)")

    # vref, vbe and the phases
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 6))
    micro = time * 1e6
    axes[0].plot(micro, vm.column(waves, "v(vref)"), label="vref")
    axes[0].axhline(figures["vref_mean_v"], color="grey", lw=0.5)
    axes[0].set_ylabel("V")
    axes[0].legend(loc="lower right")
    axes[1].plot(micro, vm.column(waves, "v(xtop.xcore.xbody.vbe)"), label="vbe")
    axes[1].set_ylabel("V")
    axes[1].legend(loc="lower right")
    for offset, name in enumerate(("v(xtop.p1)", "v(xtop.p2)", "v(xtop.hold)", "v(valid)")):
        axes[2].plot(micro, vm.column(waves, name) / (2 * half) + 1.2 * offset, label=name[2:-1])
    axes[2].set_yticks([])
    axes[2].legend(loc="upper left", ncol=4, fontsize="small")
    axes[2].set_xlabel("time (us)")
    # plot file
    figure.suptitle("vref at tt, fast mode, from enable (schematic)")
    figure.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(picture)), exist_ok=True)
    figure.savefig(picture, dpi=80)
    print(f"plot           {picture}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: demo.py RUN_FOLDER PICTURE.png", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(sys.argv[1], sys.argv[2]))
    except vm.MeasureError as error:
        print(f"demo: {error}", file=sys.stderr)
        sys.exit(1)
