"""Circuit of ota_mmzcc"""

from dataclasses import dataclass

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"

PORTS = [("VDD", "inout"), ("VSS", "inout"), ("INP", "in"), ("INN", "in"),
         ("OUT", "out"), ("IREF", "in")]


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    group: str
    role: str

    @property
    def kind(self):
        return "nfet" if self.model == NFET else "pfet"

    @property
    def nets(self):
        return {"D": self.drain, "G": self.gate, "S": self.source, "B": self.bulk}


# The devices of a group share finger width and L, so each mirror ratio is a ratio of
# finger counts. The pair's gates sit on G, which the servo MG holds so that the
# tail node S stays one nfet VGS above VSS at every corner.
DEVICES = (
    Device("MNR", NFET, "IREF", "IREF", "VSS", "VSS", "nbias", "reference diode"),
    Device("MNB", NFET, "PB", "IREF", "VSS", "VSS", "nbias", "mirror into the pfet bias diode"),
    Device("MPB", PFET, "PB", "PB", "VDD", "VDD", "pbias", "pfet bias diode"),
    Device("MT", PFET, "S", "PB", "VDD", "VDD", "pbias", "tail current source"),
    Device("MPG", PFET, "G", "PB", "VDD", "VDD", "pbias", "servo current source"),
    Device("MG", NFET, "G", "S", "VSS", "VSS", "servo", "servo holding S, drives the pair's gates"),
    Device("M1A", PFET, "X", "G", "S", "INP", "pair", "bulk-driven input, INP"),
    Device("M1B", PFET, "Y", "G", "S", "INN", "pair", "bulk-driven input, INN"),
    Device("M3", NFET, "Y", "Y", "VSS", "VSS", "load", "mirror diode"),
    Device("M4", NFET, "X", "Y", "VSS", "VSS", "load", "mirror output"),
    Device("MF", NFET, "Z", "Y", "VSS", "VSS", "load", "auxiliary nfet, feed-forward transconductor"),
    Device("MC", NFET, "Y", "X", "VSS", "VSS", "ppf", "cross-coupled nfet, partial positive feedback"),
    Device("MZ", PFET, "Z", "Z", "VDD", "VDD", "feedforward", "feed-forward pfet diode"),
    Device("MO", PFET, "OUT", "Z", "VDD", "VDD", "feedforward", "feed-forward mirror output"),
    Device("MPO", PFET, "OUT", "PB", "VDD", "VDD", "pbias", "output current source"),
    Device("M2", NFET, "OUT", "X", "VSS", "VSS", "output", "output common source"),
)

BY_NAME = {device.name: device for device in DEVICES}

GROUPS = tuple(dict.fromkeys(device.group for device in DEVICES))

# Cc: the top plate (met4) on X, the bottom plate (met3) on the low-impedance OUT, where
# its larger capacitance to the substrate does no harm
CC_TOP = "X"
CC_BOTTOM = "OUT"
