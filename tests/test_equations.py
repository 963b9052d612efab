import pytest
import sympy as sp

from study.equations import deck, params, port, zin

FEMTO, NANO, GIGA = 1e-15, 1e-9, 1e9


@pytest.fixture(scope="module")
def table1():
    return params.load()["table1"]


# SYMPY AGAINST THE PAPER AND NGSPICE
def test_nodal_zin_equals_printed_second_line():
    assert sp.simplify(zin.derived_zin() - zin.printed_1) == 0


def test_zin_against_ideal_ngspice_deck(table1, tmp_path):
    r1, z0 = table1["r1_ohm"], table1["z0_ohm"]
    cgs, lf = table1["cgs_ff"] * FEMTO, table1["lf_nh"] * NANO
    gm = zin.gm_from_5(r1, z0)
    cl = zin.cl_from_6b(r1, cgs, lf, z0, table1["f_o2_ghz"] * GIGA)
    f = 10 * GIGA
    expected = complex(zin.zin_numeric()(f, r1, cgs, cl, lf, gm))
    got = deck.ideal_zin(r1, cgs, cl, lf, gm, [f], tmp_path)[0]
    assert abs(got - expected) / abs(expected) < 1e-3


# TABLE 1
def test_table1_computed_column(table1):
    r1, z0, f = table1["r1_ohm"], table1["z0_ohm"], table1["f_o2_ghz"] * GIGA
    cgs, lf = table1["cgs_ff"] * FEMTO, table1["lf_nh"] * NANO
    gm = zin.gm_from_5(r1, z0)
    cl = zin.cl_from_6b(r1, cgs, lf, z0, f)
    assert gm == pytest.approx(5.714e-3, abs=0.5e-6)
    assert cl / FEMTO == pytest.approx(208.5, abs=0.05)

    # CL rounded to three digits gives back the printed Lf and Cgs
    cl_printed = 208 * FEMTO
    assert round(zin.lf_from_6b(r1, cgs, cl_printed, z0, f) / NANO, 2) == 0.55
    assert round(zin.cgs_from_6b(r1, cl_printed, lf, z0, f) / FEMTO) == 110
    assert zin.f_from_6b(r1, cgs, cl_printed, lf, z0) / GIGA == pytest.approx(18.0, abs=0.05)


# COUPLED BIAS MODEL AGAINST THE KIT
def test_coupled_model_against_kit_tt(tmp_path):
    corner, nx, vdd = "tt", 1, 1.2
    sweep = deck.vbe_sweep(corner, nx, tmp_path)
    stage = port.Stage1(sweep, corner, vdd, deck.card(corner, nx))
    r1_card = stage.solve_r1(50.0, "card")
    r1_plain = stage.solve_r1(50.0, "plain")
    rows = deck.r1_sweep(corner, nx, vdd, [r1_card, r1_plain], 0.3 * GIGA, tmp_path)

    by_r1 = {round(r): k for k, r in enumerate(rows["r1"])}
    k_card, k_plain = by_r1[round(r1_card)], by_r1[round(r1_plain)]
    ic_card, _ = stage.bias(r1_card)
    ic_plain, _ = stage.bias(r1_plain)

    # IC1 = (VDD - VBE) / R1 holds with either R1
    assert rows["i_r1"][k_card] == pytest.approx(ic_card, rel=0.05)
    assert rows["i_r1"][k_plain] == pytest.approx(ic_plain, rel=0.05)
    # the card model's R1 gives the 50 ohm it promises
    assert rows["z_low"][k_card].real == pytest.approx(stage.z_card(r1_card), rel=0.05)
    assert rows["z_low"][k_card].real == pytest.approx(50.0, rel=0.05)


# PARAMETER FILE
def _write(tmp_path, text):
    path = tmp_path / "params.toml"
    path.write_text(text)
    return path


def test_parameters_load():
    p = params.load()
    assert p["table1"]["r1_ohm"] == 70.0
    assert p["port"]["corners"] == ["tt", "slow_hot", "fast_cold"]


def test_missing_key_is_named(tmp_path):
    text = params.DEFAULT.read_text().replace("cgs_ff = 110.0\n", "")
    with pytest.raises(params.ParameterError, match=r"\[table1\] cgs_ff is missing"):
        params.load(_write(tmp_path, text))


def test_garbled_value_is_named(tmp_path):
    text = params.DEFAULT.read_text().replace("lf_nh = 0.55", 'lf_nh = "0.55 nF"')
    with pytest.raises(params.ParameterError, match=r"\[table1\] lf_nh = '0.55 nF'"):
        params.load(_write(tmp_path, text))


def test_negative_value_is_named(tmp_path):
    text = params.DEFAULT.read_text().replace("r1_ohm = 70.0", "r1_ohm = -70.0")
    with pytest.raises(params.ParameterError, match=r"\[table1\] r1_ohm"):
        params.load(_write(tmp_path, text))


def test_unknown_corner_is_named(tmp_path):
    text = params.DEFAULT.read_text().replace('"fast_cold"]', '"ff"]')
    with pytest.raises(params.ParameterError, match=r"\[port\] corners"):
        params.load(_write(tmp_path, text))


def test_missing_section_is_named(tmp_path):
    text = params.DEFAULT.read_text().replace("[spice_check]", "[spice_chek]")
    with pytest.raises(params.ParameterError, match=r"section \[spice_check\] is missing"):
        params.load(_write(tmp_path, text))


def test_broken_toml_and_missing_file(tmp_path):
    with pytest.raises(params.ParameterError, match="not valid TOML"):
        params.load(_write(tmp_path, "[table1\nr1_ohm = 70"))
    with pytest.raises(params.ParameterError, match="parameter file is missing"):
        params.load(tmp_path / "absent.toml")
