import pytest

from hakion import post

VDD = 1.8


def table(path, rows, names):
    lines = [" ".join(names)]
    lines += [" ".join(f"{v:.9g}" for v in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def transfer_rows(codes, holds, phs=None):
    # each conversion: VALID low for 3 samples, then high for 3, code bits steady
    rows, time = [], 0.0
    phs = phs or [7.0] * len(codes)
    for code, hold, ph in zip(codes, holds, phs):
        for valid in (0, 0, 0, 1, 1, 1):
            bits = [VDD if code >> k & 1 else 0.0 for k in range(7, -1, -1)]
            rows.append([time, VDD * valid, VDD, hold] + bits + [(7 - ph) * 0.0167])
            time += 1e-7
    return rows


NAMES = ["time", "v(valid)", "v(vdd)", "ihold"] + [f"v(code{k})" for k in range(7, -1, -1)] + ["v(sol)"]


def test_transfer_figures(tmp_path):
    codes = [99] + [20 + 22 * x for x in range(9)]
    codes[5] += 3
    holds = [1e-6] + [0.5e-6 + 0.7e-6 * x for x in range(9)]
    table(tmp_path / "transfer.txt", transfer_rows(codes, holds), NAMES)
    columns = post.read_table(tmp_path / "transfer.txt")
    figures = post.transfer(columns, 1, post.PH_VALUES)
    assert figures["code_1"] == codes[1]
    assert figures["clipped_codes"] == 0
    assert figures["fit_error_lsb"] == pytest.approx(8 / 3)
    assert figures["hold_fit_error_pct"] == pytest.approx(0, abs=1e-6)


def test_inputs_from_the_solution(tmp_path):
    phs = [7.0, 2.3, 3.1, 4.6, 5.2, 6.9, 8.4, 9.0, 10.7, 11.8]
    codes = [128] + [round(128 - 15 * (ph - 7)) for ph in phs[1:]]
    holds = [7.2e-6] + [7.2e-6 - 0.35e-6 * (ph - 7) for ph in phs[1:]]
    table(tmp_path / "transfer.txt", transfer_rows(codes, holds, phs), NAMES)
    figures = post.transfer(post.read_table(tmp_path / "transfer.txt"), 1)
    assert [figures[f"ph_{k}"] for k in range(1, 10)] == pytest.approx(phs[1:])
    assert figures["code_slope_per_ph"] == pytest.approx(-15, abs=0.2)
    assert figures["hold_fit_error_pct"] == pytest.approx(0, abs=1e-6)


def test_held_current_read_before_valid(tmp_path):
    # the hold tracks a 7.2 uA reference while VALID is high; the held signal comes before
    codes = [128] + [20 + 25 * x for x in range(9)]
    holds = [7.2e-6] + [4.5e-6 + 0.7e-6 * x + (0.05e-6 if x == 4 else 0) for x in range(9)]
    rows = transfer_rows(codes, holds)
    for row in rows:
        if row[1] > 0:
            row[3] = 7.2e-6
    table(tmp_path / "transfer.txt", rows, NAMES)
    figures = post.transfer(post.read_table(tmp_path / "transfer.txt"), 1, post.PH_VALUES)
    assert figures["hold_span_ua"] == pytest.approx(5.6)
    assert figures["hold_fit_error_pct"] == pytest.approx(100 * 0.05 * 8 / 9 / 5.6, rel=1e-3)


def test_solution_that_never_steps_fails(tmp_path):
    codes = [99] + [20 + 22 * x for x in range(9)]
    table(tmp_path / "transfer.txt", transfer_rows(codes, [1e-6] * 10), NAMES)
    with pytest.raises(post.BenchDataError):
        post.transfer(post.read_table(tmp_path / "transfer.txt"), 1)


def test_clipped_codes_are_counted(tmp_path):
    codes = [0, 0, 0, 10, 60, 110, 160, 210, 255, 255]
    holds = [1e-6 * k for k in range(10)]
    table(tmp_path / "transfer.txt", transfer_rows(codes, holds), NAMES)
    figures = post.transfer(post.read_table(tmp_path / "transfer.txt"), 1, post.PH_VALUES)
    assert figures["clipped_codes"] == 4


def test_bit_order(tmp_path):
    codes = [0] + [1, 2, 4, 8, 16, 32, 64, 128, 129]
    table(tmp_path / "transfer.txt", transfer_rows(codes, [float(k) for k in range(10)]), NAMES)
    figures = post.transfer(post.read_table(tmp_path / "transfer.txt"), 1, post.PH_VALUES)
    assert [figures[f"code_{k}"] for k in range(1, 10)] == codes[1:]


def test_too_few_strobes_fail(tmp_path):
    table(tmp_path / "transfer.txt", transfer_rows([1, 2, 3], [1, 2, 3]), NAMES)
    with pytest.raises(post.BenchDataError):
        post.transfer(post.read_table(tmp_path / "transfer.txt"), 1, post.PH_VALUES)


def test_missing_file_fails(tmp_path):
    assert post.main(["transfer", "--dir", str(tmp_path)]) == 1


def test_garbled_line_fails(tmp_path):
    (tmp_path / "transfer.txt").write_text("time v(valid)\n0 1\n1e-9 nonsense\n")
    with pytest.raises(post.BenchDataError):
        post.read_table(tmp_path / "transfer.txt")


def test_missing_column_fails(tmp_path):
    table(tmp_path / "transfer.txt", [[0, 0], [1, 1]], ["time", "v(valid)"])
    with pytest.raises(post.BenchDataError):
        post.transfer(post.read_table(tmp_path / "transfer.txt"), 1, post.PH_VALUES)


def wake_rows(release, codes):
    rows, time, step = [], 0.0, 1e-8
    strobe_times = [release + 1e-6 * (k + 1) for k in range(len(codes))]
    end = strobe_times[-1] + 5e-7
    while time < end:
        code, valid = 0, 0
        for t, c in zip(strobe_times, codes):
            if t <= time < t + 8e-8:
                code, valid = c, 1
        bits = [VDD if code >> k & 1 else 0.0 for k in range(7, -1, -1)]
        rows.append([time, VDD * valid, VDD] + bits)
        time += step
    return rows


WAKE_NAMES = ["time", "valid", "vdd"] + [f"code{k}" for k in range(7, -1, -1)]


def test_wake_figures(tmp_path):
    table(tmp_path / "wake.txt", wake_rows(1e-6, [60, 129, 130, 130]), WAKE_NAMES)
    figures = post.wake_figures(post.read_table(tmp_path / "wake.txt"), 1e-6)
    assert figures["wake_us"] == pytest.approx(2.0, abs=0.011)
    assert figures["settled_code"] == pytest.approx(389 / 3)
    assert figures["codes_after_release"] == 4


def test_wake_slow_settling(tmp_path):
    table(tmp_path / "wake.txt", wake_rows(1e-6, [60, 100, 127, 130, 130, 130]), WAKE_NAMES)
    figures = post.wake_figures(post.read_table(tmp_path / "wake.txt"), 1e-6)
    assert figures["wake_us"] == pytest.approx(4.0, abs=0.011)


def test_wake_first_code_high_or_low(tmp_path):
    for first in (40, 220):
        table(tmp_path / "wake.txt", wake_rows(1e-6, [first, 130, 131, 130]), WAKE_NAMES)
        figures = post.wake_figures(post.read_table(tmp_path / "wake.txt"), 1e-6)
        assert figures["wake_us"] == pytest.approx(2.0, abs=0.011)


def test_wake_without_release_fails(tmp_path):
    table(tmp_path / "wake.txt", wake_rows(1e-6, [60, 129, 130, 130]), WAKE_NAMES)
    assert post.main(["wake", "--dir", str(tmp_path)]) == 1


def test_all_clipped_codes_fail(tmp_path):
    codes = [255] * 10
    table(tmp_path / "transfer.txt", transfer_rows(codes, [1e-6 * k for k in range(10)]), NAMES)
    with pytest.raises(post.BenchDataError):
        post.transfer(post.read_table(tmp_path / "transfer.txt"), 1, post.PH_VALUES)


def test_wake_clipped_codes_are_refused(tmp_path):
    table(tmp_path / "wake.txt", wake_rows(1e-6, [60, 255, 255, 255]), WAKE_NAMES)
    with pytest.raises(post.BenchDataError):
        post.wake_figures(post.read_table(tmp_path / "wake.txt"), 1e-6)


def test_wake_needs_three_codes(tmp_path):
    table(tmp_path / "wake.txt", wake_rows(1e-6, [130, 130]), WAKE_NAMES)
    with pytest.raises(post.BenchDataError):
        post.wake_figures(post.read_table(tmp_path / "wake.txt"), 1e-6)


def test_wake_unsettled_run_gives_no_wake_time(tmp_path, capsys):
    table(tmp_path / "wake.txt", wake_rows(1e-6, [60, 100, 129, 131]), WAKE_NAMES)
    assert post.main(["wake", "--dir", str(tmp_path), "--release", "1e-6"]) == 0
    printed = capsys.readouterr()
    assert "wake_settled = 0" in printed.out
    assert "codes_after_release = 4" in printed.out
    assert "wake_us" not in printed.out
    assert "no wake_us" in printed.err


def test_wake_garbled_table_exits_nonzero(tmp_path):
    (tmp_path / "wake.txt").write_text("time valid\n0 1\n1e-9 x\n")
    assert post.main(["wake", "--dir", str(tmp_path), "--release", "1e-6"]) == 1


def test_wake_missing_code_bit_fails(tmp_path):
    names = WAKE_NAMES[:-1]
    rows = [row[:-1] for row in wake_rows(1e-6, [60, 130, 130, 130])]
    table(tmp_path / "wake.txt", rows, names)
    assert post.main(["wake", "--dir", str(tmp_path), "--release", "1e-6"]) == 1


def test_wake_garbled_table_fails(tmp_path):
    (tmp_path / "wake.txt").write_text("time valid vdd\n0 0 1.8\n1e-9 x 1.8\n")
    assert post.main(["wake", "--dir", str(tmp_path), "--release", "1e-6"]) == 1
