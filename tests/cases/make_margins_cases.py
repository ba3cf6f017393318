"""Writes margins_clean.dat, margins_garbled.dat and margins_four_edges.dat for tests/test_margins.py.

Run from this folder. The clean case holds five conversions, with M4A 50.5 mV and M3A1
49.5 mV above saturation at every edge, and an output that moves 2500 times the
summing-node difference."""

NAMES = ["v(x1.sn)", "v(x1.sp)", "v(outp)", "v(outn)",
         "@n.x1.xota.xm4a.nsg13_lv_nmos[vds]", "@n.x1.xota.xm4a.nsg13_lv_nmos[vdss]",
         "@n.x1.xota.xm3a1.nsg13_lv_nmos[vds]", "@n.x1.xota.xm3a1.nsg13_lv_nmos[vdss]", "v(samp)"]


def rows():
    # hold each conversion's values across the rising clock edge
    found = []
    for index in range(5):
        summing = (index + 1) * 1e-4
        output = -0.5 + 0.25 * index
        for half, clock in ((0, 0.0), (1, 1.0)):
            found.append([(2 * index + half) * 1e-9, 0.4 + summing / 2, 0.4 - summing / 2, 0.6 + output / 2,
                          0.6 - output / 2, 0.3, 0.2495, 0.3 - 0.001 * index, 0.2505 - 0.001 * index, clock])
    found.append([10e-9, 0.4, 0.4, 0.6, 0.6, 0.3, 0.2495, 0.3, 0.2505, 0.0])
    return found


def main():
    lines = [" time" + "".join(f" {name}" for name in NAMES)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows()]
    with open("margins_clean.dat", "w") as handle:
        handle.write("\n".join(lines) + "\n")

    # a value that ngspice cannot have meant, in the third row of data
    garbled = list(lines)
    garbled[4] = garbled[4].replace(garbled[4].split()[3], "nan(ind)", 1)
    with open("margins_garbled.dat", "w") as handle:
        handle.write("\n".join(garbled) + "\n")

    # four conversions where the deck takes five
    with open("margins_four_edges.dat", "w") as handle:
        handle.write("\n".join(lines[:9]) + "\n")


if __name__ == "__main__":
    main()
