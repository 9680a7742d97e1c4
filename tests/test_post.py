# ----------------------------------------------------------------------------
# test_post.py  worst picks of the transient reductions
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from skydsa import post

TONE = 14e9


def write_table(path, time, vectors):
    names = ["time", *vectors]
    rows = np.column_stack([time, *vectors.values()])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def figures(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def write_sp64(path, grid, attenuation_db):
    """sp64.txt of matched states with these attenuations, forward and reverse run per state."""
    names = "frequency rfin rfin rfout rfout"
    blocks = []
    for row in attenuation_db:
        half = 0.5 * 10 ** (-row / 20) * np.exp(-1j * np.radians(3 * row))
        for near, far in ((np.full(len(grid), 0.5 + 0j), half), (half, np.full(len(grid), 0.5 + 0j))):
            lines = [f"{hertz:.9e} {a.real:.12e} {a.imag:.12e} {b.real:.12e} {b.imag:.12e}" for hertz, a, b in zip(grid, near, far)]
            blocks.append(names + "\n" + "\n".join(lines))
    path.write_text("\n".join(blocks) + "\n")


def held_tone(levels_db, hold):
    time = np.linspace(0, hold * len(levels_db), int(round(hold * len(levels_db) / 2e-12)) + 1)
    amplitude = 10 ** (np.array(levels_db)[np.minimum((time // hold).astype(int), len(levels_db) - 1)] / 20)
    return time, amplitude * np.sin(2 * np.pi * TONE * time)


@pytest.mark.parametrize("errors", [(0.1, -0.3, 0.2), (0.2, -0.3, 0.1)])
def test_func_reports_the_worst_held_state_in_either_order(tmp_path, monkeypatch, capsys, errors):
    codes = [0, 21, 42, 63]
    levels = [-20.0] + [-20.0 - 0.5 * code - error for code, error in zip(codes[1:], errors)]
    time, value = held_tone(levels, 5e-9)
    write_table(tmp_path / "func.txt", time, {"v(rfout)": value})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["func", "--hold", "5e-9", "--window", "2e-9", "--codes", *map(str, codes)]) == 0
    found = figures(capsys)
    assert found["state_err_db"] == pytest.approx(0.3, abs=1e-3)
    assert found["err_code21_db"] == pytest.approx(errors[0], abs=1e-3)


@pytest.mark.parametrize("order", [(0.2, 0.6), (0.6, 0.2)])
def test_p1db_reports_the_more_compressed_state_in_either_order(tmp_path, monkeypatch, capsys, order):
    time = np.linspace(0, 3e-9, 1501)
    tone = np.sin(2 * np.pi * TONE * time)
    low, high = -20.0, 5.0
    vectors = {}
    for state, compression in zip(("ref", "fs"), order):
        vectors[f"v(out_{state}_low)"] = 10 ** ((low - 3) / 20) * tone
        vectors[f"v(out_{state}_high)"] = 10 ** ((high - 3 - compression) / 20) * tone
    write_table(tmp_path / "p1db.txt", time, vectors)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["p1db", "--low-dbm", str(low), "--high-dbm", str(high)]) == 0
    found = figures(capsys)
    assert found["comp_5dbm_db"] == pytest.approx(0.6, abs=1e-3)
    assert found["comp_ref_db"] == pytest.approx(order[0], abs=1e-3)


def test_func_fails_without_its_data(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["func", "--hold", "5e-9", "--codes", "0", "21"]) == 1


def test_compression_point_interpolates_between_swept_powers():
    power = [-20, 0, 5, 10]
    gain = [-3.0, -3.0, -3.5, -4.5]
    assert post.compression_point(power, gain) == pytest.approx(7.5)
    assert post.compression_point(power, gain, 0.5) == pytest.approx(5.0)


def test_compression_point_is_none_when_the_sweep_stays_linear():
    assert post.compression_point([-20, 0, 15], [-3.0, -3.1, -3.9]) is None


@pytest.mark.parametrize("errors", [(-0.3, 0.2), (-0.2, 0.3)])
def test_sp64_prints_the_worst_state_and_steps_with_where_they_lie(tmp_path, monkeypatch, capsys, errors):
    grid = np.linspace(10e9, 18e9, 17)
    attenuation = 0.5 * np.arange(64)[:, None] + np.zeros(len(grid))
    attenuation[37, 5] += errors[0]
    attenuation[12, 14] += errors[1]
    write_sp64(tmp_path / "sp64.txt", grid, attenuation)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["sp64"]) == 0
    lines = capsys.readouterr().out.splitlines()
    found = {name: float(value) for name, value in (line.split(" = ") for line in lines if not line.startswith("#"))}
    notes = [line for line in lines if line.startswith("#")]
    assert found["state_err_max_db"] == pytest.approx(0.3, abs=1e-6)
    if errors[0] == -0.3:
        assert "# state_err_max_db is -0.3000 dB in code 37 at 12.5 GHz" in notes
        assert found["step_max_db"] == pytest.approx(0.8, abs=1e-6)
        assert found["step_min_db"] == pytest.approx(0.2, abs=1e-6)
        assert "# step_max_db is from code 37 to 38 at 12.5 GHz" in notes
        assert "# step_min_db is from code 36 to 37 at 12.5 GHz" in notes
    else:
        assert "# state_err_max_db is +0.3000 dB in code 12 at 17 GHz" in notes
        assert "# step_max_db is from code 11 to 12 at 17 GHz" in notes
        assert "# step_min_db is from code 12 to 13 at 17 GHz" in notes
    assert all("=" not in line for line in notes)


def test_sp64_fails_without_its_data(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["sp64"]) == 1
    assert "sp64.txt: no such file" in capsys.readouterr().err


def serial_tone(bump_db, step_error_db, reset_error_db, settle_ns):
    """Code 31 with a bump in the shift, a settling step to code 32 at 120 ns and RSTB at 150 ns."""
    time = np.arange(0, 170e-9, 2e-12)
    level = np.full(len(time), -20.0)
    level[(time > 105e-9) & (time < 107e-9)] += bump_db
    after = time >= 120e-9
    level[after] = -20.5 - step_error_db + 3.0 * (time[after] >= 120e-9) * (time[after] < 120e-9 + settle_ns * 1e-9)
    level[time >= 150e-9] = -36.0 - reset_error_db
    return time, 10 ** (level / 20) * np.sin(2 * np.pi * TONE * time)


@pytest.mark.parametrize("errors", [(0.2, -0.4), (-0.4, 0.2)])
def test_serial_reports_the_worse_step_and_the_settling(tmp_path, monkeypatch, capsys, errors):
    time, value = serial_tone(0.05, *errors, settle_ns=6)
    write_table(tmp_path / "serial.txt", time, {"v(rfout)": value})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["serial", "--tone", "100e-9", "--latch", "120e-9", "--reset", "150e-9"]) == 0
    found = figures(capsys)
    assert found["state_err_db"] == pytest.approx(0.4, abs=1e-3)
    assert found["step_31_32_db"] == pytest.approx(0.5 + errors[0], abs=1e-3)
    assert found["step_31_63_db"] == pytest.approx(16 + errors[1], abs=1e-3)
    assert found["settle_ns"] == pytest.approx(6, abs=0.3)
    assert found["shift_disturb_db"] == pytest.approx(0.05, abs=0.01)


def test_serial_fails_when_the_times_are_out_of_order(tmp_path, monkeypatch):
    time, value = serial_tone(0.0, 0.0, 0.0, settle_ns=6)
    write_table(tmp_path / "serial.txt", time, {"v(rfout)": value})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["serial", "--tone", "100e-9", "--latch", "160e-9", "--reset", "150e-9"]) != 0
