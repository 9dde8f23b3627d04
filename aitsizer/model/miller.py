"""Small-signal model of the plain two-stage Miller OTA"""

from aitsizer.model import mmzcc

# The same pair, mirror, output stage and Cc as ota_mmzcc, with no auxiliary branch,
# so the Miller zero stays in the right half-plane at about gm2 / Cc
PARAMETERS = {name: about for name, about in mmzcc.PARAMETERS.items() if name not in mmzcc.FEEDFORWARD}
NOMINAL = {name: value for name, value in mmzcc.NOMINAL.items() if name in PARAMETERS}


def build(follower=False):
    return mmzcc.build(feedforward=False, follower=follower, name="ota_miller")


def check_values(values):
    return mmzcc.check_values(values, feedforward=False)


def exact(values):
    return build().numeric(check_values(values))


def loop(values):
    return build(follower=True).numeric(check_values(values))


def closed_form(values):
    return mmzcc.closed_form({**values, **{name: 0.0 for name in mmzcc.FEEDFORWARD}}, feedforward=False)


def compensation_zero(response, values, feedforward=False):
    estimate = closed_form(values).zeros[-1]
    return min(response.zeros, key=lambda zero: abs(zero - estimate) / abs(estimate))


def cases():
    return {
        "nominal": (NOMINAL, False),
        # Cc four times larger: GBW falls by four and the Miller zero with it
        "large_cc": ({**NOMINAL, "cc": 3.6e-12, "cbot": 0.155e-12}, False),
    }
