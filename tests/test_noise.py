import math
from pathlib import Path

import pytest

from gimtriode import gmid, noise, spice

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "gmid"

# 4kT at 27 C
FOUR_KT = 4 * 1.380649e-23 * 300.15


def parts(**changes):
    values = dict(temp=27.0, r_m2=5000.0, g1=46e-6, shifter=1e-16, followers=(4e-16, 8e-16), z_output=2e-22)
    values.update(changes)
    return noise.Parts(**values)


def test_each_term_by_hand():
    terms = noise.terms(parts())
    assert terms["load M2"] == pytest.approx(FOUR_KT * 5000)
    assert terms["M1 and M1'"] == pytest.approx(2 * FOUR_KT * 46e-6 * 5000 ** 2)
    # in1p and in1n shifters once each, the vref shifter under both conveyors twice over: 1 + 1 + 4
    assert terms["level shifters"] == pytest.approx((2 * 46e-6 * 5000) ** 2 * 6e-16)
    assert terms["X followers"] == pytest.approx(2 * (46e-6 * 5000) ** 2 * 12e-16)
    # a Z current into one output sees half of R_M2, four Z outputs
    assert terms["Z outputs"] == pytest.approx(4 * 2e-22 * 2500 ** 2)
    assert noise.density(parts()) == pytest.approx(math.sqrt(sum(terms.values())))


def test_load_alone_is_4ktr():
    quiet = parts(g1=1e-30, shifter=0.0, followers=(0.0, 0.0), z_output=0.0)
    assert noise.density(quiet) == pytest.approx(math.sqrt(FOUR_KT * 5000), rel=1e-6)
    assert noise.density(quiet) * 1e9 == pytest.approx(9.10, abs=0.01)


@pytest.mark.parametrize("changes, message", [
    ({"r_m2": 0.0}, "R_M2 must be a positive number"),
    ({"g1": math.nan}, "G1 must be a positive number"),
    ({"shifter": -1e-18}, "shifter noise must be a noise density"),
    ({"z_output": math.inf}, "Z output noise must be a noise density"),
    ({"followers": (1e-16,)}, "two followers"),
    ({"followers": (1e-16, None)}, "follower noise must be a noise density"),
    ({"temp": "hot"}, "temperature must be a number"),
])
def test_garbled_parts_fail(changes, message):
    with pytest.raises(ValueError, match=message):
        noise.terms(parts(**changes))


def test_table_noise_against_ngspice(tmp_path):
    # drain noise at 1 MHz of a device of the table's own width carrying 2 uA, by a second run at the table's Vds;
    # the kit bins its models by width, so a wider device carries another current at the same gate voltage
    table = gmid.load("nfet_01v8", "tt", 27, TABLES)
    bias = table.at_current(2.0, gmid.WIDTH, 2e-6, gmid.NOISE_VDS)
    deck = f"""drain noise of one device at the table's bias
vg g 0 dc {bias['vgs']:.6f} ac 1
vd d 0 {gmid.NOISE_VDS}
vl d dl 0
x1 dl g 0 0 sky130_fd_pr__nfet_01v8 w={gmid.WIDTH:g} l=2
hl nl 0 vl 1
.control
op
let id_ua = i(vl) * 1e6
print id_ua
noise v(nl) vg lin 1 1meg 1meg
setplot noise1
let sid_pa = onoise_spectrum * 1e12
print sid_pa
.endc
.end
"""
    simulated = spice.run(deck, tmp_path, "drain_noise", "tt", temp=27)
    assert simulated["id_ua"] == pytest.approx(2.0, rel=0.02)
    assert math.sqrt(table.noise(2.0, gmid.WIDTH, 2e-6)) * 1e12 == pytest.approx(simulated["sid_pa"], rel=0.05)
