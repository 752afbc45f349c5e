from pathlib import Path

import pytest

from ubis_ledger.ibis import parse_file, parse_text, write_text

MODELS = Path(__file__).parents[1] / "build" / "models"
WRITTEN = ["gpiov2.ibs", "tt/gpiov2_tt.ibs", "ss/gpiov2_ss.ibs", "ff/gpiov2_ff.ibs"]


@pytest.mark.parametrize("name", WRITTEN)
def test_written_model_round_trip_is_exact(name):
    path = MODELS / name
    if not path.exists():
        pytest.fail(f"{path} is missing; 'make models' writes the CI sample before these tests run")
    text = path.read_text()
    ibis = parse_file(path)
    assert write_text(ibis) == text
    assert parse_text(text) == ibis
