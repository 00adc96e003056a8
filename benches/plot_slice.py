"""Plot of the slice bench: the divided rail against VREF, FLAG and DONE."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import measure


def main(source, target):
    table = measure.read_table(source, ["v(rail)", "v(vref)", "v(flag)", "v(done)"])
    time_ns = table["time"] * 1e9
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), height_ratios=[3, 2])
    upper.plot(time_ns, table["v(rail)"] / 2, label="RAIL/2")
    upper.plot(time_ns, table["v(vref)"], label="VREF")
    upper.set_ylim(0.82, 0.88)
    upper.set_ylabel("V")
    upper.legend(loc="lower left")
    lower.plot(time_ns, table["v(flag)"], label="FLAG")
    lower.plot(time_ns, table["v(done)"], label="DONE")
    lower.set_ylabel("V")
    lower.set_xlabel("time (ns)")
    lower.legend(loc="center left")
    figure.suptitle("Slice bench at tt: reset, calibration and a rail ramp")
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    print(f"plot_slice: wrote {target}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
