import pytest

from ubis_ledger.report.sample import write_report


def test_report_without_a_build_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="playback.json is missing"):
        write_report(tmp_path, tmp_path / "report.md", "dm110_fast", "make check")
