# ==============================================================================
# kick.py: decay of kicked node responses
# ==============================================================================
import math
import re
import sys

import numpy as np

from meas import MeasureError, wrdata
from meas.command import Parser, emit, run

BASELINE   = 0.2e-9
RESOLUTION = 1e-6


def decay_db(time, voltage, kick, after, window):
    """Fall in dB of a node's response to a kick at `kick`, `after` later.

    The response is taken about the node's mean level just before the kick,
    so a growing response reads negative. Benches write seven digits, so the
    residue is floored at RESOLUTION of the level or the peak.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if kick - BASELINE < time[0] or kick + after + window > time[-1]:
        raise MeasureError(f"run covers {time[0]:g} to {time[-1]:g} s, not the kick at {kick:g} s "
                           f"with its baseline and {after + window:g} s after it")

    before = (time >= kick - BASELINE) & (time < kick)
    early  = (time >= kick) & (time < kick + after)
    late   = (time >= kick + after) & (time <= kick + after + window)
    if before.sum() < 2 or early.sum() < 2 or late.sum() < 2:
        raise MeasureError(f"too few points around the kick at {kick:g} s")

    level = voltage[before].mean()
    response = voltage - level
    peak = np.abs(response[early]).max()
    if peak <= RESOLUTION * abs(level):
        raise MeasureError(f"no response to the kick at {kick:g} s")
    residue = max(np.abs(response[late]).max(), RESOLUTION * max(abs(level), peak))
    return 20 * math.log10(peak / residue)


def label(column):
    """Figure label of a probed node, e.g. v(xlna.xs1.nla) gives s1_nla."""
    node = re.sub(r"^v\((.*)\)$", r"\1", column.strip(), flags=re.IGNORECASE)
    node = re.sub(r"^xlna\.", "", node)
    node = re.sub(r"^xs(\d+)\.", r"s\1_", node)
    return re.sub(r"\W", "_", node)


def figures(time, columns, start, spacing, after, window, name):
    """Decay of each node, kicked in the order given, then the least of them."""
    if not columns:
        raise MeasureError("no kicked nodes")
    if spacing < after + window:
        raise MeasureError(f"kicks {spacing:g} s apart leave no room for {after + window:g} s of response")
    results = []
    for index, (column, voltage) in enumerate(columns):
        value = decay_db(time, voltage, start + index * spacing, after, window)
        results.append((f"decay_{label(column)}_db", value))
    worst = min(value for _, value in results)
    return results + [(name, worst)]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = Parser(prog="meas.kick", description="Decay of each kicked node's response, and the least of them.")
    parser.add_argument("--start", type=float, required=True, help="time of the first kick in s")
    parser.add_argument("--spacing", type=float, required=True, help="time between kicks in s")
    parser.add_argument("--after", type=float, required=True, help="delay after each kick in s")
    parser.add_argument("--window", type=float, required=True, help="span of the residue in s")
    parser.add_argument("--name", required=True, help="name of the least figure")
    parser.add_argument("file", metavar="FILE")
    parser.add_argument("nodes", nargs="+", metavar="NODE", help="columns in the order of their kicks")
    args = parser.parse_args(argv)

    table = wrdata.read(args.file)
    table.check_scale("time")
    columns = [(node, table.real(node)) for node in args.nodes]
    try:
        results = figures(table.scale, columns, args.start, args.spacing, args.after, args.window, args.name)
    except MeasureError as error:
        raise MeasureError(f"{args.file}: {error}") from None
    emit(results)


if __name__ == "__main__":
    sys.exit(run("meas.kick", main))
