# =============================================================================
# wrdata.py                 reader for ngspice wrdata files
# =============================================================================

import numpy as np


class WrdataError(ValueError):
    pass


def read(path):
    """Columns of a file written with wr_singlescale and wr_vecnames.

    Returns the column names as written (lower case) and a 2-D array with a
    row for each sample. A complex vector appears as two columns of the same
    name, real part first.
    """
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise WrdataError(f"{path}: no header line of vector names")
        try:
            float(header[0])
        except ValueError:
            pass
        else:
            raise WrdataError(f"{path}: the first line holds numbers, set wr_vecnames")
        rows = [line.split() for line in handle if line.strip()]

    if not rows:
        raise WrdataError(f"{path}: no samples")
    if any(len(row) != len(header) for row in rows):
        raise WrdataError(f"{path}: a row does not match the {len(header)} names of the header")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise WrdataError(f"{path}: {error}") from None
    if not np.all(np.isfinite(data)):
        raise WrdataError(f"{path}: a sample is not a finite number")
    return [name.lower() for name in header], data


def base_name(name):
    """Net name of a column: v(xdut.clk) and clk both give clk."""
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def column(names, data, net):
    """The one column whose net is net, matched in full or as the last
    part of a hierarchical name."""
    net = net.lower()
    matches = [i for i, name in enumerate(names)
               if base_name(name) == net or base_name(name).endswith("." + net)]
    exact = [i for i in matches if base_name(names[i]) == net]
    if exact:
        matches = exact
    # wrdata all repeats the scale as a vector of its own
    if len(matches) > 1 and all(np.array_equal(data[:, i], data[:, matches[0]]) for i in matches):
        matches = matches[:1]
    if len(matches) != 1:
        found = "no" if not matches else "more than one"
        raise WrdataError(f"{found} column for {net} among {' '.join(names)}")
    return data[:, matches[0]]
