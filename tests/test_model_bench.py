import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from characterise import end_runs  # noqa: E402

# code-512 frequencies a band, top band first, as at tt
TT = [5.26e9, 5.17e9, 5.08e9, 4.994e9, 4.92e9, 4.85e9, 4.78e9, 4.71e9]


def test_ends_only_in_bands_a_cold_start_can_reach():
    runs = end_runs(TT)
    ended = {band for band, code in runs if code in (0, 1023) and (band, 0) in runs and (band, 1023) in runs}
    # 4.9 to 5.1 GHz widened by the widest spacing, 90 MHz
    assert ended == {1, 2, 3, 4, 5}
    assert (0, 0) in runs and (0, 1023) not in runs
    assert (7, 1023) in runs and (7, 0) not in runs
    assert (6, 0) not in runs and (6, 1023) not in runs


def test_a_wide_spacing_widens_the_window():
    wide = TT[:5] + [4.70e9, 4.60e9, 4.50e9]
    runs = end_runs(wide)
    # the 220 MHz gap under band 4 widens the window to 4.68 to 5.32 GHz: bands 0 to 5
    assert {band for band, code in runs if code == 1023} == {0, 1, 2, 3, 4, 5, 7}
    assert (6, 0) not in runs


def test_every_band_out_of_range_keeps_only_the_extremes():
    low = [value - 1e9 for value in TT]
    assert end_runs(low) == [(0, 0), (7, 1023)]


def test_a_band_with_code_512_alone_holds_its_frequency():
    import pytest

    from model.parameters import Parameters

    params = Parameters.typical()
    bands = [list(points) for points in params.bands]
    bands[7] = [[512, 4.70e9]]
    single = params.replace(bands=bands)
    assert single.frequency(7, 0) == single.frequency(7, 1023) == 4.70e9
    assert single.frequency(3, 512) == params.frequency(3, 512)
    with pytest.raises(ValueError):
        params.replace(bands=bands[:7] + [[]])
