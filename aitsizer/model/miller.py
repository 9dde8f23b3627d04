"""Small-signal model of the plain two-stage Miller OTA"""

from aitsizer.model import mmzcc

# The same pair, mirror, output stage and Cc as ota_mmzcc, with no auxiliary branch,
# so the Miller zero stays in the right half-plane at about gm2 / Cc. The functions
# take the feed-forward flag of ota_mmzcc's, so a check runs either model alike.
PARAMETERS = {name: about for name, about in mmzcc.PARAMETERS.items() if name not in mmzcc.FEEDFORWARD}
NOMINAL = {name: value for name, value in mmzcc.NOMINAL.items() if name in PARAMETERS}


def _plain(feedforward):
    if feedforward:
        raise ValueError("the Miller OTA has no feed-forward path")


def build(feedforward=False, follower=False):
    _plain(feedforward)
    return mmzcc.build(feedforward=False, follower=follower, name="ota_miller")


def check_values(values, feedforward=False):
    _plain(feedforward)
    return mmzcc.check_values(values, feedforward=False)


def exact(values, feedforward=False):
    return build(feedforward).numeric(check_values(values, feedforward))


def loop(values, feedforward=False):
    return build(feedforward, follower=True).numeric(check_values(values, feedforward))


def closed_form(values, feedforward=False):
    _plain(feedforward)
    return mmzcc.closed_form(values, feedforward=False)


def compensation_zero(response, values, feedforward=False):
    _plain(feedforward)
    return mmzcc.compensation_zero(response, values, feedforward=False)


def cases():
    return {
        "nominal": (NOMINAL, False),
        # Cc four times larger: GBW falls by four and the Miller zero with it
        "large_cc": ({**NOMINAL, "cc": 3.6e-12, "cbot": 0.155e-12}, False),
    }
