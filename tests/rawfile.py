import numpy as np


def write_raw(path, names, rows, plotname="Transient Analysis", flags="real", append=False):
    """A binary raw file as ngspice writes it; rows hold one point each, complex values as pairs."""
    header = ["Title: test", "Date: none", f"Plotname: {plotname}", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header += ["Binary:"]
    data = "\n".join(header).encode() + b"\n" + np.asarray(rows, dtype="<f8").tobytes()
    with open(path, "ab" if append else "wb") as handle:
        handle.write(data)
