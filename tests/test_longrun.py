import pytest

from samsha import longrun, measure
from samsha.benchplan import LONG_TONES


def post_log(folder, bench, lines, corner="tt"):
    path = folder / "spec" / bench / corner
    path.mkdir(parents=True)
    (path / "post.log").write_text("\n".join(lines) + "\n")


def test_figures_of_a_post_log(tmp_path):
    post_log(tmp_path, "long", ["gain_db = 10.5", "bw_khz = 450"])
    assert longrun.read_figures(tmp_path, "long") == {"gain_db": 10.5, "bw_khz": 450.0}


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="did not finish"):
        longrun.read_figures(tmp_path, "long_fine")


def test_a_garbled_figure_fails(tmp_path):
    post_log(tmp_path, "long", ["gain_db = ten"])
    with pytest.raises(measure.MeasureError, match="not a figure"):
        longrun.read_figures(tmp_path, "long")


def test_an_empty_log_fails(tmp_path):
    post_log(tmp_path, "long", ["shaper_long: the run ends before the record does"])
    with pytest.raises(measure.MeasureError, match="no figure"):
        longrun.read_figures(tmp_path, "long")


def test_a_missing_tone_fails():
    figures = {f"tone_{frequency / 1e3:g}k_db": 0.0 for frequency, _ in LONG_TONES[1:]}
    with pytest.raises(measure.MeasureError, match="tone_50k_db"):
        longrun.tone_gains(figures)


def test_convergence_in_both_orders():
    coarse = {"gain_db": 10.0, "atten_3m_db": 40.0, "bw_khz": 450.0}
    fine = {"gain_db": 10.04, "atten_3m_db": 39.9, "bw_khz": 454.5}
    forward, backward = longrun.convergence(coarse, fine), longrun.convergence(fine, coarse)
    assert forward["gain_db"] == pytest.approx(0.04) and backward["gain_db"] == pytest.approx(0.04)
    assert forward["atten_3m_db"] == pytest.approx(0.1)
    # the fraction is taken of the fine run's bandwidth
    assert forward["bw"] == pytest.approx(4.5 / 454.5) and backward["bw"] == pytest.approx(4.5 / 450.0)


def test_model_curve_is_zero_at_the_reference_and_falls():
    low, high = longrun.model_curve([50e3, 3e6])
    assert low == pytest.approx(0.0, abs=1e-9) and high < -30


def test_the_load_lowers_the_model_gain_about_as_the_hand_formula():
    bare, loaded = longrun.model_figures(loaded=False), longrun.model_figures()
    # 20 log(1 + CL/Cs) with CL of 100 fF and Cs of 12 units of 100 fF is 0.70 dB
    assert bare["gain_db"] - loaded["gain_db"] == pytest.approx(0.695, abs=0.1)
    assert bare["bw_khz"] == pytest.approx(456.4, abs=0.1)
