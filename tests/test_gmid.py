import math
from pathlib import Path

import numpy
import pytest

from gimtriode import cli, gmid, kit, spice

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "gmid"

# gate step of the finite difference that gives gm at the terminals
STEP = 0.001


def agree(table, simulated, tolerance):
    for what, value in (("table", table), ("simulated", simulated)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"the {what} figure must be a positive number, got {value!r}")
    return abs(table / simulated - 1) <= tolerance


@pytest.mark.parametrize("table, simulated, expected", [
    (1.00999, 1.0, True), (1.01001, 1.0, False), (0.99001, 1.0, True), (0.98999, 1.0, False),
    (1.0, 1.00999, True), (1.0, 0.98999, False),
])
def test_comparison_limits(table, simulated, expected):
    assert agree(table, simulated, 0.01) is expected


@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, True, "1"])
def test_comparison_refuses_a_figure_that_is_no_positive_number(value):
    with pytest.raises(ValueError, match="positive number"):
        agree(value, 1.0, 0.01)


def operating_points(device, process, temp, points, folder):
    """ID and gm by .op at each (L, |Vgs|, |Vds|, |Vsb|) point, all in one run."""
    model = kit.device(device).model
    sign = -1 if kit.device(device).polarity == "p" else 1
    lines, prints = [f"{device} at table points"], []
    for index, (l, vgs, vds, vsb) in enumerate(points):
        lines += [f"vb{index} b{index} 0 {-sign * vsb:g}"]
        for name, gate in (("mid", vgs), ("up", vgs + STEP), ("down", vgs - STEP)):
            lines += [f"vg_{name}{index} g_{name}{index} 0 {sign * gate:g}",
                      f"vd_{name}{index} d_{name}{index} 0 {sign * vds:g}",
                      f"x_{name}{index} d_{name}{index} g_{name}{index} 0 b{index} {model} w={gmid.WIDTH:g} l={l:g}"]
        prints += [f"let id_op{index} = {-sign} * i(vd_mid{index})",
                   f"let gm_op{index} = {-sign} * (i(vd_up{index}) - i(vd_down{index})) / {2 * STEP:g}",
                   f"print id_op{index} gm_op{index}"]
    lines += [".control", "op", *prints, ".endc", ".end"]
    figures = spice.run("\n".join(lines) + "\n", folder, f"op_{device}", process, temp)
    return [(figures[f"id_op{index}"], figures[f"gm_op{index}"]) for index in range(len(points))]


def operating_point(device, process, temp, l, vgs, vds, vsb, folder):
    return operating_points(device, process, temp, [(l, vgs, vds, vsb)], folder)[0]


# device, process, temperature, L (um), |Vgs|, |Vds|, |Vsb| (V)
POINTS = [
    ("nfet_01v8", "tt", 27, 0.15, 1.8, 1.2, 0.2),
    ("pfet_01v8", "ss", -40, 1.0, 1.3, 0.6, 0.4),
    ("nfet_01v8_lvt", "ss", -40, 10.0, 1.1, 0.2, 0.6),
    ("nfet_01v8_lvt", "ff", 85, 0.5, 0.45, 0.9, 0.0),
]


@pytest.fixture(scope="module", params=POINTS, ids=lambda point: "-".join(str(part) for part in point))
def compared(request, tmp_path_factory):
    device, process, temp, l, vgs, vds, vsb = request.param
    table = gmid.load(device, process, temp, TABLES)
    simulated = operating_point(device, process, temp, l, vgs, vds, vsb, tmp_path_factory.mktemp("op"))
    return table, request.param[3:], simulated


def test_table_point_matches_op_within_1_percent(compared):
    table, (l, vgs, vds, vsb), (current, gm) = compared
    point = table.point(l, vgs, vds, vsb)
    assert agree(point["id"], current, 0.01), f"ID {point['id']:.5g} A in the table, {current:.5g} A by .op"
    assert agree(point["gm"], gm, 0.01), f"gm {point['gm']:.5g} S in the table, {gm:.5g} S by .op"


def test_comparison_fails_for_twice_the_table_figure(compared):
    table, (l, vgs, vds, vsb), (current, gm) = compared
    point = table.point(l, vgs, vds, vsb)
    assert not agree(2 * point["id"], current, 0.01)
    assert not agree(point["gm"] / 2, gm, 0.01)


def test_comparison_fails_for_gate_and_drain_swapped(compared):
    table, (l, vgs, vds, vsb), (current, gm) = compared
    swapped = table.point(l, vds, vgs, vsb)
    assert not agree(swapped["id"], current, 0.01)


def test_comparison_fails_for_the_body_moved(compared):
    table, (l, vgs, vds, vsb), (current, gm) = compared
    moved = 0.4 if vsb == 0 else 0.0
    assert not agree(table.point(l, vgs, vds, moved)["id"], current, 0.01)


def side_conductance(process, temp, l, halves, vs, vgs_low, vgs_high, folder):
    model = kit.device("nfet_01v8_lvt").model
    lines = ["nfet_01v8_lvt side at two gate voltages"]
    for name, vgs in (("low", vgs_low), ("high", vgs_high)):
        lines += [f"vg_{name} g_{name} 0 {vs + vgs:g}",
                  f"vd_{name} d_{name} 0 {vs + gmid.TRIODE_HALF:g}", f"vs_{name} s_{name} 0 {vs - gmid.TRIODE_HALF:g}"]
        lines += [f"x_{name}{n} d_{name} g_{name} s_{name} 0 {model} w={gmid.WIDTH:g} l={l:g}" for n in range(halves)]
    lines += [".control", "op",
              f"let g_low = -i(vd_low) / {2 * gmid.TRIODE_HALF:g}",
              f"let g_high = -i(vd_high) / {2 * gmid.TRIODE_HALF:g}",
              f"let beta = (g_high - g_low) / {vgs_high - vgs_low:g}",
              f"let vt = {vgs_low:g} - g_low / beta",
              "print beta vt", ".endc", ".end"]
    figures = spice.run("\n".join(lines) + "\n", folder, "side", process, temp)
    return figures["beta"], figures["vt"]


# the quad's gate range of VC1 = 1.45 V with 0.15 V of in2, at the source (VCM) and at the drain end
TRIODE = [("tt", 27, 0.35), ("ss", -40, 0.50), ("ff", -40, 0.35)]


@pytest.fixture(scope="module", params=TRIODE, ids=lambda case: "-".join(str(part) for part in case))
def side(request, tmp_path_factory):
    process, temp, vs = request.param
    table = gmid.load("nfet_01v8_lvt", process, temp, TABLES)
    simulated = side_conductance(process, temp, 10.0, 2, vs, 1.30 - vs, 1.60 - vs, tmp_path_factory.mktemp("side"))
    return table, vs, simulated


def test_triode_beta_and_vt_match_ngspice_within_5_percent(side):
    table, vs, (beta, vt) = side
    found = table.triode(10.0, 2 * gmid.WIDTH, vs, 1.30 - vs, 1.60 - vs)
    assert agree(found.beta, beta, 0.05), f"beta {found.beta * 1e6:.2f} uA/V2 in the table, {beta * 1e6:.2f} by ngspice"
    assert agree(found.vt, vt, 0.05), f"VT {found.vt * 1e3:.1f} mV in the table, {vt * 1e3:.1f} mV by ngspice"


def test_triode_comparison_fails_for_half_the_width(side):
    table, vs, (beta, vt) = side
    assert not agree(table.triode(10.0, gmid.WIDTH, vs, 1.30 - vs, 1.60 - vs).beta, beta, 0.05)


def test_triode_comparison_fails_without_the_body_effect(side):
    table, vs, (beta, vt) = side
    assert not agree(table.triode(10.0, 2 * gmid.WIDTH, 0.0, 1.30 - vs, 1.60 - vs).vt, vt, 0.05)


GM_IDS = (5.0, 12.0, 20.0)


@pytest.fixture(scope="module")
def gm_id_points(tmp_path_factory):
    """The look-up at each gm/ID and ngspice's ID and gm at its gate voltage, from one run."""
    table = gmid.load("nfet_01v8_lvt", "tt", 27, TABLES)
    found = [table.at_gm_id(gm_id, 1.0, 0.9, 0.0) for gm_id in GM_IDS]
    simulated = operating_points("nfet_01v8_lvt", "tt", 27, [(1.0, point.vgs, 0.9, 0.0) for point in found],
                                 tmp_path_factory.mktemp("gm_id"))
    return dict(zip(GM_IDS, zip(found, simulated)))


@pytest.mark.parametrize("gm_id", GM_IDS)
def test_gm_id_look_up_matches_op_at_its_gate_voltage(gm_id_points, gm_id):
    found, (current, gm) = gm_id_points[gm_id]
    assert agree(found.id_w * gmid.WIDTH, current, 0.02), f"ID/W {found.id_w:.4g} A/um against {current / 4:.4g}"
    assert agree(gm_id, gm / current, 0.02), f"gm/ID {gm / current:.4g} /V by .op at Vgs = {found.vgs:.4f} V"


def test_cgg_holds_the_overlap_capacitance(tmp_path):
    table = gmid.load("pfet_01v8", "tt", 27, TABLES)
    model = kit.device("pfet_01v8").model
    deck = (f"pfet_01v8 gate capacitance\nvg g 0 -0.9 ac 1\nvd d 0 -0.9\nvb b 0 0.2\n"
            f"x1 d g 0 b {model} w={gmid.WIDTH:g} l=1\n"
            f".control\nac lin 1 1e6 1e6\nlet cgg_ac = -imag(i(vg)) / (2 * pi * 1e6)\nprint cgg_ac\n.endc\n.end\n")
    simulated = spice.run(deck, tmp_path, "cgg", "tt", 27)["cgg_ac"]
    assert agree(table.point(1.0, 0.9, 0.9, 0.2)["cgg"], simulated, 0.01)


def test_tables_cover_every_device_process_and_temperature():
    for device in gmid.DEVICES:
        for process in kit.PROCESSES:
            for temp in gmid.TEMPERATURES:
                table = gmid.load(device, process, temp, TABLES)
                assert table.lengths[0] == kit.device(device).l_min
                assert table.lengths[-1] == 16.0
                assert (table.vgs[-1], table.vds[-1], table.vsb[-1]) == (1.8, 1.8, 1.0)
                assert table.drain_noise.shape == (len(table.lengths), len(table.vgs))
                assert (table.drain_noise[:, -1] > 0).all()


def test_summary_holds_a_row_for_each_corner():
    tables = [gmid.load("nfet_01v8", process, temp, TABLES) for process in kit.PROCESSES for temp in gmid.TEMPERATURES]
    lines = gmid.summary(tables).splitlines()
    assert lines[0].startswith("nfet_01v8 at gm/ID = 10 /V, L = 1 um")
    assert len(lines) == 2 + len(tables)
    assert lines[2].split()[:2] == ["tt,", "-40"]


def synthetic(vsb=(0.0, 0.5, 1.0), lengths=(0.15, 1.0), floor=0.0):
    vgs = numpy.round(numpy.arange(0, 1.81, 0.05), 9)
    vds = numpy.round(numpy.arange(0, 1.81, 0.3), 9)
    shape = (len(lengths), len(vsb), len(vgs), len(vds))
    # a smooth channel: exponential below 0.5 V, square law above, and a drain that saturates; a floor holds
    # the current flat at its leakage up to that gate voltage
    overdrive = numpy.log1p(numpy.exp((vgs - 0.5) / 0.08)) * 0.08
    current = 1e-4 * overdrive ** 2 + 1e-12
    current = numpy.where(vgs <= floor, current[vgs <= floor].max(initial=0.0), current)
    gm = 2e-4 * overdrive / (1 + numpy.exp(-(vgs - 0.5) / 0.08))
    drain = numpy.tanh(vds / 0.2)
    values = {
        "id": numpy.broadcast_to(current[:, None] * drain, shape),
        "gm": numpy.broadcast_to(gm[:, None] * drain, shape),
        "gds": numpy.broadcast_to(current[:, None] * 0.05 + 1e-12, shape),
        "gmb": numpy.broadcast_to(gm[:, None] * 0.2 * drain, shape),
        "cgg": numpy.full(shape, 1e-14),
        "vt": numpy.full(shape, 0.5),
    }
    triode = numpy.broadcast_to(2e-4 * numpy.maximum(vgs - 0.5, 0), shape[:3])
    # drain noise rising with the gate, and twice as large at the second length
    noise = numpy.outer(numpy.arange(1, len(lengths) + 1), 1e-24 + 1e-22 * overdrive)
    return gmid.Table("nfet_01v8", "tt", 27.0, gmid.WIDTH, numpy.array(lengths), numpy.array(vsb), vgs, vds,
                      {name: numpy.array(value, dtype=numpy.float32) for name, value in values.items()},
                      numpy.array(triode, dtype=numpy.float32), numpy.array(noise, dtype=numpy.float32))


def test_saved_table_loads_back(tmp_path):
    path = synthetic().save(tmp_path, None)
    assert path.name == "nfet_01v8_tt_27.npz"
    table = gmid.load("nfet_01v8", "tt", 27, tmp_path)
    assert table.point(1.0, 0.8, 0.6, 0.5) == pytest.approx(synthetic().point(1.0, 0.8, 0.6, 0.5))
    assert numpy.array_equal(table.drain_noise, synthetic().drain_noise)
    with numpy.load(path) as data:
        assert str(data["note"]) == "generated by gimtriode tables (gimtriode/gmid.py)"


def test_saved_table_carries_the_digest_of_its_inputs(tmp_path):
    digest = "0" * 63 + "1"
    synthetic().save(tmp_path, digest)
    assert gmid.load("nfet_01v8", "tt", 27, tmp_path).inputs == digest
    synthetic().save(tmp_path, None)
    assert gmid.load("nfet_01v8", "tt", 27, tmp_path).inputs is None


@pytest.mark.parametrize("stop", [KeyboardInterrupt, OSError])
def test_save_stopped_halfway_leaves_the_earlier_table_whole(tmp_path, monkeypatch, stop):
    path = synthetic().save(tmp_path, "earlier")
    before = path.read_bytes()

    def halfway(stream, **arrays):
        stream.write(b"PK half a table")
        raise stop()
    monkeypatch.setattr(gmid.numpy, "savez_compressed", halfway)
    with pytest.raises(stop):
        synthetic().save(tmp_path, "later")
    assert path.read_bytes() == before
    assert sorted(item.name for item in tmp_path.iterdir()) == [path.name]


LIBRARY = """* a model library of two sections
.lib tt
.include "tt/models.spice"
.param corner_factor=1
.endl tt
.lib ss
.include 'ss/models.spice'
.endl ss
"""


@pytest.fixture
def small_kit(tmp_path, monkeypatch):
    """A model library of two sections, with a nested include, in place of the kit's."""
    folder = tmp_path / "kit"
    (folder / "tt").mkdir(parents=True)
    (folder / "ss").mkdir()
    (folder / "models.lib").write_text(LIBRARY)
    (folder / "tt" / "models.spice").write_text(".include ../shared.spice\n.param tt_only=1\n")
    (folder / "ss" / "models.spice").write_text(".include ../shared.spice\n.param ss_only=1\n")
    (folder / "shared.spice").write_text(".param vth_shift=0.000\n")
    monkeypatch.setattr(spice, "lib_line", lambda process, mismatch=False: f".lib {folder / 'models.lib'} {process}")
    return folder


def test_input_digest_follows_a_model_file_that_the_section_includes(small_kit):
    digest = gmid.inputs("nfet_01v8", "tt", 27)
    assert gmid.inputs("nfet_01v8", "tt", 27) == digest
    (small_kit / "shared.spice").write_text(".param vth_shift=0.001\n")
    changed = gmid.inputs("nfet_01v8", "tt", 27)
    assert changed != digest
    (small_kit / "ss" / "models.spice").write_text(".include ../shared.spice\n.param ss_only=2\n")
    assert gmid.inputs("nfet_01v8", "tt", 27) == changed


def test_input_digest_refuses_a_model_file_that_is_missing(small_kit):
    (small_kit / "shared.spice").unlink()
    with pytest.raises(spice.SpiceError, match=r"tt/models.spice in .*models.lib tt in the deck: .*shared.spice "
                                               r"cannot be read"):
        gmid.inputs("nfet_01v8", "tt", 27)


def test_point_interpolates_between_grid_points():
    table = synthetic()
    low, high = table.point(1.0, 0.80, 0.6, 0.0)["id"], table.point(1.0, 0.85, 0.6, 0.0)["id"]
    assert table.point(1.0, 0.825, 0.6, 0.0)["id"] == pytest.approx((low + high) / 2, rel=1e-6)


@pytest.mark.parametrize("vsb, fails", [(1.0, False), (1.0 + 1e-6, True), (0.0, False), (-1e-6, True)])
def test_vsb_limits(vsb, fails):
    table = synthetic()
    if fails:
        with pytest.raises(gmid.GmidError, match=r"Vsb = .* is outside the nfet_01v8 table at tt, 27 C"):
            table.point(1.0, 0.8, 0.6, vsb)
    else:
        table.point(1.0, 0.8, 0.6, vsb)


@pytest.mark.parametrize("vds, fails", [(1.8, False), (1.8 + 1e-6, True), (0.0, False), (-1e-6, True)])
def test_vds_limits(vds, fails):
    table = synthetic()
    if fails:
        with pytest.raises(gmid.GmidError, match="Vds = .* is outside"):
            table.point(1.0, 0.8, vds, 0.0)
    else:
        table.point(1.0, 0.8, vds, 0.0)


@pytest.mark.parametrize("vgs, fails", [(1.8, False), (1.8 + 1e-6, True), (0.0, False), (-1e-6, True)])
def test_vgs_limits(vgs, fails):
    table = synthetic()
    if fails:
        with pytest.raises(gmid.GmidError, match="Vgs = .* is outside"):
            table.point(1.0, vgs, 0.6, 0.0)
    else:
        table.point(1.0, vgs, 0.6, 0.0)


@pytest.mark.parametrize("l", [0.5, 1.001, 12.0, 0.1])
def test_length_off_the_table(l):
    with pytest.raises(gmid.GmidError, match=r"is not a length of the nfet_01v8 table .* which has 0.15, 1 um"):
        synthetic().point(l, 0.8, 0.6, 0.0)


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "0.8", True])
def test_bias_that_is_not_a_number(value):
    with pytest.raises(gmid.GmidError, match="finite number"):
        synthetic().point(1.0, value, 0.6, 0.0)


def test_gm_id_limits_are_the_ends_of_the_branch():
    table = synthetic()
    curves = table.curves(1.0, 0.6, 0.0)
    ratio = curves["gm"] / curves["id"]
    peak, bottom = float(ratio.max()), float(ratio[-1])
    assert table.at_gm_id(peak, 1.0, 0.6, 0.0).vgs == pytest.approx(table.vgs[numpy.argmax(ratio)])
    assert table.at_gm_id(bottom, 1.0, 0.6, 0.0).vgs == pytest.approx(1.8)
    for outside in (peak * 1.001, bottom * 0.999):
        with pytest.raises(gmid.GmidError, match="gm/ID = .* /V is outside the nfet_01v8 table"):
            table.at_gm_id(outside, 1.0, 0.6, 0.0)


def test_gm_id_look_up_at_a_grid_point_returns_its_figures():
    table = synthetic()
    curves = table.curves(1.0, 0.6, 0.5)
    g = 20
    found = table.at_gm_id(float(curves["gm"][g] / curves["id"][g]), 1.0, 0.6, 0.5)
    point = table.point(1.0, float(table.vgs[g]), 0.6, 0.5)
    assert found.vgs == pytest.approx(table.vgs[g])
    assert found.id_w == pytest.approx(point["id"] / gmid.WIDTH, rel=1e-6)
    assert found.gm_gds == pytest.approx(point["gm"] / point["gds"], rel=1e-6)
    assert found.ft == pytest.approx(point["gm"] / (2 * math.pi * point["cgg"]), rel=1e-6)
    assert found.cgg_w == pytest.approx(1e-14 / gmid.WIDTH, rel=1e-6)


def test_gm_id_look_up_between_grid_points_stays_between_them():
    table = synthetic()
    curves = table.curves(1.0, 0.6, 0.5)
    ratio = curves["gm"] / curves["id"]
    g = 20
    found = table.at_gm_id(float(ratio[g] + ratio[g - 1]) / 2, 1.0, 0.6, 0.5)
    assert table.vgs[g - 1] < found.vgs < table.vgs[g]
    assert curves["id"][g - 1] < found.id_w * gmid.WIDTH < curves["id"][g]


def test_gm_id_at_zero_drain_voltage_has_no_figure():
    with pytest.raises(gmid.GmidError, match="carries no drain current, so it has no gm/ID"):
        synthetic().at_gm_id(10.0, 1.0, 0.0, 0.0)


@pytest.mark.parametrize("values, expected", [([1.0, 4.0, 2.0], 1), ([4.0, 1.0, 2.0], 0), ([2.0, 1.0, 4.0], 2),
                                              ([math.nan, 2.0, 3.0], 2), ([math.nan, 3.0, 2.0], 1)])
def test_greatest_picks_the_largest_in_either_order(values, expected):
    assert gmid.greatest(numpy.array(values)) == expected


def test_greatest_of_nothing_fails():
    with pytest.raises(gmid.GmidError, match="no finite value"):
        gmid.greatest(numpy.array([math.nan, math.nan]))


@pytest.mark.parametrize("ratio, expected", [([30.0, 20.0, 10.0, 20.0, 5.0], 2), ([30.0, 25.0, 20.0, 15.0, 5.0], 3)])
def test_crossing_is_the_first_after_the_peak(ratio, expected):
    assert gmid.crossing(numpy.array(ratio), 15.0, 0) == expected


def test_crossing_stops_at_the_end_of_the_finite_branch():
    assert gmid.crossing(numpy.array([30.0, 20.0, math.nan, 5.0]), 10.0, 0) is None


def test_triode_look_up_reads_the_line_through_two_gate_voltages():
    found = synthetic().triode(1.0, 2 * gmid.WIDTH, 0.5, 0.9, 1.2)
    assert found.beta == pytest.approx(4e-4, rel=1e-4)
    assert found.vt == pytest.approx(0.5, abs=1e-4)


@pytest.mark.parametrize("low, high", [(1.2, 0.9), (0.9, 0.9)])
def test_triode_gate_voltages_must_rise(low, high):
    with pytest.raises(gmid.GmidError, match="must rise"):
        synthetic().triode(1.0, gmid.WIDTH, 0.5, low, high)


def test_triode_below_threshold_has_no_line():
    with pytest.raises(gmid.GmidError, match="does not rise"):
        synthetic().triode(1.0, gmid.WIDTH, 0.5, 0.1, 0.3)


@pytest.mark.parametrize("w", [0.0, -4.0, math.nan])
def test_triode_width_must_be_positive(w):
    with pytest.raises(gmid.GmidError):
        synthetic().triode(1.0, w, 0.5, 0.9, 1.2)


def test_current_look_up_at_a_grid_point_returns_its_figures_scaled_to_the_width():
    table = synthetic()
    curves = table.curves(1.0, 0.6, 0.5)
    g, w = 20, 10.0
    found = table.at_current(1.0, w, float(curves["id"][g]) * w / gmid.WIDTH, 0.6, 0.5)
    assert found["vgs"] == pytest.approx(table.vgs[g], abs=1e-6)
    assert found["vt"] == pytest.approx(0.5)
    for name in ("id", "gm", "gds", "gmb", "cgg"):
        assert found[name] == pytest.approx(float(curves[name][g]) * w / gmid.WIDTH, rel=1e-5), name


def test_current_look_up_between_grid_points_is_on_a_log_scale():
    table = synthetic()
    curves = table.curves(1.0, 0.6, 0.0)
    g = 8
    current = math.sqrt(float(curves["id"][g - 1]) * float(curves["id"][g]))
    found = table.at_current(1.0, gmid.WIDTH, current, 0.6)
    assert found["vgs"] == pytest.approx((table.vgs[g - 1] + table.vgs[g]) / 2, abs=1e-9)
    assert found["id"] == current
    assert curves["gm"][g - 1] < found["gm"] < curves["gm"][g]


@pytest.mark.parametrize("end, scale, fails", [(0, 1 + 1e-6, False), (0, 1 - 1e-6, True),
                                               (-1, 1 - 1e-6, False), (-1, 1 + 1e-6, True)])
def test_current_look_up_limits_are_the_ends_of_the_table(end, scale, fails):
    table = synthetic()
    w = 2.5
    current = float(table.curves(1.0, 0.6, 0.0)["id"][end]) / gmid.WIDTH * w * scale
    if fails:
        with pytest.raises(gmid.GmidError, match=r"uA in W = 2.5 um is outside the nfet_01v8 table at tt, 27 C"):
            table.at_current(1.0, w, current, 0.6)
    else:
        assert table.at_current(1.0, w, current, 0.6)["vgs"] == pytest.approx(table.vgs[end], abs=1e-3)


@pytest.mark.parametrize("scale, fails", [(1 + 1e-6, False), (1 - 1e-6, True)])
def test_current_look_up_starts_above_the_leakage_floor(scale, fails):
    table = synthetic(floor=0.3)
    floor = float(table.curves(1.0, 0.6, 0.0)["id"][6])
    assert table.vgs[6] == pytest.approx(0.3)
    if fails:
        with pytest.raises(gmid.GmidError, match="is outside"):
            table.at_current(1.0, gmid.WIDTH, floor * scale, 0.6)
    else:
        assert table.at_current(1.0, gmid.WIDTH, floor * scale, 0.6)["vgs"] == pytest.approx(0.3, abs=1e-3)


@pytest.mark.parametrize("w", [0.0, -4.0])
def test_current_look_up_width_must_be_positive(w):
    with pytest.raises(gmid.GmidError, match=f"W = {w:g} um is not a width"):
        synthetic().at_current(1.0, w, 1e-6, 0.6)


@pytest.mark.parametrize("w, current", [(math.nan, 1e-6), (4.0, math.nan), (4.0, None)])
def test_current_look_up_refuses_what_is_no_number(w, current):
    with pytest.raises(gmid.GmidError, match="must be a finite number"):
        synthetic().at_current(1.0, w, current, 0.6)


def test_noise_at_a_grid_point_is_the_table_figure():
    table = synthetic()
    g = 24
    current = float(table.point(1.0, float(table.vgs[g]), gmid.NOISE_VDS)["id"])
    assert table.noise(1.0, gmid.WIDTH, current) == pytest.approx(float(table.drain_noise[1, g]), rel=1e-4)
    assert table.noise(0.15, gmid.WIDTH, current) == pytest.approx(float(table.drain_noise[0, g]), rel=1e-4)


@pytest.mark.parametrize("factor", [2.0, 0.5, 7.0])
def test_noise_scales_with_the_width_at_one_current_density(factor):
    table = synthetic()
    w, current = 3.0, 20e-6
    assert table.noise(1.0, factor * w, factor * current) == pytest.approx(factor * table.noise(1.0, w, current),
                                                                          rel=1e-9)
    assert table.noise(1.0, w, 2 * current) > table.noise(1.0, w, current)


def test_noise_between_grid_points_is_on_a_log_scale():
    table = synthetic()
    g = 24
    middle = (float(table.vgs[g - 1]) + float(table.vgs[g])) / 2
    current = table.point(1.0, middle, gmid.NOISE_VDS)["id"]
    vgs = table.at_current(1.0, gmid.WIDTH, current, gmid.NOISE_VDS)["vgs"]
    u = (vgs - table.vgs[g - 1]) / (table.vgs[g] - table.vgs[g - 1])
    low, high = float(table.drain_noise[1, g - 1]), float(table.drain_noise[1, g])
    assert table.noise(1.0, gmid.WIDTH, current) == pytest.approx(low ** (1 - u) * high ** u, rel=1e-6)


def test_noise_without_a_figure_stops():
    table = synthetic()
    table.drain_noise[1, 20:30] = 0.0
    current = float(table.point(1.0, 1.2, gmid.NOISE_VDS)["id"])
    with pytest.raises(gmid.GmidError, match="has no drain noise at L = 1 um"):
        table.noise(1.0, gmid.WIDTH, current)
    table.noise(0.15, gmid.WIDTH, current)


@pytest.mark.parametrize("vsb", [0.0, 0.25, 1.0])
def test_threshold_of_the_synthetic_line_is_where_it_starts(vsb):
    assert synthetic().threshold(1.0, vsb) == pytest.approx(0.5, abs=1e-4)


def test_threshold_follows_the_steepest_slope():
    table = synthetic()
    # a second, steeper line from 1.2 V on, reaching zero at 1.0 V when extrapolated
    vgs = table.vgs
    table.triode_conductance[1] = numpy.where(vgs < 1.2, 2e-4 * numpy.maximum(vgs - 0.5, 0),
                                              2e-4 * 0.7 + 7e-4 * (vgs - 1.2)).astype(numpy.float32)
    assert table.threshold(1.0, 0.0) == pytest.approx(1.2 - 2e-4 * 0.7 / 7e-4, abs=1e-4)
    # the steeper line first and the shallower after it
    table.triode_conductance[1] = numpy.where(vgs < 1.2, 7e-4 * numpy.maximum(vgs - 0.5, 0),
                                              7e-4 * 0.7 + 2e-4 * (vgs - 1.2)).astype(numpy.float32)
    assert table.threshold(1.0, 0.0) == pytest.approx(0.5, abs=1e-4)


def test_threshold_of_a_flat_conductance_stops():
    table = synthetic()
    table.triode_conductance[1] = 0.0
    with pytest.raises(gmid.GmidError, match="does not rise at L = 1 um"):
        table.threshold(1.0, 0.0)


@pytest.mark.parametrize("l, vsb, message", [(1.0, 1.0 + 1e-6, "Vsb = .* is outside"), (2.0, 0.0, "not a length")])
def test_threshold_off_the_table(l, vsb, message):
    with pytest.raises(gmid.GmidError, match=message):
        synthetic().threshold(l, vsb)


def test_missing_table_file(tmp_path):
    with pytest.raises(gmid.GmidError, match=r"no gm/ID table of nfet_01v8 at ss, -40 C: .*nfet_01v8_ss_-40.npz "
                                             r"is missing \(gimtriode tables builds it\)"):
        gmid.load("nfet_01v8", "ss", -40, tmp_path)


@pytest.mark.parametrize("device", ["nfet_01v8_hvt", "nfet", ""])
def test_unknown_device_name(tmp_path, device):
    with pytest.raises(gmid.GmidError, match=f"unknown device '{device}': the tables are of nfet_01v8, pfet_01v8"):
        gmid.load(device, "tt", 27, tmp_path)


def test_unknown_process(tmp_path):
    with pytest.raises(gmid.GmidError, match="unknown process corner 'tt_mm'"):
        gmid.load("nfet_01v8", "tt_mm", 27, tmp_path)


def garble(path, how):
    data = path.read_bytes()
    if how == "truncated":
        path.write_bytes(data[: len(data) // 2])
    elif how == "text":
        path.write_text("nfet_01v8 tt 27\n1 2 3\n")
    elif how == "empty":
        path.write_bytes(b"")


@pytest.mark.parametrize("how", ["truncated", "text", "empty"])
def test_garbled_table_file(tmp_path, how):
    garble(synthetic().save(tmp_path, None), how)
    with pytest.raises(gmid.GmidError, match="garbled gm/ID table"):
        gmid.load("nfet_01v8", "tt", 27, tmp_path)


def rewrite(path, **changes):
    with numpy.load(path) as data:
        arrays = {name: data[name] for name in data.files}
    arrays.update(changes)
    for name in [name for name, value in changes.items() if value is None]:
        del arrays[name]
    numpy.savez(path, **arrays)


@pytest.mark.parametrize("changes, reason", [
    ({"gm": None}, "it has no gm"),
    ({"device": "pfet_01v8"}, "it holds pfet_01v8 at tt, 27 C"),
    ({"temp": 85.0}, "it holds nfet_01v8 at tt, 85 C"),
    ({"vgs": numpy.zeros(37)}, "its vgs axis is not a rising list"),
    ({"id": numpy.zeros((2, 3, 37, 6))}, "id is not a finite array of shape"),
    ({"gtriode": numpy.full((2, 3, 37), numpy.nan)}, "gtriode is not a finite array"),
    ({"width": 0.0}, "its width is 0 um"),
    ({"sid": None}, "it has no sid"),
    ({"sid": numpy.ones((2, 36))}, r"sid is not a finite array of shape \(2, 37\)"),
    ({"sid": numpy.ones((2, 3, 37))}, r"sid is not a finite array of shape \(2, 37\)"),
    ({"sid": numpy.full((2, 37), numpy.nan)}, "sid is not a finite array"),
    ({"sid": numpy.full((2, 37), numpy.inf)}, "sid is not a finite array"),
    ({"sid": numpy.full((2, 37), -1e-30)}, "sid holds a negative noise density"),
])
def test_table_file_with_wrong_content(tmp_path, changes, reason):
    path = synthetic().save(tmp_path, None)
    rewrite(path, **changes)
    with pytest.raises(gmid.GmidError, match=f"garbled gm/ID table .*: {reason}"):
        gmid.load("nfet_01v8", "tt", 27, tmp_path)


def fake_figures(device, folder):
    count = len(gmid.grid(gmid.VSB_TOP, gmid.VSB_STEP))
    vgs, vds = gmid.grid(gmid.VGS_TOP, gmid.VGS_STEP), gmid.grid(gmid.VDS_TOP, gmid.VDS_STEP)
    sizes = range(len(gmid.lengths(device)))
    values = {"sweeps": count}
    for i in sizes:
        values.update({f"vgs{i}": 1.79, f"vds{i}": 1.78, f"id{i}": 1e-3})
        values.update({f"noise{i}_{g}": 2e-11 * (1 + i) for g in range(len(vgs))})
    vectors = {}
    for k in range(count):
        sweep = {"v-sweep": numpy.tile(vgs, len(vds))}
        for i in sizes:
            for name in gmid.SWEPT:
                sweep[f"{gmid.instance(device, i)}[{name}]"] = numpy.full(len(vgs) * len(vds), 1e-5)
            sweep[f"i(vl{i})"] = numpy.full(len(vgs) * len(vds), 1e-4)
        vectors[f"sweep{k}.txt"] = sweep
        vectors[f"triode{k}.txt"] = {"v-sweep": vgs, **{f"i(vl{i})": numpy.full(len(vgs), 1e-6) for i in sizes}}
    return spice.Figures(values, folder, folder / "fake.log", vectors)


def test_convert_takes_well_formed_output(tmp_path):
    table = gmid.convert("nfet_01v8", "tt", 27, fake_figures("nfet_01v8", tmp_path))
    assert table.values["id"].shape == (12, 6, 73, 37)
    assert table.triode_conductance[0, 0, 0] == pytest.approx(1e-6 / 0.02)
    # the deck prints A/rtHz, the table holds A2/Hz
    assert table.drain_noise.shape == (12, 73)
    assert table.drain_noise[0, 0] == pytest.approx(4e-22, rel=1e-6)
    assert table.drain_noise[3, 72] == pytest.approx(16 * 4e-22, rel=1e-6)
    # 10 Ohm at each end
    assert table.values["gm"][0, 0, 0, 0] == pytest.approx(1e-5 / (1 + 3e-5 * 10 + 1e-5 * 10), rel=1e-6)


@pytest.mark.parametrize("damage, reason", [
    (lambda f: f.vectors["sweep3.txt"].pop("@m.xl2.msky130_fd_pr__nfet_01v8[gm]"), "sweep3.txt has no vector"),
    (lambda f: f.vectors["triode1.txt"].pop("i(vl0)"), r"triode1.txt has no vector i\(vl0\)"),
    (lambda f: f.vectors["sweep0.txt"].update({"v-sweep": f.vectors["sweep0.txt"]["v-sweep"][::-1]}),
     "does not hold the gate sweep"),
    (lambda f: f.update({"sweeps": 5}), "ran 5 sweeps, not 6"),
    (lambda f: f.pop("vgs4"), "printed no internal bias of xl4"),
    (lambda f: f.update({"vgs1": 1.81}), "negative series resistance"),
    (lambda f: f.update({"id3": 0.0}), "xl3 carries 0 A"),
    (lambda f: f.vectors["triode2.txt"].update({"i(vl1)": numpy.zeros(73)}), "is not positive"),
    (lambda f: f.pop("noise2_5"), "printed no drain noise of xl2 at Vgs = 0.125 V"),
    (lambda f: f.pop("noise11_72"), "printed no drain noise of xl11 at Vgs = 1.8 V"),
    (lambda f: f.update({"noise1_3": -1e-12}), "drain noise of xl1 at Vgs = 0.075 V is -1e-12"),
    (lambda f: f.update({"noise0_72": 0.0}), "drain noise at the top of the gate sweep is not positive"),
])
def test_convert_refuses_damaged_output(tmp_path, damage, reason):
    figures = fake_figures("nfet_01v8", tmp_path)
    damage(figures)
    with pytest.raises(gmid.GmidError, match=reason):
        gmid.convert("nfet_01v8", "tt", 27, figures)


def test_deck_sweeps_every_length_with_its_own_ammeter():
    text = gmid.deck("pfet_01v8")
    assert text.splitlines()[0] == "gm/ID sweeps of sky130_fd_pr__pfet_01v8 at W = 4 um"
    devices = [line.split() for line in text.splitlines() if line.startswith("xl")]
    assert [d[7] for d in devices] == ["l=0.15", "l=0.25", "l=0.5", "l=1", "l=2", "l=4", "l=8", "l=10", "l=12", "l=13",
                                       "l=14", "l=16"]
    assert all(d[1:5] == [f"dl{i}", "g", "s", "b"] and d[6] == "w=4" for i, d in enumerate(devices))
    lines = text.splitlines()
    assert all(f"vl{i} d dl{i} 0" in lines for i in range(len(devices)))
    assert "vg g 0 dc 0 ac 1" in lines
    assert all(f"hl{i} nl{i} 0 vl{i} 1" in lines for i in range(len(devices)))

    # one noise run a length and a gate step, each echoed under its own name
    assert "alter vd dc = -0.5" in lines
    assert [line for line in lines if line.strip().startswith("noise ")] == [
        f"  noise v(nl{i}) vg lin 1 1e+06 1e+06" for i in range(len(devices))]
    assert [line.strip() for line in lines if line.strip().startswith("echo noise")] == [
        f"echo noise{i}_$&k = $&density" for i in range(len(devices))]
    assert lines.count("while k < 73") == len(devices)
    assert lines.count("  alter vg dc = -0.025 * k") == len(devices)
    assert "dc vg 0 -1.8 -0.025 vd 0 -1.8 -0.05" in text
    assert "alter vb dc = 1" in text and "alter vb dc = -1" not in text
    assert not any(" m=" in line for line in text.splitlines())


def test_build_refuses_an_unknown_device_before_running(tmp_path):
    with pytest.raises(gmid.GmidError, match="unknown device 'nokit_nfet'"):
        gmid.build(tmp_path, devices=("nokit_nfet",))
    assert not (tmp_path / "runs").exists()


def test_build_passes_a_failed_run_on(tmp_path, monkeypatch):
    def failed(*arguments):
        raise spice.SpiceError("deck nfet_01v8_tt_27.sp at tt, 27 C (log nfet_01v8_tt_27.log): ngspice exited with 1")
    monkeypatch.setattr(spice, "run", failed)
    with pytest.raises(spice.SpiceError, match="exited with 1"):
        gmid.build(tmp_path, devices=("nfet_01v8",), processes=("tt",), temps=(27,), workers=1)
    assert not list(tmp_path.glob("*.npz"))


def test_command_builds_a_table_and_prints_its_summary(tmp_path, capsys):
    assert cli.main(["tables", "--folder", str(tmp_path), "--workers", "1", "--devices", "nfet_01v8_lvt",
                     "--processes", "tt", "--temps", "27"]) == 0
    out = capsys.readouterr().out
    assert f"[1/1] nfet_01v8_lvt at tt, 27 C: {tmp_path / 'nfet_01v8_lvt_tt_27.npz'}" in out
    assert "nfet_01v8_lvt at gm/ID = 10 /V, L = 1 um, |Vds| = 0.9 V, |Vsb| = 0 V, W = 4 um" in out
    built = gmid.load("nfet_01v8_lvt", "tt", 27, tmp_path)
    reference = gmid.load("nfet_01v8_lvt", "tt", 27, TABLES)
    assert numpy.array_equal(built.values["id"], reference.values["id"])
    assert numpy.array_equal(built.drain_noise, reference.drain_noise)
    assert not list((tmp_path / "runs").glob("*/*.txt"))


@pytest.mark.parametrize("arguments, message", [
    (["--devices", "nokit_nfet"], "unknown device 'nokit_nfet'"),
    (["--processes", "tt,xx"], "unknown process corner 'xx'"),
    (["--workers", "0"], "worker count must be a whole number of at least 1, got 0"),
])
def test_command_refuses_bad_arguments(tmp_path, capsys, arguments, message):
    assert cli.main(["tables", "--folder", str(tmp_path)] + arguments) == 2
    assert message in capsys.readouterr().err
