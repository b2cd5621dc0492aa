"""Plot VOUT and the load current of the typical transient bench."""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from .table import column, read


def main(table, image):
    data = read(table)
    t = column(data, "time", table) * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    upper.plot(t, column(data, "v(vout)", table), color="tab:blue")
    upper.axhline(1.08, color="grey", linestyle=":")
    upper.axhline(1.32, color="grey", linestyle=":")
    upper.set_ylabel("VOUT (V)")
    lower.plot(t, column(data, "i(vload)", table) * 1e3, color="tab:red")
    lower.set_ylabel("load (mA)")
    lower.set_xlabel("time (us)")
    upper.set_title("gavrefless_ldo, extracted core, tt 1.8 V 27 C")
    figure.tight_layout()
    figure.savefig(image, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:3])
