# ----------------------------------------------------------------------------
# blocks.py    block simulations that give the model its parameters
# ----------------------------------------------------------------------------
"""Each block is simulated alone, with its ports held at the amplifier's operating point.

From one AC run a port (that port at 1 V, the others at 0 V) come the block's admittance
Y[f, port, port] and, for each nonlinear device, its gate-source voltage per port volt.
From one AC run a device (a 1 A current across its channel, every port at 0 V) come the
port currents of that device's noise or distortion current and the gate-source voltages
that it raises inside the block. Noise needs only the noise grid; the transconductors'
runs cover the whole grid, for their products. A fixture holds each device alone at its bias: its drain
current noise comes from .noise, and its gm2 and gm3 from a DC sweep of the gate.
"""
import re
from dataclasses import dataclass, field

import numpy as np

from .. import MeasurementError
from .netlist import device_groups
from .spice import read_raw, run

GRID_HZ = np.arange(1, 2411) * 1e6
GRID_LINE = "lin 2410 1e6 2.41e9"
NOISE_GRID_HZ = np.arange(50, 1201, 10) * 1e6
NOISE_LINE = "lin 116 50e6 1.2e9"

SWEEP_VOLTS = 0.04
SWEEP_STEP = 0.002
FIT_ORDER = 5


@dataclass
class BlockSpec:
    """A block's elements in its own net names, and the model node of each port."""
    name: str
    elements: list
    ports: dict                                   # block net -> model node
    nonlinear: dict = field(default_factory=dict)  # device name -> gate net of its group
    ground: str = ""                              # a block net that is the bench's ground
    signal: str = ""                              # the voltage source that carries the input EMF


@dataclass
class BlockModel:
    name: str
    ports: list                 # model nodes
    sources: list               # source keys (device groups)
    admittance: np.ndarray      # (F, P, P), A into the block at each port per V at each port
    noise_norton: np.ndarray    # (Fn, P, K), A into the block at each port per A of each source
    noise: np.ndarray           # (Fn, K), A^2/Hz of each source
    norton: dict                # source of a device -> (F, P), as noise_norton on the whole grid
    gate_port: dict             # device -> (F, P), V of gate-source per V at each port
    gate_source: dict           # device -> {source of a device: (F,)}, V of gate-source per A
    taylor: dict                # device -> (k1, k2, k3), A/V, A/V^2, A/V^3
    device_source: dict         # device -> index of its own channel source
    signal: np.ndarray = None   # (F, P), A into the block at each port per V of input EMF


def deck_node(name):
    """A node name that ngspice takes at the top level of a deck."""
    if name == "0":
        return "0"
    return "n_" + re.sub(r"[^a-z0-9_]", "_", name.lower())


def _local(block, net, spec):
    if net in spec.ports:
        return deck_node(spec.ports[net])
    if spec.ground and net == spec.ground:
        return "0"
    return deck_node(f"{block}__{net}")


def _inline(spec):
    return "\n".join(element.line(element.name, [_local(spec.name, net, spec) for net in element.nodes])
                     for element in spec.elements)


def _branch(plot, source):
    for name in (f"i({source})", f"{source}#branch"):
        if name in plot:
            return plot[name]
    raise MeasurementError(f"no current of {source} in the raw file")


def _voltage(plot, node):
    if node == "0":
        return 0.0
    for name in (f"v({node})", node):
        if name in plot:
            return plot[name]
    raise MeasurementError(f"no voltage of {node} in the raw file")


def _bias(op, node):
    """Operating-point voltage of a deck node."""
    value = _voltage(op, node)
    return float(np.real(np.ravel(value)[0])) if np.ndim(value) else float(value)


def _nonlinear_groups(spec, groups, op):
    """{device: (group index, gate node, source node)} with the source set by the bias."""
    chosen = {}
    for device, gate in spec.nonlinear.items():
        matches = [index for index, group in enumerate(groups)
                   if group.control == gate and group.model.endswith("fet_01v8")]
        if len(matches) != 1:
            raise MeasurementError(f"{spec.name}: {len(matches)} device groups with gate {gate} for {device}")
        group = groups[matches[0]]
        first, second = (_local(spec.name, net, spec) for net in group.channel)
        low_first = _bias(op, first) <= _bias(op, second)
        nfet = "nfet" in group.model
        source = first if low_first == nfet else second
        chosen[device] = (matches[0], _local(spec.name, gate, spec), source)
    return chosen


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def characterize(folder, header, spec, voltages):
    """Simulate one block at the amplifier's operating point and return its BlockModel."""
    ports = list(spec.ports.items())
    others = [element.name for element in spec.elements if element.kind == "other"]
    if others:
        raise MeasurementError(f"{spec.name}: subcircuit calls {others} in a block; flatten them first")
    groups = device_groups(spec.elements, spec.name)
    lines = [f"* block {spec.name}", f".include {header}", _inline(spec)]
    for index, (_, node) in enumerate(ports):
        if node not in voltages:
            raise MeasurementError(f"{spec.name}: no operating point for {node}")
        lines.append(f"vport{index} {deck_node(node)} 0 dc {voltages[node]:.9g} ac 0")
    for index, group in enumerate(groups):
        first, second = (_local(spec.name, net, spec) for net in group.channel)
        lines.append(f"iinj{index} {first} {second} dc 0 ac 0")

    # Operating point first: it fixes each device's source terminal.
    op_lines = lines + [".control", "set filetype=binary", "op", f"write {spec.name}_op.raw all", ".endc", ".end"]
    run(folder, f"{spec.name}_op", "\n".join(op_lines) + "\n")
    op = read_raw(folder / f"{spec.name}_op.raw")[0][1]
    devices = _nonlinear_groups(spec, groups, op)

    probes = [f"vport{index}#branch" for index in range(len(ports))]
    probes += sorted({node for _, gate, source in devices.values() for node in (gate, source) if node != "0"})
    probe_list = " ".join(name if name.endswith("#branch") else f"v({name})" for name in probes)
    nonlinear = sorted({index for index, _, _ in devices.values()})
    runs = [("vport", index, GRID_LINE) for index in range(len(ports))]
    runs += [("iinj", index, GRID_LINE) for index in nonlinear]
    runs += [("iinj", index, NOISE_LINE) for index in range(len(groups))]
    if spec.signal:
        runs.append((spec.signal, "", GRID_LINE))
    control = [".control", "set filetype=binary", "set appendwrite", f"save {probe_list}", "op"]
    for prefix, index, grid in runs:
        control += [f"alter {prefix}{index} ac = 1", f"ac {grid}", f"write {spec.name}_ac.raw {probe_list}",
                    f"alter {prefix}{index} ac = 0"]
    control += [".endc", ".end"]
    raw = folder / f"{spec.name}_ac.raw"
    if raw.exists():
        raw.unlink()
    run(folder, f"{spec.name}_ac", "\n".join(lines + control) + "\n")
    plots = [plot for _, plot in read_raw(raw)]
    if len(plots) != len(runs):
        raise MeasurementError(f"{spec.name}: {len(plots)} AC plots for {len(runs)} runs")
    for plot, (_, _, grid) in zip(plots, runs):
        expected = GRID_HZ if grid == GRID_LINE else NOISE_GRID_HZ
        if plot["frequency"].size != expected.size or not np.allclose(plot["frequency"].real, expected):
            raise MeasurementError(f"{spec.name}: AC grid is not the model's")
    by_run = dict(zip(((prefix, index, grid) for prefix, index, grid in runs), plots))

    # Port currents into the block: the source current runs from its + node through it.
    def port_currents(plot):
        return np.stack([-_branch(plot, f"vport{row}") for row in range(len(ports))], axis=1)

    admittance = np.stack([port_currents(by_run["vport", column, GRID_LINE]) for column in range(len(ports))], axis=2)
    norton = {index: port_currents(by_run["iinj", index, GRID_LINE]) for index in nonlinear}
    noise_norton = np.empty((NOISE_GRID_HZ.size, len(ports), len(groups)), complex)
    for index in range(len(groups)):
        noise_norton[:, :, index] = port_currents(by_run["iinj", index, NOISE_LINE])
    signal = port_currents(by_run[spec.signal, "", GRID_LINE]) if spec.signal else None

    gate_port, gate_source = {}, {}
    for device, (_, gate, source) in devices.items():
        def gate_voltage(plot):
            return _voltage(plot, gate) - _voltage(plot, source) + np.zeros(GRID_HZ.size)
        gate_port[device] = np.stack([gate_voltage(by_run["vport", column, GRID_LINE])
                                      for column in range(len(ports))], axis=1)
        gate_source[device] = {index: gate_voltage(by_run["iinj", index, GRID_LINE]) for index in nonlinear}

    noise, taylor = _fixtures(folder, header, spec, groups, op, devices)
    return BlockModel(spec.name, [node for _, node in ports], [group.key for group in groups], admittance,
                      noise_norton, noise, norton, gate_port, gate_source, taylor,
                      {device: index for device, (index, _, _) in devices.items()}, signal)


# ----------------------------------------------------------------------------
# Device fixtures
# ----------------------------------------------------------------------------

def _fixtures(folder, header, spec, groups, op, devices):
    """Drain noise of every group on the noise grid, and the Taylor terms of the nonlinear ones."""
    if not groups:
        return np.empty((NOISE_GRID_HZ.size, 0)), {}
    lines = [f"* fixtures of block {spec.name}", f".include {header}"]
    gates = {}
    for index, group in enumerate(groups):
        nets = sorted({net for element in group.elements for net in element.nodes})
        held = {}
        for net in nets:
            node = _local(spec.name, net, spec)
            held[net] = f"f{index}_{node}"
            lines.append(f"vf{index}_{node} f{index}_{node} 0 dc {_bias(op, node):.9g}")
        meter_net = group.channel[0]
        for element in group.elements:
            nodes = [f"f{index}_meter" if net == meter_net else held[net] for net in element.nodes]
            lines.append(element.line(f"{element.name}_{index}", nodes))
        lines.append(f"vam{index} f{index}_meter {held[meter_net]} 0")
        lines.append(f"hout{index} hout{index} 0 vam{index} 1")
        gates[index] = (f"vf{index}_{_local(spec.name, group.control, spec)}" if group.control
                        else f"vf{index}_{_local(spec.name, meter_net, spec)}")
        # .noise needs an AC value on its input source; the output noise does not depend on it
        lines = [line + " ac 1" if line.startswith(gates[index] + " ") else line for line in lines]

    control = [".control", "set filetype=binary", "set appendwrite"]
    for index in range(len(groups)):
        control += [f"noise v(hout{index}) {gates[index]} {NOISE_LINE}", f"setplot noise{2 * index + 1}",
                    f"write {spec.name}_noise.raw onoise_spectrum"]
    for device, (index, _, _) in devices.items():
        bias = _bias(op, _local(spec.name, groups[index].control, spec))
        control += [f"dc {gates[index]} {bias - SWEEP_VOLTS:.9g} {bias + SWEEP_VOLTS:.9g} {SWEEP_STEP}",
                    f"write {spec.name}_sweep.raw vam{index}#branch"]
    control += [".endc", ".end"]
    for suffix in ("noise", "sweep"):
        path = folder / f"{spec.name}_{suffix}.raw"
        if path.exists():
            path.unlink()
    run(folder, f"{spec.name}_fixtures", "\n".join(lines + control) + "\n")

    noise_plots = [plot for _, plot in read_raw(folder / f"{spec.name}_noise.raw")] if groups else []
    if len(noise_plots) != len(groups):
        raise MeasurementError(f"{spec.name}: {len(noise_plots)} noise plots for {len(groups)} devices")
    noise = np.empty((NOISE_GRID_HZ.size, len(groups)))
    for index, plot in enumerate(noise_plots):
        spectrum = np.abs(plot["onoise_spectrum"])
        if spectrum.size != NOISE_GRID_HZ.size:
            raise MeasurementError(f"{spec.name}: noise grid is not the model's")
        noise[:, index] = spectrum ** 2

    taylor = {}
    if devices:
        sweeps = [plot for _, plot in read_raw(folder / f"{spec.name}_sweep.raw")]
        if len(sweeps) != len(devices):
            raise MeasurementError(f"{spec.name}: {len(sweeps)} sweeps for {len(devices)} devices")
        for (device, (index, _, _)), plot in zip(devices.items(), sweeps):
            gate_values = np.real(next(value for name, value in plot.items() if name != f"vam{index}#branch"
                                       and not name.startswith("i(")))
            current = -np.real(_branch(plot, f"vam{index}"))
            bias = _bias(op, _local(spec.name, groups[index].control, spec))
            coefficients = np.polynomial.polynomial.polyfit(gate_values - bias, current, FIT_ORDER)
            taylor[device] = tuple(float(value) for value in coefficients[1:4])
    return noise, taylor
