import pytest

from conftest import signoff_sim
from cdac.measure import read_named

CORNERS = ("ff_85", "ss_m40")
VINS = {"1p2": 1.2, "0p066": 0.066}
VCM, VREF = 0.6, 1.2
LSB = VREF / 255

# The range of MID and the floor of TOP come from the charge equations, which leave
# out the charge that RST and SAMP inject as they open (8 mV on TOP when SAMP falls
# at ss -40 C). We allow 10 mV, about 2 LSB, for it.
MARGIN = 0.01


def names(tag):
    return [f"{kind}_v_{tag}" for kind in ("top_min", "top_max", "mid_min", "mid_max", "top_end")]


@pytest.fixture(scope="module")
def handoff(tmp_path_factory):
    folders = signoff_sim("handoff", CORNERS, tmp_path_factory.mktemp("handoff"))
    values = {}
    for corner, folder in folders.items():
        text = (folder / "run.log").read_text()
        wanted = [name for tag in VINS for name in names(tag)]
        values[corner] = {**read_named(text, "top_", [name for name in wanted if name.startswith("top_")]),
                          **read_named(text, "mid_", [name for name in wanted if name.startswith("mid_")])}

    print("corner  VIN (V)  top_min  top_max  mid_min  mid_max  top_end  ideal")
    for corner in CORNERS:
        for tag, vin in VINS.items():
            row = " ".join(f"{values[corner][name]:8.4f}" for name in names(tag))
            print(f"{corner:6}  {vin:7.3f} {row} {ideal(vin):8.4f}")
    return values


def ideal(vin):
    """TOP after the MSB trial, code 128."""
    return VCM + 128 / 255 * VREF - 240 / 255 * vin


def case(corner, tag, reason=None):
    marks = [pytest.mark.xfail(strict=True, raises=AssertionError, reason=reason)] if reason else []
    return pytest.param(corner, tag, marks=marks, id=f"{corner}-{tag}")


# When DN[6:4] close, bits 6 to 4 fall through their VSS nfets faster than bit 7's
# VREF switch can hold its plate, so TOP dips before the trial settles.
@pytest.mark.parametrize("corner, tag", [
    case("ff_85", "1p2", "u6 ff_85: top_min_v_1p2 = -0.063 V"),
    case("ff_85", "0p066"),
    case("ss_m40", "1p2", "u6 ss_m40: top_min_v_1p2 = -0.157 V"),
    case("ss_m40", "0p066"),
])
def test_top_stays_above_0v(handoff, corner, tag):
    assert handoff[corner][f"top_min_v_{tag}"] > -MARGIN


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("tag", VINS)
def test_top_stays_below_vref(handoff, corner, tag):
    assert handoff[corner][f"top_max_v_{tag}"] < VREF + MARGIN


# The same fast fall pulls MID down through Cs, and the LSB-side plates with it.
@pytest.mark.parametrize("corner, tag", [
    case("ff_85", "1p2", "u6 ff_85: mid_min_v_1p2 = 0.473 V"),
    case("ff_85", "0p066"),
    case("ss_m40", "1p2", "u6 ss_m40: mid_min_v_1p2 = 0.469 V"),
    case("ss_m40", "0p066"),
])
def test_mid_stays_in_its_range(handoff, corner, tag):
    assert VCM - 0.04 - MARGIN < handoff[corner][f"mid_min_v_{tag}"]
    assert handoff[corner][f"mid_max_v_{tag}"] < VCM + 1.16 + MARGIN


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("tag", VINS)
def test_trial_keeps_the_sample(handoff, corner, tag):
    assert abs(handoff[corner][f"top_end_v_{tag}"] - ideal(VINS[tag])) < LSB
