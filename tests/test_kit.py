import pytest

from fukara import kit


def test_unknown_kit():
    with pytest.raises(kit.KitError) as error:
        kit.check("nokit")
    assert "nokit" in str(error.value)
    assert str(error.value).startswith("kit")


@pytest.mark.parametrize("name", ["ihp-sg13g2 ", "IHP-SG13G2", "ihp-sg13"])
def test_near_kit_names_refused(name):
    with pytest.raises(kit.KitError, match="unknown kit"):
        kit.check(name)


@pytest.mark.parametrize("width, ok", [(0.25, True), (0.255, False), (0.29, True), (0.295, False), (0.3, True),
                                       (0.305, True), (0.3025, False)])
def test_finger_rule(width, ok):
    assert kit.finger_ok(width) is ok


def test_unknown_device():
    with pytest.raises(kit.KitError, match="nokit_nmos"):
        kit.device("nokit_nmos")


def test_unknown_device_has_no_mismatch():
    with pytest.raises(kit.KitError, match="nokit_pmos"):
        kit.mismatch("nokit_pmos")


@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_mismatch_constants_match_the_kit_library(model):
    library = kit.ngspice_models() / "sg13g2_moslv_mismatch.lib"
    prefix = model.replace("sg13_", "sg13g2_")
    values = {}
    for line in library.read_text().splitlines():
        fields = line.replace("=", " ").split()
        if len(fields) == 3 and fields[0] == ".param" and fields[1].startswith(prefix):
            values[fields[1].rsplit("_", 2)[1]] = float(fields[2])
    constants = kit.mismatch(model)
    expected = {"delvto": constants.a_vt_mv_um * 1e-3, "factuo": constants.a_beta_pct_um / 100,
                "dw": constants.sigma_w_nm * 1e-9, "dl": constants.sigma_l_nm * 1e-9}
    assert values == pytest.approx(expected)
