# =============================================================================
# stress_post.py : largest terminal difference of the sampler's MOS
# =============================================================================
"""Worst voltage across any two terminals (bulk included) of any sampler MOS.

The devices and their terminals come from analog/sampler.sp. The bench's XSAMP
line in run.sp maps the sampler's ports to bench nets, and inner nets are read
as xsamp.NET. Every net of every MOS must be in sampler_stress.txt, else the
run fails. The figure is the worst difference over the supply, the net on VDDA.
"""

import sys
from itertools import combinations
from pathlib import Path

import numpy as np

from . import MeasureError
from .bench import main
from .netlist import logical_lines
from .waves import read_table

SAMPLER = Path(__file__).resolve().parents[2] / "analog" / "sampler.sp"
TERMINALS = ("drain", "gate", "source", "bulk")


def sampler_devices(path=None):
    """Ports of the sampler and its MOS as {name: (drain, gate, source, bulk)}."""
    path = path or SAMPLER
    ports, devices, inside = None, {}, False
    for line in logical_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == "sampler":
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX" and len(words) > 5 and "fet_" in words[5]:
            devices[words[0]] = tuple(words[1:5])
    if not ports or not devices:
        raise MeasureError(f"{path}: no sampler subcircuit with MOS devices")
    return ports, devices


def instance_nets(run_deck, instance, ports):
    """{port: bench net} from the instance line of the bench deck."""
    for line in logical_lines(run_deck):
        words = line.split()
        if words[0].lower() == instance.lower():
            nets = words[1:1 + len(ports)]
            if len(nets) != len(ports):
                break
            return dict(zip(ports, nets))
    raise MeasureError(f"{run_deck}: no complete {instance} line")


def node_wave(table, net, prefix, ports_to_nets):
    name = ports_to_nets.get(net, f"{prefix}.{net}").lower()
    if name in ("0", "gnd"):
        return np.zeros_like(table["time"])
    if name not in table:
        raise MeasureError(f"net {name} is not in the saved waves")
    return table[name]


def worst_stress(table, devices, ports_to_nets, prefix="xsamp"):
    """(volts, device, terminal pair, time) of the largest terminal difference."""
    worst = (-1.0, "", ("", ""), 0.0)
    for device, nets in devices.items():
        waves = [node_wave(table, net, prefix, ports_to_nets) for net in nets]
        for (first, second) in combinations(range(4), 2):
            difference = np.abs(waves[first] - waves[second])
            index = int(np.argmax(difference))
            if difference[index] > worst[0]:
                worst = (float(difference[index]), device,
                         (TERMINALS[first], TERMINALS[second]), float(table["time"][index]))
    return worst


def measure(folder):
    ports, devices = sampler_devices()
    ports_to_nets = instance_nets(folder / "run.sp", "XSAMP", ports)
    supply_net = ports_to_nets.get("VDDA")
    if not supply_net:
        raise MeasureError("the sampler has no VDDA port")
    table = read_table(folder / "sampler_stress.txt", ["time", supply_net])
    supply = float(np.median(table[supply_net.lower()]))
    if supply < 1.0:
        raise MeasureError(f"supply reads {supply:.3g} V")
    volts, device, pair, when = worst_stress(table, devices, ports_to_nets)
    notes = [f"note: worst {volts:.4f} V on {device}, {pair[0]} to {pair[1]},"
             f" at {when * 1e9:.2f} ns, supply {supply:.3f} V"]
    return {"stress_v": volts, "stress_over_supply_mv": 1000 * (volts - supply)}, notes


if __name__ == "__main__":
    sys.exit(main(measure))
