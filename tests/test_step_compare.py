# Time-step comparison tests

import pytest

from measure import step_compare
from measure.tables import MeasureError

CASE = "ff_hot_cmsel_0.5_vppd_0.04"


def case(root, tmax, truncation, figures, bench="wake"):
    folder = root / "spec" / bench / f"{CASE}_tmax_{tmax}_truncation_{truncation}_sample_1"
    folder.mkdir(parents=True)
    lines = [f"{name} = {value}" for name, value in figures.items()]
    (folder / "post.log").write_text("reading traces\n" + "\n".join(lines) + "\n")
    return folder


BASE = {"wake_count": 0, "wake_ns": 2000, "env_v": 1.07822, "envref_v": 1.11546, "idle_ua": 458.0,
        "cal_cycles": 48.98}


def test_time_units():
    assert step_compare.seconds("400p") == pytest.approx(4e-10)
    assert step_compare.seconds("0.2n") == pytest.approx(2e-10)
    assert step_compare.seconds("1e-10") == pytest.approx(1e-10)
    with pytest.raises(MeasureError):
        step_compare.seconds("fast")


def test_case_key_drops_settings():
    key, setting = step_compare.case_key(f"{CASE}_tmax_400p_truncation_7.0_sample_3")
    assert key == f"{CASE}_sample_3"
    assert setting == (pytest.approx(4e-10), 7.0)


def test_unchanged_figures_pass(tmp_path, capsys):
    case(tmp_path, "200p", "7.0", BASE)
    case(tmp_path, "400p", "7.0", dict(BASE, env_v=1.07830, idle_ua=458.3))
    assert step_compare.main([str(tmp_path)]) == 0
    assert "unchanged" in capsys.readouterr().out


def test_finest_step_is_the_reference_in_either_order(tmp_path, capsys):
    case(tmp_path, "400p", "7.0", dict(BASE, envref_v=1.11646))
    case(tmp_path, "200p", "7.0", BASE)
    assert step_compare.main([str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "tmax 400 ps, truncation 7 against tmax 200 ps" in out
    assert "envref_v (1.11546 against 1.11646)" in out


def test_a_changed_count_fails(tmp_path):
    case(tmp_path, "200p", "7.0", BASE)
    case(tmp_path, "400p", "7.0", dict(BASE, wake_count=1))
    assert step_compare.main([str(tmp_path)]) == 1


def test_a_doubled_level_fails(tmp_path):
    case(tmp_path, "200p", "7.0", BASE)
    case(tmp_path, "400p", "7.0", dict(BASE, idle_ua=916.0))
    assert step_compare.main([str(tmp_path)]) == 1


def test_a_wake_one_decision_later_fails(tmp_path):
    case(tmp_path, "50p", "1.0", dict(BASE, wake_ns=100.3))
    case(tmp_path, "400p", "7.0", dict(BASE, wake_ns=110.3))
    assert step_compare.main([str(tmp_path)]) == 1


def test_a_missing_figure_fails(tmp_path):
    case(tmp_path, "200p", "7.0", BASE)
    case(tmp_path, "400p", "7.0", {name: value for name, value in BASE.items() if name != "env_v"})
    assert step_compare.main([str(tmp_path)]) == 1


def test_garbled_value_is_an_error(tmp_path):
    case(tmp_path, "200p", "7.0", BASE)
    case(tmp_path, "400p", "7.0", dict(BASE, env_v="nan"))
    assert step_compare.main([str(tmp_path)]) == 2


def test_lone_setting_is_an_error(tmp_path):
    case(tmp_path, "200p", "7.0", BASE)
    assert step_compare.main([str(tmp_path)]) == 2


def test_empty_folder_is_an_error(tmp_path):
    assert step_compare.main([str(tmp_path)]) == 2


def test_settings_from_two_folders_pair_up(tmp_path):
    case(tmp_path / "fine", "50p", "1.0", BASE)
    case(tmp_path / "bench", "400p", "7.0", dict(BASE, env_v=1.07832))
    assert step_compare.main([str(tmp_path / "fine"), str(tmp_path / "bench")]) == 0


def test_logic_line_samples_hold_to_a_millivolt(tmp_path):
    case(tmp_path, "100p", "1.0", dict(BASE, p4=-1.8e-6, p3=1.8))
    case(tmp_path, "400p", "7.0", dict(BASE, p4=4.1e-7, p3=1.8))
    assert step_compare.main([str(tmp_path)]) == 0
    case(tmp_path / "flipped", "100p", "1.0", dict(BASE, p4=-1.8e-6))
    case(tmp_path / "flipped", "400p", "7.0", dict(BASE, p4=1.8))
    assert step_compare.main([str(tmp_path / "flipped")]) == 1
