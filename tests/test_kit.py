import pytest

from fukara import kit


def test_unknown_kit():
    with pytest.raises(kit.KitError) as error:
        kit.check("nokit")
    assert "nokit" in str(error.value)
    assert str(error.value).startswith("kit")


def test_known_kit():
    assert kit.check("ihp-sg13g2") == "ihp-sg13g2"


@pytest.mark.parametrize("width, ok", [(0.25, True), (0.255, False), (0.3, True), (0.305, True)])
def test_finger_rule(width, ok):
    assert kit.finger_ok(width) is ok


def test_unknown_device():
    with pytest.raises(kit.KitError, match="nokit_nmos"):
        kit.device("nokit_nmos")
