import numpy as np
import pytest

from genbq import measure, post

FREQUENCY = np.logspace(1, 9, 321)


def one_pole_records(unity_hz, second_pole_hz):
    """Probe records of an amplifier with gain 1e4, a pole that puts unity near unity_hz and a second pole."""
    s = 2j * np.pi * FREQUENCY
    gain = 1e4 / (1 + s * 1e4 / (2 * np.pi * unity_hz)) / (1 + s / (2 * np.pi * second_pole_hz))
    output_impedance = 1e3 + 0 * s
    load_impedance = 1e9 + 0 * s
    vb1 = load_impedance / (output_impedance + load_impedance * (1 + gain))
    va1 = vb1 - 1
    v2 = output_impedance * load_impedance / (output_impedance + load_impedance * (1 + gain))
    current = -(1 + gain) * v2 / output_impedance
    return va1, vb1, current


def write_complex(path, names, columns):
    header = "frequency " + " ".join(f"{name} {name}" for name in names)
    rows = [" ".join([f"{FREQUENCY[k]:.10e}"] + [f"{c[k].real:.10e} {c[k].imag:.10e}" for c in columns]) for k in range(len(FREQUENCY))]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def write_loop(folder, second_poles, points=(0.1, -0.2, 0.3, -0.05)):
    voltage_names, voltage_columns, current_names, current_columns = [], [], [], []
    for name, pole in zip(("11", "12", "22", "21"), second_poles):
        va, vb, current = one_pole_records(1e6, pole)
        voltage_names += [f"v(a{name})", f"v(b{name})"]
        voltage_columns += [va, vb]
        current_names.append(f"i(vt{name})")
        current_columns.append(-current)
    write_complex(folder / "loop_voltage.data", voltage_names, voltage_columns)
    write_complex(folder / "loop_current.data", current_names, current_columns)
    (folder / "loop_point.data").write_text(" ".join(str(p) for p in points) + "\n")


@pytest.mark.parametrize("poles", [(1e7, 2e6, 1e7, 3e6), (2e6, 1e7, 3e6, 1e7)])
def test_loop_takes_the_worse_phase_of_each_integrator_in_either_order(tmp_path, poles):
    write_loop(tmp_path, poles)
    figures = post.loop(tmp_path)
    worse_first = min(figures["pm11_deg"], figures["pm12_deg"])
    assert figures["pm1_deg"] == worse_first
    assert figures["pm2_deg"] == min(figures["pm22_deg"], figures["pm21_deg"])
    # a second pole at 2 MHz leaves less margin than one at 10 MHz
    assert figures["pm1_deg"] < 70 < max(figures["pm11_deg"], figures["pm12_deg"])
    assert figures["pm2_deg"] > figures["pm1_deg"]


def test_loop_margin_of_a_known_two_pole_loop(tmp_path):
    write_loop(tmp_path, (1e6, 1e7, 1e7, 1e7))
    # unity near 1 MHz with the second pole at 1 MHz: |T| = 1 at w^2 = (sqrt(5) - 1) / 2 of the pole
    expected = 90 - np.degrees(np.arctan(np.sqrt((np.sqrt(5) - 1) / 2)))
    assert post.loop(tmp_path)["pm11_deg"] == pytest.approx(expected, abs=0.3)


@pytest.mark.parametrize("points,worst", [((0.1, -0.2, 0.3, -0.05), 0.3), ((-0.4, 0.2, 0.3, 0.05), 0.4)])
def test_loop_dc_error_is_the_largest_in_magnitude(tmp_path, points, worst):
    write_loop(tmp_path, (1e7,) * 4, points)
    assert post.loop(tmp_path)["dc_error_mv"] == pytest.approx(worst)


def test_loop_fails_without_its_records(tmp_path):
    write_loop(tmp_path, (1e7,) * 4)
    (tmp_path / "loop_current.data").unlink()
    with pytest.raises(measure.MeasureError):
        post.loop(tmp_path)


def test_loop_fails_on_a_short_operating_point_record(tmp_path):
    write_loop(tmp_path, (1e7,) * 4)
    (tmp_path / "loop_point.data").write_text("0.1 0.2\n")
    with pytest.raises(measure.MeasureError):
        post.loop(tmp_path)


def test_main_fails_on_a_missing_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["tone"]) == 1
    assert "missing" in capsys.readouterr().err
