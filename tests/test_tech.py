import pytest

from numberbank import tech


def test_row_template_numbers():
    assert tech.ROW_HEIGHT == pytest.approx(8 * tech.M1_PITCH)
    assert tech.SITE_WIDTH == pytest.approx(tech.M2_PITCH)
    assert len(tech.SIGNAL_TRACKS) == 5
    assert tech.TAPCELL_DISTANCE * 2 == pytest.approx(tech.TAP_PITCH_MAX)


def test_signal_tracks_keep_wide_rail_space():
    wire = tech.RULES.m1_width
    for y in tech.SIGNAL_TRACKS:
        assert y - wire / 2 - tech.RAIL_HALF >= tech.RULES.m1_wide_space
        assert tech.ROW_HEIGHT - tech.RAIL_HALF - (y + wire / 2) >= tech.RULES.m1_wide_space
    for y in (tech.M1_PITCH, tech.ROW_HEIGHT - tech.M1_PITCH):
        assert y not in tech.SIGNAL_TRACKS


def test_sites():
    assert tech.sites(3.36) == 7
    with pytest.raises(ValueError):
        tech.sites(3.37)


def test_pin_access_vertical_bar():
    assert tech.pin_has_access((0.135, 1.535, 0.345, 1.825))


def test_pin_access_just_short():
    assert not tech.pin_has_access((0.135, 1.540, 0.345, 1.825))
    assert not tech.pin_has_access((0.140, 1.535, 0.345, 1.825))


def test_pin_access_horizontal_bar():
    assert tech.pin_has_access((0.095, 1.575, 0.385, 1.785))
    assert not tech.pin_has_access((0.095, 1.580, 0.385, 1.785))


def test_pin_access_off_site_centre():
    assert not tech.pin_has_access((0.40, 1.0, 0.60, 2.0))


def test_pin_access_off_track():
    assert not tech.pin_has_access((0.135, 1.33, 0.345, 1.61))
