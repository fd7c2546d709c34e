# ----------------------------------------------------------------------------
# test_records.py    figures read back from run logs
# ----------------------------------------------------------------------------
import pytest

from allband import MeasurementError
from allband.records import commit, list_table, paragraph, read_figures, require, run_figures, spread


def test_figures_from_echo_print_and_meas(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                   "v_a_v = 0.303674\n"
                   "a_max               =  5.107476e+00 at=  5.147571e+07\n"
                   "gm3_ms = -4.066419e+01\n"
                   "v_a_v = 0.25\n")
    assert read_figures([log]) == {"v_a_v": 0.25, "a_max": 5.107476, "gm3_ms": -40.66419}


def test_post_log_follows_the_deck(tmp_path):
    (tmp_path / "run.log").write_text("nf_db = 9\n")
    (tmp_path / "post.log").write_text("nf_db = 3.5\nshare_inv_m3 = 0.5\n")
    assert run_figures(tmp_path, post=True) == {"nf_db": 3.5, "share_inv_m3": 0.5}
    assert run_figures(tmp_path) == {"nf_db": 9.0}


@pytest.mark.parametrize("text", ["v_a_v = 0.3x\n", "v_a_v = nan\n", "no figure here\n", ""])
def test_garbled_or_empty_logs_fail(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(MeasurementError):
        run_figures(tmp_path)


def test_missing_logs_and_figures_fail(tmp_path):
    (tmp_path / "run.log").write_text("v_a_v = 0.3\n")
    with pytest.raises(MeasurementError, match="post.log"):
        run_figures(tmp_path, post=True)
    with pytest.raises(MeasurementError, match="v_b_v"):
        require({"v_a_v": 0.3}, ["v_a_v", "v_b_v"], "tt")


def test_commit_is_a_short_hash():
    assert len(commit().split()[0]) >= 7


def test_tilde_binds_words_and_tables_check_their_width():
    lines = paragraph("word " * 14 + "1.2~GHz", width=72)
    assert "1.2 GHz" in lines[1] and lines[-1] == ""
    with pytest.raises(MeasurementError):
        list_table(["a", "b"], [["1", "2", "3"]])


@pytest.mark.parametrize("values", [[3.0, 1.0, 2.0, 6.0], [6.0, 2.0, 1.0, 3.0]])
def test_spread_picks_the_worst_in_either_order(values):
    mean, sigma, worst = spread(values, "high")
    assert mean == pytest.approx(3.0)
    assert sigma == pytest.approx((14 / 3) ** 0.5)
    assert values[worst] == 6.0
    assert values[spread(values, "low")[2]] == 1.0
    assert values[spread(values, "mean")[2]] == 6.0


def test_spread_of_too_few_or_bad_samples_fails():
    with pytest.raises(MeasurementError):
        spread([1.0], "high")
    with pytest.raises(MeasurementError):
        spread([1.0, float("nan")], "high")
    with pytest.raises(MeasurementError):
        spread([1.0, 2.0], "upward")
