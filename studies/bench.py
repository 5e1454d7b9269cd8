"""Runs a sign-off bench deck of benches/ outside signoff, at one corner of the specification, with the coil model."""

import re
from pathlib import Path

from gamlay.ngspice import corners, run

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
MODELS = ROOT / "models" / "inductor.lib"
LIMITS = ROOT / "signoff" / "rx60.limits.toml"


class BenchError(ValueError):
    pass


def run_bench(name, folder, corner="typical", replace=()):
    """Runs benches/NAME.spice in folder at corner, with each (old, new) of replace made in its text; returns
    the folder.

    The deck's own default supply is set to the corner's, as signoff sets it, because its .param line comes
    after the one that the runner writes and the last one wins.
    """
    title, _, body = (BENCHES / f"{name}.spice").read_text().partition("\n")
    vdd, temp = corners(LIMITS)[corner]
    body, count = re.subn(r"(?m)^(\.param vdd=)\S+", rf"\g<1>{vdd}", body)
    if count != 1:
        raise BenchError(f"{name}: {count} default supplies in the deck, expected 1")
    for old, new in replace:
        if old not in body:
            raise BenchError(f"{name}: {old!r} is not in the deck")
        body = body.replace(old, new)
    run(f"{title}\n.include {MODELS}\n{body}", folder, corner=corner, temp=temp, params={"vdd": vdd})
    return Path(folder)
