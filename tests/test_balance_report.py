import pytest

from ondrip import balance_report

def cycle_lines(shift=0.0):
    lines = ["# sabl_and2_1 at tt"]
    for polarity in ("direct", "swapped"):
        lines.append(f"# {polarity} cycle  0 A=0 B=0 start-up VPWR   52.999 fJ, every source   75.389 fJ")
        for index in range(1, 5):
            supply = 50.0 + index + shift
            lines.append(f"# {polarity} cycle {index:2d} A=1 B=1 measured VPWR {supply:8.3f} fJ, every source   80.805 fJ")
        lines.append(f"# {polarity} cycle  5 A=1 B=1 repeat   VPWR   55.918 fJ, every source   80.807 fJ")
    return "\n".join(lines) + "\n"


TT_LOG = cycle_lines()
PAIRS_LOG = """# at tt
a_ff = 0.43586
a_n_ff = 0.45277
a_clk_ff = 0.00723
a_n_clk_ff = 0.00734
a_a_n_ff = 0.1104
a_a_n_diff_ff = -0.01691
a_sources_ff = 0.04208
a_n_sources_ff = 0.02696
a_ground_ff = 0.20796
a_n_ground_ff = 0.16588
a_rest_ff = 0.06819
a_n_rest_ff = 0.14219
a_a_n_clk_diff_ff = -0.00011
a_a_n_sources_diff_ff = 0.01512
a_a_n_ground_diff_ff = 0.04208
a_a_n_rest_diff_ff = -0.074
b_ff = 0.42385
b_n_ff = 0.45253
b_clk_ff = 0.119
b_n_clk_ff = 0.11878
b_b_n_ff = 0
b_b_n_diff_ff = -0.02868
b_sources_ff = 0.02943
b_n_sources_ff = 0.0293
b_ground_ff = 0.23824
b_n_ground_ff = 0.16493
b_rest_ff = 0.03718
b_n_rest_ff = 0.13952
b_b_n_clk_diff_ff = 0.00022
b_b_n_sources_diff_ff = 0.00013
b_b_n_ground_diff_ff = 0.07331
b_b_n_rest_diff_ff = -0.10234
"""


def log_text(ned, cycles=TT_LOG, **more):
    figures = {name: 1.0 for name, _, _ in balance_report.FIGURES}
    figures.update(ned_pct=ned, **more)
    return cycles + "".join(f"{name} = {value:.6g}\n" for name, value in figures.items())


def write_run(root, sample_neds=(7.0, 8.0, 9.0), pairs_log=PAIRS_LOG, ss_wrong=(0, 0, 0)):
    spec = root / "spec"
    for bench, where, ned in (("balance_fall0_sabl_and2_1", "tt", 7.4), ("balance_fall2_sabl_and2_1", "tt", 7.5),
                              ("balance_heavy_sabl_and2_1", "tt", 3.9), ("balance_late_sabl_and2_1", "ss", 6.9)):
        folder = spec / bench / where
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(log_text(ned))
    for where, ned, a_pair, b_pair in (("tt", 7.07, 0.096, -0.009), ("ss", 7.1, 0.088, 0.006)):
        folder = spec / "balance_sabl_and2_1" / where
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(log_text(ned, a_pair_ff=a_pair, b_pair_ff=b_pair))
    if pairs_log is not None:
        folder = spec / "pairs_sabl_and2_1" / "tt"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(pairs_log)
    for corner in ("tt", "ss"):
        folder = spec / "balance_accuracy_sabl_and2_1" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("accuracy_pct = 0.0246\nned_direct_pct = 8.6\n")
    for index, ned in enumerate(sample_neds, start=1):
        folder = spec / "balance_sabl_and2_1" / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(log_text(ned, cycle_lines(shift=index), wrong_cycles=0))
    for index, wrong in enumerate(ss_wrong, start=1):
        folder = spec / "balance_sabl_and2_1" / f"ss_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(log_text(8.0, cycle_lines(shift=index), wrong_cycles=wrong))
    (root / "report.json").write_text('{"version": "1.6c"}')


def test_read_log(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(log_text(7.07))
    figures, cycles = balance_report.read_log(path)
    assert figures["ned_pct"] == 7.07
    assert [cycle[3] for cycle in cycles[:6]] == ["start-up"] + ["measured"] * 4 + ["repeat"]
    assert cycles[1] == ("direct", 1, "A=1 B=1", "measured", 51.0, 80.805)
    assert cycles[6][0] == "swapped"


@pytest.mark.parametrize("text, words", [
    ("energy_fj = 53.1\n", "no ned_pct"),
    ("ned_pct = 7..1\n", "not a number"),
    ("ned_pct = nan\n", "not finite"),
    ("ned_pct = 7.1\nned_pct = 7.2\n", "printed twice"),
])
def test_garbled_log_fails(tmp_path, text, words):
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(balance_report.ReportError, match=words):
        balance_report.read_log(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(balance_report.ReportError, match="cannot read"):
        balance_report.read_log(tmp_path / "command.log")


def test_statistics_against_hand_figures():
    # mean 8, sample standard deviation 1
    mean, sigma, three, least, greatest = balance_report.statistics([9.0, 7.0, 8.0])
    assert (mean, sigma, three, least, greatest) == pytest.approx((8.0, 1.0, 11.0, 7.0, 9.0))


def test_report_of_a_run(tmp_path):
    write_run(tmp_path)
    text = balance_report.report_text(tmp_path, ["python", "-m", "ondrip.balance_report"], "abc1234", count=3)
    assert "on commit abc1234" in text and "signoff 1.6c" in text
    assert "3 samples at tt" in text
    assert "holds 3 samples at tt and 3 at ss for the row on evaluation, and 0 and 0 of their cycles" in text
    assert "0.6 ns before CLK falls at ss, NED reads 6.900%" in text
    # NED row of the mismatch table: mean 8, sigma 1, mean + 3 sigma 11
    assert "     - 8.000\n     - 1.000\n     - 11.000\n     - 7.000\n     - 9.000" in text


def test_input_pairs_beside_their_charge(tmp_path):
    write_run(tmp_path)
    text = balance_report.report_text(tmp_path, ["python", "-m", "ondrip.balance_report"], "abc1234", count=3)
    rows = text.split("Input pairs\n-----------\n", 1)[1]
    assert "   * - A/A_N\n     - 0.436\n     - 0.453\n     - 0.110\n     - -0.017\n     - 0.096\n     - 0.088\n" in rows
    assert "   * - B/B_N\n     - 0.424\n     - 0.453\n     - 0.000\n     - -0.029\n     - -0.009\n     - 0.006\n" in rows


@pytest.mark.parametrize("log, words", [
    (None, "cannot read .*pairs_sabl_and2_1/tt/command.log"),
    (PAIRS_LOG.replace("b_n_ff = 0.45253\n", ""), "hold no b_n_ff"),
    (PAIRS_LOG.replace("a_a_n_diff_ff = -0.01691\n", ""), "holds no a_a_n_diff_ff"),
])
def test_report_without_the_pair_figures_fails(tmp_path, log, words):
    write_run(tmp_path, pairs_log=log)
    with pytest.raises(balance_report.ReportError, match=words):
        balance_report.report_text(tmp_path, ["python"], "abc1234", count=3)


def test_report_without_samples_fails(tmp_path):
    write_run(tmp_path, sample_neds=())
    with pytest.raises(balance_report.ReportError, match="no mismatch samples"):
        balance_report.report_text(tmp_path, ["python"], "abc1234")


def test_cycle_spread_against_hand_figure():
    # two samples whose cycles differ by 1 and 3 fJ: mean 2, sample sigma 1.414, over a mean of 51
    first = [("direct", 1, "", "measured", 50.0, 0.0), ("direct", 2, "", "measured", 51.0, 0.0),
             ("swapped", 1, "", "measured", 50.0, 0.0), ("swapped", 2, "", "measured", 50.0, 0.0)]
    second = [("direct", 1, "", "measured", 50.0, 0.0), ("direct", 2, "", "measured", 53.0, 0.0),
              ("swapped", 1, "", "measured", 50.0, 0.0), ("swapped", 2, "", "measured", 50.0, 0.0)]
    expected = 100 * (2 + 3 * 2 ** 0.5) / 51.0
    assert balance_report.cycle_spread([first, second]) == pytest.approx(expected)
    assert balance_report.cycle_spread([second, first]) == pytest.approx(expected)


def test_cycle_spread_of_one_sample_fails():
    with pytest.raises(balance_report.ReportError, match="do not form a table"):
        balance_report.cycle_spread([[("direct", 1, "", "measured", 50.0, 0.0)]])


def test_nedrow_takes_the_first_samples_only(tmp_path):
    # samples 1 to 3 read 7, 8 and 9; a fourth, beyond the row's count, must not move the table
    write_run(tmp_path, sample_neds=(7.0, 8.0, 9.0, 30.0), ss_wrong=(0, 4, 1))
    text = balance_report.report_text(tmp_path, ["python", "-m", "ondrip.balance_report"], "abc1234", count=3)
    assert "     - 8.000\n     - 1.000\n     - 11.000\n     - 7.000\n     - 9.000" in text
    assert "holds 4 samples at tt and 3 at ss for the row on evaluation, and 0 and 5 of their cycles" in text
    with pytest.raises(balance_report.ReportError, match="lacks some of the samples 1 to 5"):
        balance_report.report_text(tmp_path, ["python", "-m", "ondrip.balance_report"], "abc1234", count=5)


def test_sample_count_of_the_locked_row(tmp_path):
    assert balance_report.row_samples() == 20
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "sabl_and2_1_ned_mc"\nfigure = "x.y"\n')
    with pytest.raises(balance_report.ReportError, match="count of samples"):
        balance_report.row_samples(path)
    with pytest.raises(balance_report.ReportError, match="cannot read"):
        balance_report.row_samples(tmp_path / "none.toml")


def test_sample_without_a_wrong_count_fails(tmp_path):
    write_run(tmp_path)
    log = tmp_path / "spec" / "balance_sabl_and2_1" / "ss_sample_2" / "command.log"
    log.write_text(log.read_text().replace("wrong_cycles = 0\n", ""))
    with pytest.raises(balance_report.ReportError, match="at ss printed no wrong_cycles"):
        balance_report.report_text(tmp_path, ["python", "-m", "ondrip.balance_report"], "abc1234", count=3)
