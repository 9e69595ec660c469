#------------------------------------------------------------------------------
# model.py   Model of errors and noise of rl_amp
#------------------------------------------------------------------------------

import dataclasses
import pathlib

import numpy as np
import skrf

from ladder import cascade, characterise, kit, record, topology, twoport
from ladder.passives import measure_passives
from ladder.twoport import (KELVIN, NoisyNodal, admittance_to_chain, chain_cascade,
                             chain_to_admittance, noise_factor)


class ModelError(RuntimeError):
    """Inputs that the model cannot use."""


#==============================================================================
# Model
#==============================================================================

@dataclasses.dataclass
class Result:
    frequency: np.ndarray
    s: np.ndarray            # [row, column, frequency]
    abcd: np.ndarray
    chain: np.ndarray        # chain noise correlation, V2/Hz, A2/Hz

    def noise_factor(self, source=50.0):
        return noise_factor(self.chain, source)


class Model:
    """rl_amp as ABCD matrices and noise correlation matrices at one corner.

    cells holds one characterised cell a tap, from g1/d1 to g4/d4, bias the
    rl_bias port admittances and noise, coils the line coil values.
    """

    def __init__(self, top, blocks, coils, passives, taps, bias, temperature):
        if len(taps) != 4:
            raise ModelError(f"{len(taps)} cell two-ports, the amplifier has 4 taps")
        self.frequency = taps[0].frequency
        for tap in list(taps[1:]) + [bias]:
            if tap.frequency.shape != self.frequency.shape or \
                    np.max(np.abs(tap.frequency - self.frequency)) > 1e3:
                raise ModelError("cell and bias characterisations are on different grids")
        self.omega = 2 * np.pi * self.frequency
        self.top, self.blocks = top, blocks
        self.coils = coils
        self.passives = passives
        self.taps = taps
        self.bias = bias
        self.temperature = temperature

    # End networks

    def end(self, name):
        """Admittance and noise correlation of one end network, reduced."""
        keep, names = topology.ENDS[name]
        stamps = []
        if name == "drain_back":
            feed = 1 / (cascade.FEED_R + 1j * self.omega * cascade.FEED_L)
            stamps.append(("branch", "vcc", "gnd", feed))
        for instance in names:
            device = self.top.device(instance)
            if device.model == "rl_coil":
                parameter = str(device.params.get("l", "")).strip("{}")
                if parameter not in self.coils:
                    raise ModelError(f"rl_amp {instance} has no line coil value")
                z, y = cascade.coil_parts(self.coils[parameter], self.omega)
                a, b = device.nodes[:2]
                stamps += [("branch", a, b, 1 / z), ("quiet", a, "gnd", y),
                           ("quiet", b, "gnd", y)]
            elif device.model == topology.BIAS:
                # rl_bias joins the two line ends, in run()
                ports = dict(zip(self.blocks[topology.BIAS].ports, device.nodes))
                expected = dict(zip(characterise.BIAS_PORTS, cascade.BIAS_NODES))
                if any(ports[port] != node for port, node in expected.items()):
                    raise ModelError(f"rl_amp {instance} joins its ports otherwise than "
                                     f"the bias ports assume")
            elif device.model in self.blocks:
                block = self.blocks[device.model]
                mapping = dict(zip(block.ports, device.nodes))
                for inner in block.devices.values():
                    nodes = [mapping.get(node, f"{instance}.{node}") for node in inner.nodes]
                    for a, b, y in cascade.device_stamps(inner, nodes, self.omega,
                                                         self.passives):
                        stamps.append(("branch", a, b, y))
            else:
                raise ModelError(f"rl_amp {instance} ({device.model}) is in no end network")

        nodes = sorted({node for _, a, b, _ in stamps for node in (a, b)} - {"gnd"})
        network = NoisyNodal(list(keep) + [node for node in nodes if node not in keep],
                             len(self.omega), self.temperature)
        for kind, a, b, value in stamps:
            if kind == "branch":
                network.add(a, b, value)
            elif kind == "quiet":
                network.add_quiet(a, b, value)
            else:
                network.add_noise(a, b, value)
        return network.reduce(keep)

    def run(self):
        """S-parameters, ABCD and chain noise between the 50 ohm ports."""
        y_in, c_in = self.end("input")
        bias = (np.moveaxis(self.bias.y, 0, -1), np.moveaxis(self.bias.noise, 0, -1))
        lines = cascade.line_ends(self.end("gate_end"), self.end("drain_back"), bias)
        y_out, c_out = self.end("output")
        taps = []
        for tap in self.taps:
            y = np.moveaxis(tap.y, 0, -1)
            taps.append((y, chain_to_admittance(y, np.moveaxis(tap.chain, 0, -1))))
        core = cascade.line_transfer(self.omega, self.coils, taps, lines, self.temperature)
        total = chain_cascade(chain_cascade(admittance_to_chain(y_in, c_in), core),
                              admittance_to_chain(y_out, c_out))
        return Result(self.frequency, twoport.abcd_to_s(total[0]), total[0], total[1])


#==============================================================================
# Model against the transistors at one corner
#==============================================================================

NOTCH_DB = -20.0


@dataclasses.dataclass
class Study:
    corner: str
    model: Result
    transistors: characterise.AmplifierRun
    noise_factor: np.ndarray       # transistors, .noise over the band
    taps: list
    bias: characterise.BiasPorts

    def band(self):
        return cascade.in_band(self.model.frequency)

    def figures(self):
        """Model figures, the transistors' beside them, and their differences."""
        f, band = self.model.frequency, self.band()
        model_s, transistor_s = self.model.s, self.transistors.s
        model_db, transistor_db = twoport.db(model_s[1, 0]), twoport.db(transistor_s[1, 0])
        shown = transistor_db > NOTCH_DB
        model_nf = 10 * np.log10(self.model.noise_factor()[band])
        transistor_nf = 10 * np.log10(self.noise_factor)
        point = int(np.argmin(np.abs(f[band] - cascade.NOISE_POINT)))
        figures = {f"model_{name}": value
                   for name, value in cascade.figures(f, model_s).items()}
        figures.update({
            "s21_mean_db": float(np.mean(transistor_db[band])),
            "s21_error_db": float(abs(np.mean(model_db[band]) - np.mean(transistor_db[band]))),
            "s21_fullband_error_db": float(np.max(np.abs(model_db - transistor_db)[shown])),
            "model_nf_8g_db": float(model_nf[point]),
            "nf_8g_db": float(transistor_nf[point]),
            "nf_error_db": float(np.max(np.abs(model_nf - transistor_nf))),
            "cell_current_ma": float(np.mean([tap.current for tap in self.taps]) * 1e3),
        })
        return figures


def study(corner, header, netlist_file, workdir, temperature, root=kit.ROOT):
    """Characterise every block at the corner, build the model, and simulate
    the whole amplifier through the same models and netlists."""
    workdir = pathlib.Path(workdir)
    transistors = characterise.simulate_amplifier(header, netlist_file, workdir, root)
    bias_point = transistors.bias
    taps = [characterise.characterise_at(header, netlist_file, cell, workdir, f"cell{number}")
            for number, cell in enumerate(bias_point.cells, 1)]
    bias = characterise.characterise_bias(header, netlist_file, bias_point, workdir)
    passives = measure_passives(corner, workdir, header)
    netlists = {name: netlist_file for name in topology.BLOCKS + (topology.BIAS,)}
    top, blocks = topology.read_top(root, netlists)
    coils = record.read_lines(pathlib.Path(root) / "top" / "rl_lines.spice")
    model = Model(top, blocks, coils, passives, taps, bias, temperature + KELVIN)
    result = model.run()
    band = result.frequency[cascade.in_band(result.frequency)]
    noise = characterise.simulate_noise(header, netlist_file, workdir, band, root)
    return Study(corner, result, transistors, noise, taps, bias)


#==============================================================================
# Files for the datasheet
#==============================================================================

def write_touchstone(result, path, comment):
    """Two-port Touchstone file of the model with its noise parameters."""
    network = skrf.Network(frequency=skrf.Frequency.from_f(result.frequency, unit="Hz"),
                           s=np.moveaxis(result.s, -1, 0), z0=50, comments=comment)
    network.noise = np.moveaxis(result.chain, -1, 0)
    network.noise_freq = network.frequency.copy()
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    network.write_touchstone(str(path.with_suffix("")), skrf_comment=False)
    return path


def write_curves(item, path):
    """Model and transistor curves over the grid, one row a point."""
    f = item.model.frequency
    columns = {"frequency_ghz": f / 1e9}
    for source, s in (("model", item.model.s), ("transistors", item.transistors.s)):
        for name, (row, column) in (("s11", (0, 0)), ("s21", (1, 0)), ("s22", (1, 1))):
            columns[f"{source}_{name}_db"] = twoport.db(s[row, column])
        columns[f"{source}_gd_ps"] = twoport.group_delay(f, s[1, 0]) * 1e12
        columns[f"{source}_mu"] = twoport.mu_factor(s)
    columns["model_nf_db"] = 10 * np.log10(item.model.noise_factor())
    transistor_nf = np.full(len(f), np.nan)
    transistor_nf[item.band()] = 10 * np.log10(item.noise_factor)
    columns["transistors_nf_db"] = transistor_nf
    names = list(columns)
    lines = [",".join(names)]
    for row in range(len(f)):
        lines.append(",".join(f"{columns[name][row]:.6g}" for name in names))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
