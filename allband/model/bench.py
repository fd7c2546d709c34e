# ----------------------------------------------------------------------------
# bench.py    model command bench: parameters, noise, IIP3, cable load
# ----------------------------------------------------------------------------
"""Usage: python3 -m allband.model.bench, from the project root, run by signoff at one corner.

Reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the extracted blocks and core), works in
$SIGNOFF_DIR, prints "name = value" lines and exits non-zero when a simulation fails.
"""
import math
import os
import pathlib
import re
import resource
import sys
import time

import numpy as np

from .. import MeasurementError
from ..noise import average_noise_figure_db
from .blocks import GRID_HZ, NOISE_GRID_HZ, NOISE_LINE, BlockSpec, characterize
from .distortion import Distortion, cable_products, iip3_dbm
from .netlist import Element, capacitance_pairs, flatten, read_cells, read_elements
from .network import Network, noise_factor
from .spice import read_raw, run

ROOT = pathlib.Path(__file__).resolve().parents[2]
SOURCE_OHMS = 75.0
BAND = (50e6, 1.2e9)
TONE_SPACING_HZ = 1e6
IIP3_GRID_HZ = np.arange(50, 1201, 10) * 1e6

# Core instances that are blocks, and the gate net of each transconductor in them
BLOCKS = {"xinv": "allband_inv", "xcg": "allband_cg", "xcomb": "allband_comb", "xbias": "allband_bias",
          "xdecap": "allband_decap"}
TRANSCONDUCTORS = {"allband_cg": {"M1": "g1"}, "allband_inv": {"M3": "g3", "M4": "g4"},
                   "allband_comb": {"M5a": "g5", "M5b": "g5b", "M6": "b"}}

KIT_SPIRALS = ("sky130_fd_pr__ind_05_220", "sky130_fd_pr__ind_05_125", "sky130_fd_pr__ind_03_90")

# Loaded cable test: 6 MHz channels across the band at +15 dBmV each, the top of the
# per-channel input range in the DOCSIS 3.0 Physical Layer Specification, in its
# section on the electrical input to the cable modem.
CHANNEL_WIDTH_HZ = 6e6
CHANNEL_LOW_HZ = 54e6
CHANNEL_DBMV = 15.0


# ----------------------------------------------------------------------------
# Amplifier deck
# ----------------------------------------------------------------------------

def _resolve(path, skip):
    """A bench file with its includes expanded, less the schematic of the drawn core."""
    lines = []
    for line in (ROOT / path).read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            target = match.group(1).strip("\"'")
            if target not in skip:
                lines += _resolve(target, skip)
            continue
        if line.strip().lower() in (".end",):
            continue
        lines.append(line)
    return lines


def amplifier_circuit():
    return "\n".join(_resolve("benches/amplifier.spice", {"circuit/allband_core.spice"}))


def amplifier_deck(header, netlist, high_linearity, control):
    lines = ["* allband amplifier for the model", f".include {header}", f".include {netlist}", amplifier_circuit(),
             "vsig sig 0 dc 0 ac 1", "rsrc sig rfin 75 noisy=0", ".csparam mode_high = {vdd}", ".control",
             "set filetype=binary"]
    if high_linearity:
        lines.append("alter vmode dc = mode_high")
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def operating_point(folder, header, netlist, mode):
    deck = amplifier_deck(header, netlist, mode == "lg", ["op", f"write amplifier_{mode}_op.raw all"])
    run(folder, f"amplifier_{mode}_op", deck)
    values = read_raw(folder / f"amplifier_{mode}_op.raw")[0][1]
    voltages = {}
    for name, value in values.items():
        match = re.fullmatch(r"v\((.+)\)", name)
        node = match.group(1) if match else name
        if "#" not in node and not node.startswith("i("):
            voltages[node] = float(np.real(value[0]))
    voltages["0"] = 0.0
    return voltages


def transistor_noise_figure(folder, header, netlist, mode):
    deck = amplifier_deck(header, netlist, mode == "lg",
                          [f"noise v(rfout,vss_pin) vsig {NOISE_LINE}", "setplot noise1",
                           f"write amplifier_{mode}_noise.raw inoise_spectrum"])
    run(folder, f"amplifier_{mode}_noise", deck)
    plot = read_raw(folder / f"amplifier_{mode}_noise.raw")[0][1]
    return average_noise_figure_db(np.real(plot["frequency"]), np.abs(plot["inoise_spectrum"]), SOURCE_OHMS, BAND)


# ----------------------------------------------------------------------------
# Blocks of the amplifier
# ----------------------------------------------------------------------------

def kit_inductors():
    """The kit's spiral subcircuits, read from the inductor model file that the
    configuration includes."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasurementError("PDK_ROOT is not set, so the kit's spirals cannot be read")
    folder = pathlib.Path(pdk) / "sky130A/libs.ref/sky130_fd_pr/spice"
    cells = {}
    for name in KIT_SPIRALS:
        path = folder / f"{name}.model.spice"
        if not path.is_file():
            raise MeasurementError(f"no model file {path}")
        cells.update(read_cells(path.read_text()))
    return cells


def block_specs(cells, mode):
    """BlockSpecs of the drawn blocks, the core's own devices and wiring, the peaking
    inductors, the isolated wells and the board, with their ports as amplifier nodes."""
    core = cells.get("allband_core")
    if core is None:
        raise MeasurementError("the netlist has no allband_core")
    bench = read_elements("\n".join(_resolve("benches/core.spice", {"circuit/allband_core.spice"})))
    calls = {element.name: element for element in bench}
    core_call = calls["xcore"]
    if len(core_call.nodes) != len(core.ports):
        raise MeasurementError("allband_core's ports differ from its call in benches/core.spice")
    outside = dict(zip(core.ports, core_call.nodes))

    def node(core_net):
        return outside.get(core_net, f"xcore.{core_net}")

    schematic = read_cells((ROOT / "circuit/allband_core.spice").read_text())["allband_core"]
    wells_call = calls["xwells"]
    wells = read_cells((ROOT / "circuit/allband_wells.spice").read_text())["allband_wells"]
    peaking = read_cells((ROOT / "circuit/allband.spice").read_text())["allband_peaking"]
    peaking.elements = flatten(peaking, kit_inductors())

    core_nets = {net for element in core.elements for net in element.nodes} | set(core.ports)
    needed = set(wells_call.nodes)

    # wiring of the core that no block holds
    block_caps = {}
    for instance in schematic.elements:
        if instance.name in BLOCKS:
            cell = cells[BLOCKS[instance.name]]
            mapping = dict(zip(cell.ports, instance.nodes))

            def rename(net, mapping=mapping, instance=instance):
                if net in mapping:
                    return mapping[net]
                name = f"{instance.name}_{net}"
                return name if name in core_nets else None
            block_caps[instance.name] = capacitance_pairs(cell, rename)
    residual = capacitance_pairs(core, lambda net: net if not net.startswith("net_") else None)
    for pairs in block_caps.values():
        residual.subtract(pairs)
    wiring = []
    for (first, second), value in sorted(residual.items()):
        if abs(value) < 1e-18:
            continue
        wiring.append(Element(f"cwire{len(wiring)}", [first, second], "capacitor", f"{value:.6g}", value))
        needed |= {node(first), node(second)}

    specs = []
    for instance in schematic.elements:
        if instance.name not in BLOCKS:
            continue
        cell = cells[BLOCKS[instance.name]]
        ports = {port: node(net) for port, net in zip(cell.ports, instance.nodes)}
        internal = {net for element in cell.elements for net in element.nodes} - set(ports)
        for net in sorted(internal):
            if node(f"{instance.name}_{net}") in needed:
                ports[net] = node(f"{instance.name}_{net}")
        specs.append(BlockSpec(instance.name, cell.elements, ports, TRANSCONDUCTORS.get(cell.name, {})))

    # the core's own devices: found by their nets among the extracted elements
    own = []
    for device in schematic.elements:
        if device.name in BLOCKS:
            continue
        nets = set(device.nodes[:2])
        matches = [element for element in core.elements
                   if element.model.startswith(device.model) and set(element.nodes[:2]) == nets]
        if len(matches) != 1:
            raise MeasurementError(f"{len(matches)} extracted devices for {device.name} on {sorted(nets)}")
        own.append(matches[0])
    top = own + wiring
    specs.append(BlockSpec("top", top, {net: node(net) for element in top for net in element.nodes}))

    peaking_call = calls["xpeak"]
    specs.append(BlockSpec("peaking", peaking.elements, dict(zip(peaking.ports, peaking_call.nodes))))
    specs.append(BlockSpec("wells", wells.elements, dict(zip(wells.ports, wells_call.nodes))))

    board = read_elements("\n".join(_resolve("benches/board.spice", set())))
    board += read_elements((ROOT / "benches/amplifier.spice").read_text())
    board += [Element("vsig", ["sig", "0"], "source", "dc 0 ac 0"),
              Element("rsrc", ["sig", "rfin"], "resistor", f"{SOURCE_OHMS:g} noisy=0")]
    for element in board:
        if element.name == "vmode":
            element.parameters = "dc {vdd}" if mode == "lg" else "dc 0"
    shared = {port for spec in specs for port in spec.ports.values()}
    board_ports = {net: net for element in board for net in element.nodes if net in shared}
    specs.append(BlockSpec("board", board, board_ports, ground="0", signal="vsig"))
    return specs


# ----------------------------------------------------------------------------
# One mode
# ----------------------------------------------------------------------------

def model_mode(folder, header, netlist, cells, mode):
    voltages = operating_point(folder, header, netlist, mode)
    blocks = [characterize(folder, header, spec, voltages) for spec in block_specs(cells, mode)]
    network = Network(GRID_HZ, blocks)
    board = next(block for block in blocks if block.name == "board")
    signal = np.zeros((GRID_HZ.size, len(network.nodes)), complex)
    for row, node in enumerate(board.ports):
        signal[:, network.index[node]] -= board.signal[:, row]

    noise_rows = np.rint(NOISE_GRID_HZ / 1e6).astype(int) - 1
    factor = noise_factor(network, signal, "rfout", blocks, noise_rows, reference="vss_pin")
    voltages_ac = network.response(signal)
    s11 = 2 * voltages_ac[:, network.index["rfin"]] - 1
    s21 = 2 * (voltages_ac[:, network.index["rfout"]] - voltages_ac[:, network.index["vss_pin"]])

    gate, transfer, output = {}, {}, {}
    owner = {}
    for block in blocks:
        for device, source in block.device_source.items():
            owner[device] = (block, source)
    responses = {device: network.response(network.injection(block.name, source))
                 for device, (block, source) in owner.items()}
    for device, (block, source) in owner.items():
        gate[device] = np.einsum("fp,fp->f", block.gate_port[device], network.port_voltages(voltages_ac, block.name))
        output[device] = responses[device][:, network.index["rfout"]] - responses[device][:, network.index["vss_pin"]]
        transfer[device] = {}
        for other, (other_block, other_source) in owner.items():
            value = np.einsum("fp,fp->f", block.gate_port[device],
                              network.port_voltages(responses[other], block.name))
            if other_block.name == block.name:
                value = value + block.gate_source[device][other_source]
            transfer[device][other] = value
    signal_out = voltages_ac[:, network.index["rfout"]] - voltages_ac[:, network.index["vss_pin"]]
    taylor = {device: block.taylor[device] for device, (block, _) in owner.items()}
    distortion = Distortion(GRID_HZ, 1e6, gate, transfer, output, signal_out,
                            {device: terms[1] for device, terms in taylor.items()},
                            {device: terms[2] for device, terms in taylor.items()})
    iip3 = np.array([iip3_dbm(distortion, frequency, TONE_SPACING_HZ, SOURCE_OHMS) for frequency in IIP3_GRID_HZ])

    carriers = np.arange(CHANNEL_LOW_HZ + CHANNEL_WIDTH_HZ / 2, BAND[1], CHANNEL_WIDTH_HZ)
    volts_rms = 1e-3 * 10 ** (CHANNEL_DBMV / 20)
    emf = 2 * math.sqrt(2) * volts_rms
    second, third = cable_products(distortion, carriers, CHANNEL_LOW_HZ, CHANNEL_WIDTH_HZ, emf)
    channel_dbm = 10 * math.log10(volts_rms ** 2 / SOURCE_OHMS / 1e-3)
    return {"factor": factor, "s11": s11, "s21": s21, "iip3": iip3, "taylor": taylor, "carriers": carriers,
            "cso": second, "ctb": third, "channel_dbm": channel_dbm, "blocks": blocks, "network": network}


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def _print(name, value):
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def _write_table(path, result):
    rows = np.rint(NOISE_GRID_HZ / 1e6).astype(int) - 1
    iip3_rows = np.rint(IIP3_GRID_HZ / 1e6).astype(int) - 1
    if not np.array_equal(rows, iip3_rows):
        raise MeasurementError("the noise and IIP3 grids differ")
    with open(path, "w") as handle:
        handle.write("frequency_hz,s11_db,s21_db,nf_db,iip3_dbm\n")
        for position, row in enumerate(rows):
            handle.write(f"{GRID_HZ[row]:.6g},{20 * math.log10(abs(result['s11'][row])):.4f},"
                         f"{20 * math.log10(abs(result['s21'][row])):.4f},"
                         f"{10 * math.log10(result['factor'][position]):.4f},{result['iip3'][position]:.4f}\n")


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"error: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    start = time.process_time() + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        cells = read_cells(pathlib.Path(netlist).read_text())
        results = {}
        for mode in ("hg", "lg"):
            results[mode] = model_mode(folder, header, netlist, cells, mode)
            _write_table(folder / f"model_{mode}.csv", results[mode])
        transistor = transistor_noise_figure(folder, header, netlist, "hg")
        model_hg = 10 * math.log10(results["hg"]["factor"].mean())
        _print("nf_model_db", model_hg)
        _print("nf_transistor_db", transistor)
        _print("nf_error_db", abs(model_hg - transistor))
        _print("nf_model_lg_db", 10 * math.log10(results["lg"]["factor"].mean()))
        for mode, result in results.items():
            worst = int(np.argmin(result["iip3"]))
            middle = int(np.argmin(np.abs(IIP3_GRID_HZ - 500e6)))
            _print(f"iip3_{mode}_dbm", result["iip3"][worst])
            _print(f"iip3_{mode}_at_mhz", IIP3_GRID_HZ[worst] / 1e6)
            _print(f"iip3_{mode}_500_dbm", result["iip3"][middle])
            for name in ("cso", "ctb"):
                worst_channel = int(np.argmax(result[name]))
                _print(f"{name}_{mode}_dbc", result[name][worst_channel])
                _print(f"{name}_{mode}_at_mhz", result["carriers"][worst_channel] / 1e6)
            # Taylor terms of each drain current in its own VGS; a negative gm3 compresses
            for device, (k1, k2, k3) in sorted(result["taylor"].items()):
                sign = math.copysign(1.0, k1)
                name = device.lower()
                _print(f"gm_{name}_{mode}_ms", abs(k1) * 1e3)
                _print(f"gm2_{name}_{mode}_ma_per_v2", sign * k2 * 1e3)
                _print(f"gm3_{name}_{mode}_ma_per_v3", sign * k3 * 1e3)
        count = results["hg"]["carriers"].size
        _print("cable_channels", count)
        _print("cable_channel_dbm", results["hg"]["channel_dbm"])
        _print("cable_input_dbm", results["hg"]["channel_dbm"] + 10 * math.log10(count))
        _print("model_cpu_s", time.process_time() + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
