# ------------------------------------------------------------------------------
# kernels.py    Volterra kernels and IIP3 of one CG-CS half
# ------------------------------------------------------------------------------

import math
from collections import namedtuple
from dataclasses import dataclass, field

import numpy as np

from hokvane.volterra import ModelError
from hokvane.volterra.device import Taylor

RS          = 50.0          # source resistance of one half
ZOUT_HALF   = RS            # available power of one half
ZOUT_PORT   = RS / 2        # available power at the 50 ohm port, through the 1:2 balun
FREQUENCY_TOLERANCE = 1e-9  # relative, when a frequency is looked up

# Node voltages of one order: A at V0 (source of M1), B at V1 (drain of M1),
# K at the output GM. The gates of M2 and M3 follow V0 and V1 through the
# Cc-Rb coupling, T2 and T3, taken at the frequency that each kernel carries.
# X2 carries V1 to the gate of M2 through the shared VBCS node, which only
# common-mode (second-order) voltages move.
Node = namedtuple("Node", "a b k")
Admittances = namedtuple("Admittances", "y0 y1 yl t2 t3 x2", defaults=(0.0,))

# ------------------------------------------------------------------------------
# Linear network
# ------------------------------------------------------------------------------

@dataclass
class Network:
    """Admittances around the devices at each frequency, and the source resistances.

    values hold the differential response of the half and even_values its
    common-mode response, which second-order currents see behind a shorted source.
    """
    values: dict                   # frequency in Hz -> Admittances
    rs: float = RS                 # seen by first- and third-order currents
    even_source: float = 0.0       # seen by second-order currents
    even_values: dict = None       # frequency in Hz -> Admittances, common mode

    def at(self, frequency, even=False):
        table = self.even_values if even and self.even_values is not None else self.values
        if frequency < 0:
            return Admittances(*(np.conj(value) for value in self.at(-frequency, even)))
        for known, admittances in table.items():
            if abs(known - frequency) <= FREQUENCY_TOLERANCE * max(known, frequency, 1.0):
                return admittances
        mode = "common-mode " if table is self.even_values else ""
        raise ModelError(f"no {mode}network admittances at {frequency:.9g} Hz")


@dataclass
class Half:
    """One transconductor half: device coefficients and the network around them."""
    m1: Taylor                     # in V0 and VDS, gate and bulk held
    m2: Taylor                     # in VGS and VDS
    m3: Taylor                     # in VGS and VDS
    mp: Taylor                     # in VGS and VDS, gate held
    network: Network

# ------------------------------------------------------------------------------
# Kernels
# ------------------------------------------------------------------------------

@dataclass
class Kernels:
    half: Half
    cache: dict = field(default_factory=dict)

    # second-order voltages are common mode, and see that network behind a shorted source
    def network(self, frequency, order):
        even = order == 2 and self.half.network.even_source == 0
        return self.half.network.at(frequency, even)

    # controlling voltages of each device, from the node voltages of one order
    def controls(self, name, node, frequency, order):
        network = self.network(frequency, order)
        if name == "m1":
            return node.a, node.b - node.a
        if name == "m2":
            return network.t2 * node.a + network.x2 * node.b, node.k
        if name == "m3":
            return network.t3 * node.b, node.k
        return 0.0, node.k

    def devices(self):
        return {"m1": self.half.m1, "m2": self.half.m2, "m3": self.half.m3, "mp": self.half.mp}

    # CG stage: KCL at V0 and V1 for a current source i into the drain of M1
    def cg_matrix(self, frequency, source):
        network = self.half.network.at(frequency)
        m1 = self.half.m1
        a = m1[1, 0] - m1[0, 1]         # d i / d V0 with V1 held
        b = m1[0, 1]                    # d i / d V1 with V0 held
        ys = 1 / source
        return np.array([[network.y0 + ys - a, -b], [a, network.y1 + b]], dtype=complex), ys

    def output(self, frequency, order, a, b, currents):
        network = self.network(frequency, order)
        half = self.half
        conductance = network.yl + half.m2[0, 1] + half.m3[0, 1] + half.mp[0, 1]
        drive = (half.m2[1, 0] * (network.t2 * a + network.x2 * b)
                 + half.m3[1, 0] * network.t3 * b)
        return -(drive + currents["m2"] + currents["m3"] + currents["mp"]) / conductance

    def first(self, f1):
        key = (f1,)
        if key not in self.cache:
            matrix, ys = self.cg_matrix(f1, self.half.network.rs)
            a, b = np.linalg.solve(matrix, np.array([ys, 0.0], dtype=complex))
            zero = {"m2": 0.0, "m3": 0.0, "mp": 0.0}
            self.cache[key] = Node(a, b, self.output(f1, 1, a, b, zero))
        return self.cache[key]

    def second(self, f1, f2):
        key = tuple(sorted((f1, f2)))
        if key in self.cache:
            return self.cache[key]
        n1, n2 = self.first(f1), self.first(f2)
        currents = {}
        for name, device in self.devices().items():
            x1, y1 = self.controls(name, n1, f1, 1)
            x2, y2 = self.controls(name, n2, f2, 1)
            currents[name] = (device[2, 0] * x1 * x2 + device[1, 1] * (x1 * y2 + y1 * x2) / 2
                              + device[0, 2] * y1 * y2)

        total = f1 + f2
        source = self.half.network.even_source
        if source == 0:
            # a shorted source holds V0, and only V1 takes the current of M1
            network = self.network(total, 2)
            a = 0.0
            b = -currents["m1"] / (network.y1 + self.half.m1[0, 1])
        else:
            matrix, _ = self.cg_matrix(total, source)
            a, b = np.linalg.solve(matrix, np.array([currents["m1"], -currents["m1"]]))
        node = Node(a, b, self.output(total, 2, a, b, currents))
        self.cache[key] = node
        return node

    def third(self, f1, f2, f3):
        key = tuple(sorted((f1, f2, f3)))
        if key in self.cache:
            return self.cache[key]
        frequencies = (f1, f2, f3)
        firsts = [self.first(f) for f in frequencies]
        pairs = [(1, 2), (0, 2), (0, 1)]     # the second-order partner of each first order
        seconds = [self.second(frequencies[i], frequencies[j]) for i, j in pairs]

        currents = {}
        for name, device in self.devices().items():
            x, y = zip(*(self.controls(name, node, f, 1) for node, f in zip(firsts, frequencies)))
            x2, y2 = zip(*(self.controls(name, node, frequencies[i] + frequencies[j], 2)
                           for node, (i, j) in zip(seconds, pairs)))

            cubic = (device[3, 0] * x[0] * x[1] * x[2]
                     + device[2, 1] * (x[0] * x[1] * y[2] + x[0] * y[1] * x[2] + y[0] * x[1] * x[2]) / 3
                     + device[1, 2] * (x[0] * y[1] * y[2] + y[0] * x[1] * y[2] + y[0] * y[1] * x[2]) / 3
                     + device[0, 3] * y[0] * y[1] * y[2])
            mixed = (device[2, 0] * 2 * sum(x[i] * x2[i] for i in range(3)) / 3
                     + device[1, 1] * sum(x[i] * y2[i] + y[i] * x2[i] for i in range(3)) / 3
                     + device[0, 2] * 2 * sum(y[i] * y2[i] for i in range(3)) / 3)
            currents[name] = cubic + mixed

        total = sum(frequencies)
        matrix, _ = self.cg_matrix(total, self.half.network.rs)
        a, b = np.linalg.solve(matrix, np.array([currents["m1"], -currents["m1"]]))
        node = Node(a, b, self.output(total, 3, a, b, currents))
        self.cache[key] = node
        return node

# ------------------------------------------------------------------------------
# Intercept
# ------------------------------------------------------------------------------

def iip3_dbm(k1, k3, zout=ZOUT_PORT):
    """Input intercept as available power, |K1| / (6 Zout |K3|), in dBm."""
    if not (abs(k1) > 0 and abs(k3) > 0 and math.isfinite(abs(k1)) and math.isfinite(abs(k3))):
        raise ModelError(f"no intercept from K1 = {k1} and K3 = {k3}")
    return 10 * math.log10(abs(k1) / (6 * zout * abs(k3)) * 1e3)


def two_tone(half, tone1, tone2, zout=ZOUT_PORT):
    """IIP3 from the IM3 line on each side of two tones, as the two-tone bench reads it."""
    kernels = Kernels(half)
    lower = iip3_dbm(kernels.first(tone1).k, kernels.third(tone1, tone1, -tone2).k, zout)
    upper = iip3_dbm(kernels.first(tone2).k, kernels.third(tone2, tone2, -tone1).k, zout)
    return {"iip3_dbm": min(lower, upper), "iip3_lower_dbm": lower, "iip3_upper_dbm": upper,
            "kernels": kernels}
