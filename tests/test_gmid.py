import math

import pytest

from mistrim import gmid

THERMAL_VOLTAGE = 1.380649e-23 * 300.15 / 1.602176634e-19


@pytest.fixture(scope="module")
def tiny_sweep(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gmid")
    return gmid.sweep_corner(gmid.CORNERS["tt"], folder, lengths=(1.0,), vds_values=(0.6,),
                             vsb_values=(0.0, 0.12))


def curve(records, device, vsb=0.0):
    return gmid.select(records, device, "tt", 1.0, 0.6, vsb)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_gm_id_falls_in_strong_inversion(tiny_sweep, device):
    points = [point for point in curve(tiny_sweep, device) if point["vgs"] >= 0.5]
    assert len(points) > 40
    assert all(later["gm_id"] < earlier["gm_id"] for earlier, later in zip(points, points[1:]))
    assert points[-1]["gm_id"] < 0.3 * points[0]["gm_id"]


def test_nmos_gm_id_stays_below_weak_inversion_limit(tiny_sweep):
    # n >= 1 bounds gm/ID by 1/UT (38.7 /V at 27 C); the kit's slope factor puts the peak near 30.
    peak = max(point["gm_id"] for point in curve(tiny_sweep, "nmos"))
    assert peak < 1 / THERMAL_VOLTAGE
    assert 25 < peak < 34


def test_current_rises_with_gate_voltage(tiny_sweep):
    points = curve(tiny_sweep, "nmos")
    assert all(later["id_a"] > earlier["id_a"] for earlier, later in zip(points, points[1:]))
    strong = [point for point in points if point["vgs"] == pytest.approx(0.8)][0]
    assert 1e-5 < strong["id_w_a_um"] < 1e-3


def test_source_bias_raises_threshold(tiny_sweep):
    plain = {round(point["vgs"], 3): point["id_a"] for point in curve(tiny_sweep, "nmos", 0.0)}
    biased = {round(point["vgs"], 3): point["id_a"] for point in curve(tiny_sweep, "nmos", 0.12)}
    assert biased[0.5] < 0.9 * plain[0.5]


def test_width_query_round_trips(tiny_sweep):
    width, point = gmid.width_for(tiny_sweep, 2e-6, 15.0, device="pmos", corner="tt",
                                  l_um=1.0, vds=0.6)
    assert point["gm_id"] == pytest.approx(15.0, rel=1e-3)
    assert width * point["id_w_a_um"] == pytest.approx(2e-6)
    assert 0.1 < width < 100
    with pytest.raises(ValueError):
        gmid.width_for(tiny_sweep, 2e-6, 60.0, device="pmos", corner="tt", l_um=1.0, vds=0.6)


def test_triode_conductance_falls_with_length(tmp_path):
    rows = gmid.triode_table(tmp_path, corners=("tt",), lengths=(0.5, 1.0, 2.0))
    conductance = [row["g_s"] for row in rows]
    assert conductance[0] > conductance[1] > conductance[2]
    # a triode device scales close to W/L, so doubling L roughly halves g
    assert conductance[1] / conductance[2] == pytest.approx(2.0, rel=0.2)
    assert all(math.isclose(row["g_s"], row["gds_s"], rel_tol=0.05) for row in rows)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(gmid, "KIT", "nokit")
    with pytest.raises(gmid.SweepError):
        gmid.sweep_corner(gmid.CORNERS["tt"], tmp_path, lengths=(1.0,), vds_values=(0.6,),
                          vsb_values=(0.0,))
