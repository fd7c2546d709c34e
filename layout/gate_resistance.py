#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gate_resistance.py    gate resistance of the signal devices as drawn
# ----------------------------------------------------------------------------
"""Run from the project root: python3 layout/gate_resistance.py

Draws the core in memory, writes nothing, and prints each signal device's
gate resistance.
"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import allband_core  # noqa: E402
import devices as dev  # noqa: E402


def gate_drawings():
    """Drawn gates of the signal devices, {instance path in allband_core: [Gate, ...]}.

    A device drawn as several rows (M3 in two halves) has one Gate a row.
    """
    core = allband_core.draw(dev.new_library())
    return dict(sorted(core.gates.items()))


def parallel(values):
    return 1 / sum(1 / value for value in values)


def gate_resistance(drawings=None):
    """Gate resistance in ohms, {instance path in allband_core: ohms}.

    Paths name the instances as circuit/allband_core.spice and its blocks
    do, such as "xinv.xm3". Each figure holds the distributed poly of the
    fingers, the poly runs to the contacts and the licon and mcon cuts, as
    ``devices.gate_ohms`` gives them; the rows of a device are in parallel.
    """
    drawings = drawings or gate_drawings()
    return {path: parallel(dev.gate_ohms(gate) for gate in gates) for path, gates in drawings.items()}


def table(drawings=None):
    """One row a device: path, finger, L, nf, ends, runs, licons a row end, and the ohms by part."""
    drawings = drawings or gate_drawings()
    rows = []
    for path, gates in drawings.items():
        parts = [dev.gate_ohms(gate, parts=True) for gate in gates]
        first = gates[0]
        rows.append({
            "device":      path,
            "finger":      first.finger,
            "length":      first.length,
            "nf":          sum(gate.nf for gate in gates),
            "ends":        len(first.ends),
            "runs":        first.runs,
            "licons":      tuple(sum(gate.licons[index] for gate in gates) for index in range(len(first.ends))),
            "distributed": parallel(part[0] for part in parts),
            "with_runs":   parallel(part[1] for part in parts),
            "ohms":        parallel(part[2] for part in parts),
        })
    return rows


def main():
    print(f"{'device':12s} {'finger um':>9s} {'L um':>5s} {'nf':>3s} {'ends':>4s} {'runs um':>11s} "
          f"{'licons':>9s} {'poly ohm':>8s} {'+runs':>6s} {'total':>6s}")
    for row in table():
        runs = "/".join(f"{run:.2f}" for run in row["runs"])
        licons = "/".join(str(count) for count in row["licons"])
        print(f"{row['device']:12s} {row['finger']:9.3f} {row['length']:5.2f} {row['nf']:3d} {row['ends']:4d} "
              f"{runs:>11s} {licons:>9s} {row['distributed']:8.2f} {row['with_runs']:6.2f} {row['ohms']:6.2f}")


if __name__ == "__main__":
    main()
