import pytest

import measure
from measure import MeasureError


def write_values(folder, step_out_v=3.49e-3, gain_full=95.0, gain_quarter=94.4, isrc_quarter_pa=17.47,
                 leave_out=None):
    values = {"out_full_v": 1.04386, "gain_full": gain_full, "step_out_v": step_out_v,
              "isrc_quarter_pa": isrc_quarter_pa, "gain_quarter": gain_quarter}
    lines = [f"{name} = {value}" for name, value in values.items() if name != leave_out]
    (folder / "setting_step.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("step_out_v, gain, expected_uv", [(3.49e-3, 95.0, 36.74), (-2.52e-3, 95.0, -26.53),
                                                         (6.28e-3, 47.5, 132.2)])
def test_step_is_referred_to_the_input_with_its_sign(tmp_path, step_out_v, gain, expected_uv):
    write_values(tmp_path, step_out_v=step_out_v, gain_full=gain, gain_quarter=gain)
    figures = measure.post_setting_step(tmp_path)
    assert figures["step_uv"] == pytest.approx(expected_uv, rel=1e-3)
    assert figures["step_out_mv"] == pytest.approx(1e3 * step_out_v)


@pytest.mark.parametrize("full, quarter", [(95.0, 0.385), (0.385, 95.0), (95.0, 80.0)])
def test_quarter_setting_off_the_amplifier_fails(tmp_path, full, quarter):
    write_values(tmp_path, gain_full=full, gain_quarter=quarter)
    with pytest.raises(MeasureError, match="operating point"):
        measure.post_setting_step(tmp_path)


@pytest.mark.parametrize("current", [1e-07, 4.0, float("nan")])
def test_stopped_source_at_the_quarter_setting_fails(tmp_path, current):
    write_values(tmp_path, isrc_quarter_pa=current)
    with pytest.raises(MeasureError, match="quarter"):
        measure.post_setting_step(tmp_path)


@pytest.mark.parametrize("name", ["step_out_v", "gain_full", "gain_quarter", "isrc_quarter_pa"])
def test_missing_value_fails(tmp_path, name):
    write_values(tmp_path, leave_out=name)
    with pytest.raises(MeasureError, match=name):
        measure.post_setting_step(tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.post_setting_step(tmp_path)


def test_garbled_value_fails(tmp_path):
    (tmp_path / "setting_step.txt").write_text("out_full_v = 1.04\nstep_out_v = 3.4.9e-3\n")
    with pytest.raises(MeasureError, match="not a number"):
        measure.post_setting_step(tmp_path)
