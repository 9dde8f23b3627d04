"""Linear small-signal circuits in sympy"""

import cmath
import math
from dataclasses import dataclass, field

import sympy
from scipy.optimize import brentq

s = sympy.Symbol("s")

GROUND = "0"


class ModelError(ValueError):
    pass


@dataclass
class Element:
    """G (conductance), C (capacitance) or VCCS, in SPICE's node order: a VCCS draws
    value * (v(control) - v(control_minus)) out of node a and returns it at node b"""
    kind: str
    name: str
    a: str
    b: str
    value: object
    control: str = GROUND
    control_minus: str = GROUND


@dataclass
class Circuit:
    """Nodes driven by the input in the ratios of inputs; the response is
    scale * v(output) / v(input). By default INP takes +1 and INN -1, so the
    response is the differential gain v(OUT) / (v(INP) - v(INN))."""
    name: str
    elements: list = field(default_factory=list)
    output: str = "OUT"
    inputs: dict = field(default_factory=lambda: {"INP": 1, "INN": -1})
    scale: float = 0.5

    def g(self, name, a, b, value):
        self.elements.append(Element("G", name, a, b, value))

    def c(self, name, a, b, value):
        self.elements.append(Element("C", name, a, b, value))

    def vccs(self, name, a, b, control, control_minus, value):
        self.elements.append(Element("VCCS", name, a, b, value, control, control_minus))

    def nodes(self):
        found = []
        for element in self.elements:
            for node in (element.a, element.b, element.control, element.control_minus):
                if node not in found and node != GROUND and node not in self.inputs:
                    found.append(node)
        if self.output not in found:
            raise ModelError(f"{self.name}: no element reaches {self.output}")
        return found

    def equations(self):
        """Kirchhoff's current law at each node: the currents that leave it, summed"""
        voltages = {node: sympy.Symbol(f"v_{node}") for node in self.nodes()}
        voltages.update({node: sympy.Symbol(f"v_{node}") for node in self.inputs})
        voltages[GROUND] = 0
        leaving = {node: 0 for node in self.nodes()}
        for element in self.elements:
            if element.kind == "VCCS":
                current = element.value * (voltages[element.control] - voltages[element.control_minus])
                pairs = ((element.a, current), (element.b, -current))
            else:
                admittance = element.value * (s if element.kind == "C" else 1)
                current = admittance * (voltages[element.a] - voltages[element.b])
                pairs = ((element.a, current), (element.b, -current))
            for node, value in pairs:
                if node in leaving:
                    leaving[node] += value
        return {node: sympy.collect(sympy.expand(total), list(voltages.values())[:-1])
                for node, total in leaving.items()}

    def transfer(self, values=None):
        """N(s) and D(s) of v(OUT) over the input"""
        inputs = self.inputs
        nodes = self.nodes()
        index = {node: position for position, node in enumerate(nodes)}
        size = len(nodes)
        matrix = sympy.zeros(size, size)
        right = sympy.zeros(size, 1)

        def value_of(element):
            value = element.value
            return value.subs(values) if values is not None and isinstance(value, sympy.Expr) else value

        # stamp an admittance y from node a to node b, or a current into a row
        def admit(a, b, y):
            for node, other, sign in ((a, b, 1), (b, a, 1)):
                if node in index:
                    matrix[index[node], index[node]] += y
                    if other in index:
                        matrix[index[node], index[other]] -= y
                    elif other in inputs:
                        right[index[node]] += y * inputs[other]

        def inject(node, coefficient, control):
            # coefficient * v(control) flows into node
            if node not in index:
                return
            if control in index:
                matrix[index[node], index[control]] -= coefficient
            elif control in inputs:
                right[index[node]] += coefficient * inputs[control]

        for element in self.elements:
            value = value_of(element)
            if element.kind == "G":
                admit(element.a, element.b, value)
            elif element.kind == "C":
                admit(element.a, element.b, s * value)
            elif element.kind == "VCCS":
                for node, sign in ((element.a, -1), (element.b, 1)):
                    inject(node, sign * value, element.control)
                    inject(node, -sign * value, element.control_minus)
            else:
                raise ModelError(f"{element.name}: unknown element kind {element.kind}")

        # Cramer's rule for the output node keeps N and D polynomial
        denominator = matrix.det(method="berkowitz")
        replaced = matrix.copy()
        replaced[:, index[self.output]] = right
        numerator = replaced.det(method="berkowitz")
        return sympy.Poly(sympy.expand(numerator), s), sympy.Poly(sympy.expand(denominator), s)

    def numeric(self, values):
        """Transfer of the circuit at numeric values, with its exact roots"""
        exact = {symbol: sympy.Rational(repr(float(value))) for symbol, value in values.items()}
        numerator, denominator = self.transfer(exact)
        if denominator.is_zero or numerator.is_zero:
            raise ModelError(f"{self.name}: the transfer function is degenerate at these values")
        return Response.from_polynomials(numerator, denominator, self.scale)


def _roots(poly):
    if poly.degree() < 1:
        return []
    return [complex(root) for root in poly.nroots(n=30, maxsteps=200)]


@dataclass
class Response:
    """v(OUT) over the differential input, from its gain, poles and zeros in rad/s"""
    gain: float
    poles: list
    zeros: list

    @classmethod
    def from_polynomials(cls, numerator, denominator, scale):
        if denominator.eval(0) == 0:
            raise ModelError("the circuit has a pole at DC")
        gain = float(scale * numerator.eval(0) / denominator.eval(0))
        return cls(gain, _roots(denominator), _roots(numerator))

    def at(self, omega):
        value = complex(self.gain)
        for zero in self.zeros:
            value *= 1 - 1j * omega / zero
        for pole in self.poles:
            value /= 1 - 1j * omega / pole
        return value

    def phase_deg(self, omega):
        # sum of each factor's angle, so the phase stays continuous
        angle = 0.0 if self.gain > 0 else math.pi
        for zero in self.zeros:
            angle += cmath.phase(1 - 1j * omega / zero)
        for pole in self.poles:
            angle -= cmath.phase(1 - 1j * omega / pole)
        return math.degrees(angle)

    def gain_db(self):
        return 20 * math.log10(abs(self.gain))

    def unity_omega(self):
        def excess(log_omega):
            return math.log(abs(self.at(10 ** log_omega)))
        low, high = -3.0, 13.0
        if excess(low) <= 0:
            raise ModelError("the gain is below 1 at 1 mrad/s")
        if excess(high) >= 0:
            raise ModelError("the gain stays above 1 up to 1e13 rad/s")
        return 10 ** brentq(excess, low, high, xtol=1e-12)

    def gbw_hz(self):
        return self.unity_omega() / (2 * math.pi)

    def phase_margin_deg(self):
        return 180 + self.phase_deg(self.unity_omega())

    def summary(self):
        return {"gain_db": self.gain_db(), "gbw_hz": self.gbw_hz(), "pm_deg": self.phase_margin_deg(),
                "poles_hz": [pole / (2 * math.pi) for pole in self.poles],
                "zeros_hz": [zero / (2 * math.pi) for zero in self.zeros]}


def spice_netlist(circuit, values, title):
    """The circuit as R, C and G elements at numeric values. The first input node
    is driven by vin; each other input follows it through a unit resistor fed by a
    transconductance, so .pz sees one input."""
    first, *others = circuit.inputs
    if circuit.inputs[first] != 1:
        raise ModelError(f"{circuit.name}: the first input must take the ratio 1")
    lines = [f"* {title}", "* generated by python -m aitsizer model-check from the model's elements", "",
             f"vin {first} 0 dc 0 ac 1"]
    for node in others:
        lines.append(f"gin_{node} 0 {node} {first} 0 {circuit.inputs[node]:.12g}")
        lines.append(f"rin_{node} {node} 0 1")
    lines.append("")
    for element in circuit.elements:
        value = element.value
        if isinstance(value, sympy.Expr):
            value = value.subs(values)
        value = float(value)
        if element.kind == "G":
            if value <= 0:
                raise ModelError(f"{element.name}: conductance {value} is not positive")
            lines.append(f"r{element.name} {element.a} {element.b} {1 / value:.12g}")
        elif element.kind == "C":
            if value < 0:
                raise ModelError(f"{element.name}: capacitance {value} is negative")
            if value > 0:
                lines.append(f"c{element.name} {element.a} {element.b} {value:.12g}")
        else:
            lines.append(f"g{element.name} {element.a} {element.b} {element.control} "
                         f"{element.control_minus} {value:.12g}")
    return "\n".join(lines) + "\n"
