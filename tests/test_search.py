import pytest

from rawpi import search

SHORT = (0, 0, 0, 0)
LONG = (0, 0, 0, 1)        # t4 alone high, as a band just long of half a period reads


def readings_short_up_to(highest):
    return lambda band: SHORT if band <= highest else LONG


def test_search_picks_the_highest_short_band():
    asked = []

    def read_band(band):
        asked.append(band)
        return readings_short_up_to(2)(band)

    outcome, readings = search.search(read_band)
    assert outcome.chosen == 2 and not outcome.failed
    assert asked == [4, 2, 3]
    assert [band for band, _ in outcome.probes] == [4, 2, 3]
    assert dict(outcome.probes)[4] == LONG


def test_search_ends_on_band_seven_when_every_band_is_short():
    outcome, _ = search.search(lambda band: SHORT)
    assert outcome.chosen == 7
    assert [band for band, _ in outcome.probes] == [4, 6, 7]


def test_band_zero_is_probed_again_and_chosen_when_short():
    outcome, _ = search.search(readings_short_up_to(0))
    assert outcome.chosen == 0
    assert [band for band, _ in outcome.probes] == [4, 2, 1, 0]


def test_search_fails_when_band_zero_reads_long():
    outcome, _ = search.search(lambda band: (1, 1, 1, 1))
    assert outcome.failed and outcome.chosen is None
    assert [band for band, _ in outcome.probes] == [4, 2, 1, 0]


def test_one_run_stops_at_the_first_unknown_band():
    outcome = search.run({4: LONG})
    assert outcome.need == 2
    assert outcome.probes == ((4, LONG),)


def test_garbled_readings_fail():
    with pytest.raises(search.SearchError):
        search.run({4: (0, 0, 1)})
    with pytest.raises(search.SearchError):
        search.run({4: (0, 2, 0, 0)})
    with pytest.raises(search.SearchError):
        search.run({9: SHORT})


def test_garbled_output_fails():
    with pytest.raises(search.SearchError):
        search.parse("PROBE 4 0001\n")
    with pytest.raises(search.SearchError):
        search.parse("PROBE 4 0001\nCHOSEN x\n")
    with pytest.raises(search.SearchError):
        search.parse("UNDECIDED\n")
    with pytest.raises(search.SearchError):
        search.parse("CHOSEN 2\nFAILED 0\n")
