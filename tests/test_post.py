import numpy as np
import pytest

from eldlogratio import post

OFFSET = 0.012
SLOPE = 0.28
VCM = 0.54


def write_table(path, names, columns):
    lines = [" ".join(names)]
    for row in zip(*columns):
        lines.append(" ".join(f"{value:.12e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def function_record(path, bump_400n=1.0, settle_tau=50e-6, swap_sides=False, sides=("out_p", "out_n")):
    time = np.linspace(0.0, 9e-3, 9001)
    test_windows = {"quarter": (0.5e-3, 1.5e-3, 0.25), "unity": (1.5e-3, 2.5e-3, 1.0), "double": (2.5e-3, 3.5e-3, 2.0)}
    steps = [(3.5e-3, 5e-3, 20.0), (5e-3, 6e-3, 50.0), (6e-3, 7e-3, 125.0), (7e-3, 8e-3, 250.0), (8e-3, 9.1e-3, 400.0)]
    columns = {name: np.zeros_like(time) for name in ("out", "test", "quarter", "unity", "double", "ix_na", "iy_na")}
    columns["ix_na"][:] = 125.0
    columns["iy_na"][:] = 20.0
    ratio = np.full_like(time, 20.0 / 125.0)
    for name, (start, end, value) in test_windows.items():
        inside = (time >= start) & (time < end)
        columns[name][inside] = 1.2
        columns["test"][inside] = 1.2
        ratio[inside] = value
    for start, end, current in steps:
        inside = (time >= start) & (time < end)
        columns["iy_na"][inside] = current
        ratio[inside] = current / 125.0 * (bump_400n if current == 400.0 else 1.0)
    out = OFFSET + SLOPE * np.log(ratio)
    # first-order recovery after test mode
    after = time >= 3.5e-3
    out[after] += 0.05 * np.exp(-(time[after] - 3.5e-3) / settle_tau)
    columns["out"] = out
    out_p = VCM + out / 2
    out_n = VCM - out / 2
    # start-up and a test-mode glitch, both before the window that counts
    out_n[time < 0.2e-3] = 0.0
    out_p[(time >= 1.0e-3) & (time < 1.01e-3)] = 1.2
    if swap_sides:
        out_p, out_n = out_n, out_p
    columns.update(zip(sides, (out_p, out_n)))
    order = ["out", *sides, "test", "quarter", "unity", "double", "ix_na", "iy_na"]
    columns = {name: columns[name] for name in order}
    names = ["time"] + list(columns)
    write_table(path / "function.txt", names, [time] + list(columns.values()))


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def test_function_exact_record(tmp_path, capsys):
    function_record(tmp_path)
    post.function(tmp_path)
    found = figures(capsys)
    assert found["error_pct"] < 1e-3
    assert found["slope_mv"] == pytest.approx(1e3 * SLOPE, rel=1e-6)
    assert found["offset_mv"] == pytest.approx(1e3 * OFFSET, rel=1e-6)
    # 0.05 V decays to 0.1 % of ratio (0.28 mV) after tau * ln(0.05 / 0.28e-3)
    assert found["settle_us"] == pytest.approx(50 * np.log(0.05 / (SLOPE * np.log1p(1e-3))), rel=0.03)


def test_function_finds_a_two_percent_error_at_one_end(tmp_path, capsys):
    function_record(tmp_path, bump_400n=1.02)
    post.function(tmp_path)
    found = figures(capsys)
    assert found["error_pct"] == pytest.approx(2.0, rel=1e-3)
    assert found["error_400n_pct"] == pytest.approx(2.0, rel=1e-3)
    assert abs(found["error_20n_pct"]) < 1e-3


def test_function_low_end_error_is_worst_in_either_order(tmp_path, capsys):
    function_record(tmp_path, bump_400n=0.985)
    post.function(tmp_path)
    found = figures(capsys)
    assert found["error_pct"] == pytest.approx(1.5, rel=1e-3)


def test_function_output_range(tmp_path, capsys):
    function_record(tmp_path)
    post.function(tmp_path)
    found = figures(capsys)
    # both ends come from the 20 nA step, outp low and outn high
    swing = (OFFSET + SLOPE * np.log(20.0 / 125.0)) / 2
    assert found["out_low_v"] == pytest.approx(VCM + swing, abs=1e-6)
    assert found["out_high_v"] == pytest.approx(VCM - swing, abs=1e-6)


def test_function_output_range_takes_either_side(tmp_path, capsys):
    function_record(tmp_path)
    post.function(tmp_path)
    straight = figures(capsys)
    function_record(tmp_path, swap_sides=True)
    post.function(tmp_path)
    swapped = figures(capsys)
    assert swapped["out_low_v"] == pytest.approx(straight["out_low_v"], abs=1e-9)
    assert swapped["out_high_v"] == pytest.approx(straight["out_high_v"], abs=1e-9)


def test_function_missing_side_fails(tmp_path):
    function_record(tmp_path, sides=("out_p", "out_m"))
    with pytest.raises(KeyError, match="out_n"):
        post.function(tmp_path)


def test_function_garbled_side_fails(tmp_path):
    function_record(tmp_path)
    lines = (tmp_path / "function.txt").read_text().splitlines()
    fields = lines[5000].split()
    fields[3] = "nan"
    lines[5000] = " ".join(fields)
    (tmp_path / "function.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="finite"):
        post.function(tmp_path)


def test_function_missing_record_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        post.function(tmp_path)


def test_function_missing_step_fails(tmp_path):
    function_record(tmp_path)
    text = (tmp_path / "function.txt").read_text().replace(" 2.500000000000e+02\n", " 2.600000000000e+02\n")
    (tmp_path / "function.txt").write_text(text)
    with pytest.raises(ValueError, match="250"):
        post.function(tmp_path)


def conformance_file(path, bend):
    lines = []
    for name, ratio in (("quarter", 0.25), ("unity", 1.0), ("double", 2.0)):
        lines.append(f"{name} {OFFSET + SLOPE * np.log(ratio):.9f}")
    for ratio in (0.16, 0.4, 1.0, 2.0, 3.2):
        lines.append(f"{ratio} {OFFSET + SLOPE * np.log(ratio * (bend if ratio == 0.16 else 1.0)):.9f}")
    (path / "conformance.txt").write_text("\n".join(lines) + "\n")


def test_conformance_known_error(tmp_path, capsys):
    conformance_file(tmp_path, 1.01)
    post.conformance(tmp_path)
    assert figures(capsys)["error_pct"] == pytest.approx(1.0, rel=1e-3)


def test_conformance_garbled_line_fails(tmp_path):
    conformance_file(tmp_path, 1.0)
    with open(tmp_path / "conformance.txt", "a") as handle:
        handle.write("unity\n")
    with pytest.raises(ValueError):
        post.conformance(tmp_path)


def wide_file(path, errors):
    lines = [f"{name} {OFFSET + SLOPE * np.log(ratio):.9f}" for name, ratio in (("quarter", 0.25), ("unity", 1.0), ("double", 2.0))]
    for ratio, error in errors.items():
        lines.append(f"{ratio} {OFFSET + SLOPE * np.log(ratio * (1 + error)):.9f}")
    (path / "wide.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("low, high", [(-0.02, 0.05), (-0.05, 0.02)])
def test_wide_worst_of_both_ends(tmp_path, capsys, low, high):
    wide_file(tmp_path, {0.016: low, 1.0: 0.0, 16.0: high})
    post.wide(tmp_path)
    found = figures(capsys)
    assert found["error_2n_pct"] == pytest.approx(100 * low, rel=1e-4)
    assert found["error_2000n_pct"] == pytest.approx(100 * high, rel=1e-4)
    assert found["error_pct"] == pytest.approx(5.0, rel=1e-4)
    assert found["slope_mv"] == pytest.approx(1e3 * SLOPE, rel=1e-6)


def test_wide_missing_test_reading_fails(tmp_path):
    (tmp_path / "wide.txt").write_text("quarter -0.3\nunity 0.01\n0.016 -1.1\n16 0.8\n")
    with pytest.raises(ValueError, match="double"):
        post.wide(tmp_path)


def loop_files(path, stem, kind, gain, pole_hz, second_pole_hz):
    frequency = np.logspace(0, 7, 281)
    s = 2j * np.pi * frequency
    loop = gain / ((1 + s / (2 * np.pi * pole_hz)) * (1 + s / (2 * np.pi * second_pole_hz)))
    # ideal break: the current return ratio is far larger than the voltage one
    vx = -loop / (1 + loop)
    i2 = 1 / (1 + 1e9 * loop)
    sign = -1 if kind == "dm" else 1
    write_table(path / f"{stem}_v.txt", ["frequency", "vxp", "vxp", "vxn", "vxn"],
                [frequency, vx.real, vx.imag, sign * vx.real, sign * vx.imag])
    write_table(path / f"{stem}_i.txt", ["frequency", "ivp", "ivp", "ivn", "ivn"],
                [frequency, -i2.real, -i2.imag, -sign * i2.real, -sign * i2.imag])
    return loop, frequency


def single_loop_files(path, stem, gain, pole_hz, second_pole_hz):
    frequency = np.logspace(0, 8, 321)
    s = 2j * np.pi * frequency
    loop = gain / ((1 + s / (2 * np.pi * pole_hz)) * (1 + s / (2 * np.pi * second_pole_hz)))
    vx = -loop / (1 + loop)
    i2 = 1 / (1 + 1e9 * loop)
    write_table(path / f"{stem}_v.txt", ["frequency", "vxp", "vxp"], [frequency, vx.real, vx.imag])
    write_table(path / f"{stem}_i.txt", ["frequency", "ivp", "ivp"], [frequency, -i2.real, -i2.imag])


@pytest.mark.parametrize("second_pole_hz, low, high", [(1e6, 50, 55), (1e7, 80, 86)])
def test_single_ended_loop_margin(tmp_path, second_pole_hz, low, high):
    # 1 MHz of gain-bandwidth against a second pole at 1 MHz or 10 MHz
    single_loop_files(tmp_path, "vcm_se_a", 1e3, 1e3, second_pole_hz)
    margin, crossover = post.loop_margin(tmp_path, "vcm_se_a", "se")
    assert low < margin < high
    assert 0.5e6 < crossover < 1.1e6


def test_stability_takes_the_worst_case_of_each_loop(tmp_path, capsys):
    # a second pole at the gain-bandwidth gives about 52 degrees, ten
    # times above it about 84 degrees
    loop_files(tmp_path, "log_dm_low", "dm", 1e4, 10.0, 1e5)
    loop_files(tmp_path, "log_dm_high", "dm", 1e4, 10.0, 1e6)
    loop_files(tmp_path, "log_cm_a", "cm", 1e4, 10.0, 1e6)
    loop_files(tmp_path, "gain_dm_a", "dm", 1e4, 10.0, 1e6)
    loop_files(tmp_path, "gain_cm_a", "cm", 1e4, 10.0, 1e5)
    loop_files(tmp_path, "gain_cm_b", "cm", 1e4, 10.0, 1e6)
    single_loop_files(tmp_path, "vcm_se_a", 1e3, 1e3, 1e6)
    single_loop_files(tmp_path, "ref_se_a", 1e3, 1e3, 1e7)
    single_loop_files(tmp_path, "ref_se_b", 1e3, 1e3, 1e6)
    post.stability(tmp_path)
    found = figures(capsys)
    assert found["pm_log_deg"] == pytest.approx(found["log_dm_low_deg"])
    assert found["log_dm_low_deg"] < found["log_dm_high_deg"]
    assert 45 < found["pm_log_deg"] < 55
    assert found["pm_gain_cm_deg"] == pytest.approx(found["gain_cm_a_deg"])
    assert found["pm_gain_deg"] > 80
    assert found["pm_vcm_deg"] == pytest.approx(found["vcm_se_a_deg"])
    assert found["pm_ref_deg"] == pytest.approx(found["ref_se_b_deg"])
    assert found["ref_se_b_deg"] < found["ref_se_a_deg"]


def test_stability_missing_reference_loop_fails(tmp_path):
    for loop, kind in (("log", "dm"), ("log", "cm"), ("gain", "dm"), ("gain", "cm")):
        loop_files(tmp_path, f"{loop}_{kind}_a", kind, 1e4, 10.0, 1e6)
    single_loop_files(tmp_path, "vcm_se_a", 1e3, 1e3, 1e6)
    with pytest.raises(ValueError, match="ref se"):
        post.stability(tmp_path)


def test_stability_missing_loop_fails(tmp_path):
    loop_files(tmp_path, "log_dm_a", "dm", 1e4, 10.0, 1e6)
    with pytest.raises(ValueError, match="log cm"):
        post.stability(tmp_path)


def ripple_files(path, quiet, cathode, slope=SLOPE):
    # a first-order rise from 100 Hz to 100 kHz with quiet(f) = quiet[0] * f / 1 kHz
    frequency = np.logspace(2, 5, 61)
    for stem, scale in (("ripple", quiet), ("ripple_cathode", cathode)):
        transfer = scale * 1j * frequency / 1e3
        names = ["frequency", "frequency", "supply", "supply"]
        columns = [frequency, np.zeros_like(frequency), transfer.real, transfer.imag]
        if stem == "ripple":
            names += ["vcm_ripple", "vcm_ripple", "inx_ripple", "inx_ripple"]
            columns += [1e-4 * np.ones_like(frequency), np.zeros_like(frequency), 3e-3 * np.ones_like(frequency),
                        np.zeros_like(frequency)]
        write_table(path / f"{stem}.txt", names, columns)
    (path / "slope.txt").write_text(f"slope {slope}\n")


def test_ripple_known_transfer(tmp_path, capsys):
    ripple_files(tmp_path, 0.002, 0.5)
    post.ripple(tmp_path)
    found = figures(capsys)
    assert found["transfer_1k_vv"] == pytest.approx(0.002, rel=1e-3)
    assert found["transfer_10k_vv"] == pytest.approx(0.02, rel=1e-3)
    # 10 mV through 0.02 V/V is 0.2 mV, against 0.28 V per neper
    assert found["error_10k_pct"] == pytest.approx(100 * np.expm1(2e-4 / SLOPE), rel=1e-3)
    assert found["ripple_pct"] == pytest.approx(found["error_10k_pct"])
    assert found["cathode_transfer_1k_vv"] == pytest.approx(0.5, rel=1e-3)
    assert found["vcm_transfer_10k_vv"] == pytest.approx(1e-4, rel=1e-6)
    assert found["inx_transfer_1k_vv"] == pytest.approx(3e-3, rel=1e-6)


def test_ripple_takes_the_worse_frequency_in_either_order(tmp_path, capsys):
    frequency = np.logspace(2, 5, 61)
    for stem in ("ripple", "ripple_cathode"):
        # falling with frequency, so 1 kHz is the worse point
        transfer = 0.05 / (1 + 1j * frequency / 1e3)
        write_table(tmp_path / f"{stem}.txt", ["frequency", "frequency", "supply", "supply", "vcm_ripple", "inx_ripple"],
                    [frequency, np.zeros_like(frequency), transfer.real, transfer.imag, 0.01 * transfer.real,
                     0.01 * transfer.real])
    (tmp_path / "slope.txt").write_text(f"slope {SLOPE}\n")
    post.ripple(tmp_path)
    found = figures(capsys)
    assert found["ripple_pct"] == pytest.approx(found["error_1k_pct"])
    assert found["error_1k_pct"] > found["error_10k_pct"]


def test_ripple_missing_cathode_run_fails(tmp_path):
    ripple_files(tmp_path, 0.002, 0.5)
    (tmp_path / "ripple_cathode.txt").unlink()
    with pytest.raises(FileNotFoundError):
        post.ripple(tmp_path)


def test_ripple_garbled_slope_fails(tmp_path):
    ripple_files(tmp_path, 0.002, 0.5)
    (tmp_path / "slope.txt").write_text("slope\n")
    with pytest.raises(ValueError, match="slope"):
        post.ripple(tmp_path)


def test_ripple_short_sweep_fails(tmp_path):
    frequency = np.logspace(2, 3.5, 31)
    for stem in ("ripple", "ripple_cathode"):
        write_table(tmp_path / f"{stem}.txt", ["frequency", "supply", "vcm_ripple", "inx_ripple"],
                    [frequency] + [0.01 * np.ones_like(frequency)] * 3)
    (tmp_path / "slope.txt").write_text(f"slope {SLOPE}\n")
    with pytest.raises(ValueError, match="10000"):
        post.ripple(tmp_path)


def sampling_record(path, tau, step):
    time = np.concatenate([np.linspace(0, 50e-6, 501, endpoint=False), np.linspace(50e-6, 150e-6, 10001)])
    out = np.full_like(time, -0.45)
    after = time >= 50e-6
    out[after] -= step * np.exp(-(time[after] - 50e-6) / tau)
    write_table(path / "sampling.txt", ["time", "out", "out_p", "out_n"], [time, out, out, out])
    (path / "slope.txt").write_text(f"slope {SLOPE}\n")


@pytest.mark.parametrize("tau", [1e-6, 2e-6])
def test_sampling_settles_as_its_time_constant(tmp_path, capsys, tau):
    sampling_record(tmp_path, tau, 0.2)
    post.sampling(tmp_path)
    found = figures(capsys)
    band = SLOPE * np.log1p(1e-3)
    assert found["settle_us"] == pytest.approx(1e6 * tau * np.log(0.2 / band), rel=0.02)
    assert found["step_mv"] == pytest.approx(200, rel=1e-6)


def test_sampling_that_never_settles_fails(tmp_path):
    sampling_record(tmp_path, 60e-6, 0.2)
    with pytest.raises(ValueError, match="settles"):
        post.sampling(tmp_path)


def test_response_reads_both_outputs(tmp_path, capsys):
    frequency = np.logspace(1, 6, 101)
    s = 2j * np.pi * frequency
    log = 1 / (1 + s / (2 * np.pi * 4e3))
    full = 8 / ((1 + s / (2 * np.pi * 4e3)) * (1 + s / (2 * np.pi * 6e3)))
    write_table(tmp_path / "response.txt", ["frequency", "frequency", "out", "out", "out_gain", "out_gain"],
                [frequency, np.zeros_like(frequency), log.real, log.imag, full.real, full.imag])
    post.response(tmp_path)
    found = figures(capsys)
    assert found["bw_khz"] == pytest.approx(4.0, rel=0.01)
    assert 2.5 < found["bw_out_khz"] < 3.5


def test_response_without_the_gain_stage_output_fails(tmp_path):
    frequency = np.logspace(1, 6, 101)
    log = 1 / (1 + 1j * frequency / 4e3)
    write_table(tmp_path / "response.txt", ["frequency", "out", "out"], [frequency, log.real, log.imag])
    with pytest.raises(KeyError, match="out_gain"):
        post.response(tmp_path)
