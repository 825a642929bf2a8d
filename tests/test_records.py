import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("records", ROOT / "model" / "records.py")
records = importlib.util.module_from_spec(spec)
spec.loader.exec_module(records)

PARAMETERS = """# made for this test
vdd 0.75
c_fixed 4e-15
c_row 0.75e-15
v_trip 0.3
t_buf_fall 0.2
t_buf_rise 0.1
points 2
0 0 0 0 0 0
0.75 1e-6 1e-9 1e-10 1e-11 1e-12
"""


def write(tmp_path, text, name="column_parameters.txt"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


# VMIN

def test_vmin_is_the_last_supply_of_the_passing_run_from_the_top():
    points = {0.75: (300, 200), 0.7: (200, 150), 0.65: (100, 120), 0.6: (99, 150), 0.55: (200, 150)}
    assert records.vmin(points) == 0.65


@pytest.mark.parametrize("failing", [(99, 300), (300, 99)])
def test_either_value_short_of_the_margin_ends_the_run(failing):
    points = {0.75: (300, 200), 0.7: failing, 0.65: (150, 120)}
    assert records.vmin(points) == 0.75


def test_vmin_in_either_order_of_entry():
    points = {0.6: (110, 110), 0.75: (300, 200), 0.7: (200, 150)}
    assert records.vmin(points) == 0.6
    assert records.vmin(dict(reversed(list(points.items())))) == 0.6


def test_vmin_at_another_margin():
    points = {0.75: (300, 200), 0.7: (60, 150), 0.65: (20, 120)}
    assert records.vmin(points) == 0.75
    assert records.vmin(points, margin=50) == 0.7
    assert records.vmin(points, margin=0) == 0.65


def test_no_vmin_when_the_highest_supply_fails():
    assert records.vmin({0.75: (-5, 100), 0.7: (150, 150)}) is None


# PARAMETERS AND WINDOW

def test_parameters_are_read(tmp_path):
    parameters = records.read_parameters(write(tmp_path, PARAMETERS))
    assert parameters["vdd"] == 0.75
    assert records.bitline(parameters, 64) == pytest.approx(52e-15)


def test_window_scales_with_the_bitline(tmp_path):
    parameters = records.read_parameters(write(tmp_path, PARAMETERS))
    assert records.scaled_window(10.0, parameters, 64) == pytest.approx(10.0)
    assert records.scaled_window(10.0, parameters, 1024) == pytest.approx(10.0 * 772 / 52)
    assert records.scaled_window(10.0, parameters, 16) == pytest.approx(10.0 * 16 / 52)


def test_missing_parameter_fails(tmp_path):
    with pytest.raises(records.RecordError, match="no c_row"):
        records.read_parameters(write(tmp_path, PARAMETERS.replace("c_row 0.75e-15\n", "")))


def test_garbled_parameter_fails(tmp_path):
    with pytest.raises(records.RecordError, match="unreadable"):
        records.read_parameters(write(tmp_path, PARAMETERS.replace("v_trip 0.3", "v_trip 0.3 V")))


def test_missing_file_fails(tmp_path):
    with pytest.raises(records.RecordError, match="missing"):
        records.read_parameters(str(tmp_path / "absent.txt"))


def test_window_without_its_figure_line_fails(tmp_path, capsys):
    write(tmp_path, PARAMETERS)
    write(tmp_path, "window_ns 3.4\n", "window.txt")
    assert records.main([str(tmp_path), "-o", str(tmp_path / "records.txt")]) == 1
    assert "window.txt printed no window_ns" in capsys.readouterr().err


# MODEL

def test_model_margins_follow_the_leakage(tmp_path):
    # A read current of 1 uA on 52 fF takes a stored 0 well below 0.3 V in 50 ns, and a stored 1
    # under 63 leaky zeros droops more than under 32.
    table = "".join(f"{v:.3f} {1e-6 if v > 0 else 0:.3e} 1e-12 {2e-10 * v / 0.75:.3e} 1e-12 0\n"
                    for v in [0.75 * k / 10 for k in range(11)])
    path = write(tmp_path, PARAMETERS.split("points")[0] + "points 11\n" + table)
    margins = records.run_margins(path, 64, 50.0, str(tmp_path))
    assert margins[("scrambled", 0)] > 200
    assert margins[("unscrambled", 1)] < margins[("scrambled", 1)]
    droop_scrambled = 0.75 - margins[("scrambled", 1, "rbl")]
    droop_unscrambled = 0.75 - margins[("unscrambled", 1, "rbl")]
    assert droop_unscrambled / droop_scrambled == pytest.approx(63 / 32, rel=0.05)
