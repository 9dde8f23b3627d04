"""Vectorised responses of the small-signal model"""

from functools import lru_cache

import numpy as np
import sympy

from aitsizer.model import mmzcc


@lru_cache(maxsize=None)
def _stamps(follower):
    """Element values as numpy functions of the parameters, with where each one lands"""
    circuit = mmzcc.build(feedforward=True, follower=follower)
    nodes = circuit.nodes()
    symbols = [mmzcc.SYMBOLS[name] for name in mmzcc.PARAMETERS]
    elements = [(element, sympy.lambdify(symbols, element.value, "numpy")) for element in circuit.elements]

    # infinite zeros come back as zero eigenvalues, so keep as many as the numerator's degree
    zeros = len(circuit.numeric(mmzcc.check_values(mmzcc.NOMINAL)).zeros)
    return circuit, nodes, elements, zeros


def _matrices(follower, arguments, shape):
    circuit, nodes, elements, zeros = _stamps(follower)
    index = {node: position for position, node in enumerate(nodes)}
    size = len(nodes)
    conductance = np.zeros(shape + (size, size))
    capacitance = np.zeros(shape + (size, size))
    drive = np.zeros(shape + (size,))
    drive_s = np.zeros(shape + (size,))
    inputs = circuit.inputs

    # stamp each element as Circuit.transfer does, with s kept apart
    for element, function in elements:
        value = np.broadcast_to(function(*arguments), shape)
        if element.kind in ("G", "C"):
            matrix, right = (conductance, drive) if element.kind == "G" else (capacitance, drive_s)
            for node, other in ((element.a, element.b), (element.b, element.a)):
                if node in index:
                    matrix[..., index[node], index[node]] += value
                    if other in index:
                        matrix[..., index[node], index[other]] -= value
                    elif other in inputs:
                        right[..., index[node]] += value * inputs[other]
        else:
            for node, sign in ((element.a, -1), (element.b, 1)):
                if node not in index:
                    continue
                for control, polarity in ((element.control, 1), (element.control_minus, -1)):
                    coefficient = sign * polarity * value
                    if control in index:
                        conductance[..., index[node], index[control]] -= coefficient
                    elif control in inputs:
                        drive[..., index[node]] += coefficient * inputs[control]
    return circuit, index, conductance, capacitance, drive, drive_s, zeros


def _inverse_roots(constant, linear, count):
    """Roots s of det(constant + s linear) = 0 from the eigenvalues mu of
    constant^-1 linear, as s = -1 / mu; the count largest mu are kept"""
    with np.errstate(all="ignore"):
        bad = ~np.all(np.isfinite(constant), axis=(-2, -1)) | ~np.all(np.isfinite(linear), axis=(-2, -1))
        bad |= np.abs(np.linalg.det(np.where(bad[..., None, None], np.eye(constant.shape[-1]), constant))) == 0
        constant = np.where(bad[..., None, None], np.eye(constant.shape[-1]), constant)
        linear = np.where(bad[..., None, None], 0.0, linear)
        mu = np.linalg.eigvals(np.linalg.solve(constant, linear))
        order = np.argsort(-np.abs(mu), axis=-1)[..., :count]
        roots = -1 / np.take_along_axis(mu, order, axis=-1)
    roots[bad] = np.nan
    return roots


class Responses:
    """Gain, poles and zeros of many circuits at once, in rad/s"""

    def __init__(self, gain, poles, zeros):
        self.gain, self.poles, self.zeros = gain, poles, zeros

    # a candidate without roots carries NaN poles and zeros, whose figures come out NaN
    def at(self, omega):
        omega = np.asarray(omega)[..., None]
        with np.errstate(invalid="ignore", divide="ignore"):
            value = np.prod(1 - 1j * omega / self.zeros, axis=-1) / np.prod(1 - 1j * omega / self.poles, axis=-1)
        return self.gain * value

    def phase_deg(self, omega):
        omega = np.asarray(omega)[..., None]
        angle = np.where(self.gain > 0, 0.0, np.pi)
        with np.errstate(invalid="ignore", divide="ignore"):
            angle = angle + np.sum(np.angle(1 - 1j * omega / self.zeros), axis=-1)
            angle = angle - np.sum(np.angle(1 - 1j * omega / self.poles), axis=-1)
        return np.degrees(angle)

    def gain_db(self):
        return 20 * np.log10(np.abs(self.gain))

    def unity_omega(self):
        """The highest frequency at which the gain is 1, by bisection on log omega"""
        low = np.full(np.shape(self.gain), -3.0)
        high = np.full(np.shape(self.gain), 13.0)
        for _ in range(48):
            middle = (low + high) / 2
            above = np.abs(self.at(10 ** middle)) > 1
            low = np.where(above, middle, low)
            high = np.where(above, high, middle)
        omega = 10 ** ((low + high) / 2)
        fails = (np.abs(self.at(10 ** -3.0)) <= 1) | (np.abs(self.at(10 ** 13.0)) >= 1)
        return np.where(fails, np.nan, omega)

    def gbw_hz(self):
        return self.unity_omega() / (2 * np.pi)

    def phase_margin_deg(self):
        """Phase margin; NaN where a pole lies in the right half-plane, where the
        margin read at the unity-gain frequency means nothing"""
        margin = 180 + self.phase_deg(self.unity_omega())
        unstable = np.any(np.real(self.poles) > 0, axis=-1)
        return np.where(unstable, np.nan, margin)


def _prepare(values, follower):
    arguments = [np.asarray(values[name], dtype=float) for name in mmzcc.PARAMETERS]
    shape = np.broadcast_shapes(*(argument.shape for argument in arguments))
    arguments = [np.broadcast_to(argument, shape) for argument in arguments]
    return shape, _matrices(follower, arguments, shape)


def _gain(circuit, index, conductance, drive):
    size = len(index)
    with np.errstate(all="ignore"):
        bad = ~np.all(np.isfinite(conductance), axis=(-2, -1)) | ~np.all(np.isfinite(drive), axis=-1)
        safe = np.where(bad[..., None, None], np.eye(size), conductance)
        bad |= np.abs(np.linalg.det(safe)) == 0
        safe = np.where(bad[..., None, None], np.eye(size), safe)
        gain = np.linalg.solve(safe, np.where(bad[..., None], 0.0, drive)[..., None])[..., index[circuit.output], 0]
    return np.where(bad, np.nan, circuit.scale * gain)


def dc_gain(values, follower=False):
    """DC gain alone at arrays of model values"""
    _, (circuit, index, conductance, _, drive, _, _) = _prepare(values, follower)
    return _gain(circuit, index, conductance, drive)


def respond(values, follower=False):
    """Responses at arrays of model values, keyed by the model's parameter names"""
    shape, (circuit, index, conductance, capacitance, drive, drive_s, zeros) = _prepare(values, follower)
    size = len(index)
    gain = _gain(circuit, index, conductance, drive)

    # zeros from the system matrix bordered by the drive and the output row
    bordered = np.zeros(shape + (size + 1, size + 1))
    bordered_s = np.zeros(shape + (size + 1, size + 1))
    bordered[..., :size, :size] = conductance
    bordered_s[..., :size, :size] = capacitance
    bordered[..., :size, size] = -drive
    bordered_s[..., :size, size] = -drive_s
    bordered[..., size, index[circuit.output]] = 1.0
    poles = _inverse_roots(conductance, capacitance, size)
    return Responses(gain, poles, _inverse_roots(bordered, bordered_s, zeros))
