import pytest

from ubis_ledger.playback.bench import PlaybackError, listed_misses, passing_text, split_misses

BOUND = 1.0
ROWS = [
    {"load": "cap10p", "edge": "rising", "ratio": 0.2},
    {"load": "thevenin", "edge": "falling", "ratio": 2.0},
]


def pending(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_listed_miss_is_left_out_of_the_gate(tmp_path):
    path = pending(tmp_path, "# rows\nplayback:m/ss/time/thevenin_falling  crosses Vmeas 200 ps early\n")
    misses = listed_misses("m", "ss", path)
    judged, listed, passing = split_misses(ROWS, misses, BOUND)
    assert [r["load"] for r in judged] == ["cap10p"]
    assert [r["load"] for r in listed] == ["thevenin"]
    assert passing == []


def test_rows_of_other_corners_do_not_apply(tmp_path):
    path = pending(tmp_path, "playback:m/ss/time/thevenin_falling  crosses Vmeas 200 ps early\n")
    assert listed_misses("m", "tt", path) == set()


def test_listed_miss_that_now_passes_is_returned_to_fail_after_the_figures(tmp_path):
    path = pending(tmp_path, "playback:m/ss/time/cap10p_rising  listed by mistake here\n")
    judged, listed, passing = split_misses(ROWS, listed_misses("m", "ss", path), BOUND)
    assert [r["load"] for r in passing] == ["cap10p"] and listed == []
    assert "now passes" in passing_text("m", "ss", passing[0])


def test_listed_miss_just_past_the_bound_still_misses(tmp_path):
    path = pending(tmp_path, "playback:m/ss/time/thevenin_falling  crosses Vmeas 200 ps early\n")
    rows = [{"load": "thevenin", "edge": "falling", "ratio": 1.0001}]
    assert split_misses(rows, listed_misses("m", "ss", path), BOUND)[1] == rows
    rows = [{"load": "thevenin", "edge": "falling", "ratio": 1.0}]
    assert split_misses(rows, listed_misses("m", "ss", path), BOUND)[2] == rows


def test_listed_miss_that_never_ran_fails(tmp_path):
    path = pending(tmp_path, "playback:m/ss/time/line_rising  a load the bench has\n"
                             "playback:m/ss/time/thevenin_falling  crosses Vmeas 200 ps early\n")
    with pytest.raises(PlaybackError, match="never ran"):
        split_misses(ROWS[1:], listed_misses("m", "ss", path), BOUND)


def test_garbled_row_and_missing_file_fail(tmp_path):
    with pytest.raises(PlaybackError, match="cannot read"):
        listed_misses("m", "ss", pending(tmp_path, "playback:m/ss/thevenin_falling  no kind given here\n"))
    with pytest.raises(PlaybackError, match="missing"):
        listed_misses("m", "ss", tmp_path / "none")
