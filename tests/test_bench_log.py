# ============================================================================
# test_bench_log.py : reading bench logs in blocksizer.bench
# ============================================================================

import pytest

from blocksizer.bench import (BenchError, COMPLETE, PIN_LSB_V, main, read_log, record,
                              records)

LOG = f"""Circuit: x
record step 1 2.5e-03 1
record step 2 -1.0e-03 0
record t1 1.2e-09
{COMPLETE}
"""


def test_records_in_order(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    text = read_log(tmp_path)
    assert records(text, "step", 3) == [[1, 2.5e-3, 1], [2, -1e-3, 0]]
    assert record(text, "t1", 1) == [1.2e-9]


def test_pin_lsb():
    assert PIN_LSB_V == pytest.approx(703.125e-6)


@pytest.mark.parametrize("text, message", [
    (LOG.replace(COMPLETE, ""), "did not finish"),
    (LOG.replace("2.5e-03", "2.5e-0x"), "not a number"),
    (LOG.replace("2.5e-03", "nan"), "not a number"),
    (LOG.replace("record step 2 -1.0e-03 0", "record step 2 -1.0e-03"), "2 values"),
], ids=["truncated", "garbled", "nan", "short_record"])
def test_bad_logs_fail(tmp_path, text, message):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(BenchError, match=message):
        records(read_log(tmp_path), "step", 3)


def test_missing_log_fails(tmp_path):
    with pytest.raises(BenchError, match="no log"):
        read_log(tmp_path)


def test_record_must_be_single(tmp_path):
    with pytest.raises(BenchError, match="2 records"):
        record(LOG, "step", 3)
    with pytest.raises(BenchError, match="0 records"):
        record(LOG, "kick", 1)


def test_main_prints_figures_or_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text(LOG)
    assert main(lambda text: {"t1_ns": record(text, "t1", 1)[0] * 1e9}) == 0
    assert capsys.readouterr().out == "t1_ns = 1.2\n"
    (tmp_path / "run.log").write_text(LOG.replace(COMPLETE, ""))
    assert main(lambda text: {}) == 1
    monkeypatch.delenv("SIGNOFF_DIR")
    assert main(lambda text: {}) == 1
