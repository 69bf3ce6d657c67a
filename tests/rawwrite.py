"""Write binary rawfiles laid out as ngspice writes them (checked against
tests/cases/ngspice_tran.bin, a file that ngspice-45 wrote)."""

import numpy as np

DATE = "Tue Dec 22 16:22:00  2026"
COMMAND = "ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970"


def ngspice_name(key):
    """Rawfile name of a key as rawfile.read returns it: out -> v(out)."""
    if key == "time" or key.startswith(("i(", "v(")):
        return key
    return f"v({key})"


def kind(name):
    if name == "time":
        return "time"
    return "current" if name.startswith("i(") else "voltage"


def header(names, points, title="* synthetic bench", date=DATE, command=COMMAND,
           plotname="Transient Analysis", flags="real", count=None):
    lines = [f"Title: {title}", f"Date: {date}", f"Command: {command}",
             f"Plotname: {plotname}", f"Flags: {flags}",
             f"No. Variables: {len(names) if count is None else count}",
             f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind(name)}" for index, name in enumerate(names)]
    return ("\n".join(lines) + "\nBinary:\n").encode("ascii")


def raw_bytes(vectors, **options):
    """vectors: name -> array, keys as rawfile.read returns them; time first."""
    keys = sorted(vectors, key=lambda k: k != "time")
    names = [ngspice_name(k) for k in keys]
    data = np.column_stack([np.asarray(vectors[k], dtype=float) for k in keys])
    return header(names, len(data), **options) + data.astype("<f8").tobytes()


def write_raw(path, vectors, **options):
    path.write_bytes(raw_bytes(vectors, **options))
    return path
