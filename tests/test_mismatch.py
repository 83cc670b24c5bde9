import pytest

from maavik import mismatch


def write_runs(folder, corner, target, differences, passes):
    for number, (difference, passed) in enumerate(zip(differences, passes), start=1):
        run = folder / f"{corner}_target_gain_db_{target}_sample_{number}"
        run.mkdir()
        (run / "command.log").write_text(
            f"gain_set_db = {target}\ncmp_check_mv = -40.1\ncmp_difference_mv = {difference}\npass = {passed}\ndone = 1\n")


def test_reads_every_sample_of_its_own_corner_and_target(tmp_path):
    write_runs(tmp_path, "ss_cold", "17.5", [3.0, 5.0, 4.0], [1, 1, 1])
    write_runs(tmp_path, "ff_hot", "14.5", [-9.0, -7.0], [0, 0])
    assert mismatch.read_samples(tmp_path, "ss_cold", "17.5") == [(3.0, True), (5.0, True), (4.0, True)]
    assert mismatch.read_samples(tmp_path, "ff_hot", "14.5") == [(-9.0, False), (-7.0, False)]


def test_known_margins_in_db():
    result = mismatch.summary([(11.0, True), (22.0, True), (33.0, True)], 11.0, must_pass=True)
    assert result["passing"] == 3
    assert result["worst_margin_db"] == pytest.approx(1.0)
    assert result["threshold_sigma_db"] == pytest.approx(1.0)


def test_a_slope_twice_as_steep_halves_the_margin():
    samples = [(10.0, True), (20.0, True)]
    assert mismatch.summary(samples, 20.0, True)["worst_margin_db"] == pytest.approx(
        mismatch.summary(samples, 10.0, True)["worst_margin_db"] / 2)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sample_is_found_in_either_order(order):
    must_fail = [(-12.0, False), (-2.0, False), (-7.0, False)][::order]
    assert mismatch.summary(must_fail, 10.0, must_pass=False)["worst_margin_db"] == pytest.approx(0.2)
    must_pass = [(12.0, True), (2.0, True), (7.0, True)][::order]
    assert mismatch.summary(must_pass, 10.0, must_pass=True)["worst_margin_db"] == pytest.approx(0.2)


def test_a_sample_on_the_wrong_side_has_a_negative_margin():
    result = mismatch.summary([(5.0, True), (-1.0, False)], 10.0, must_pass=True)
    assert result["passing"] == 1
    assert result["worst_margin_db"] == pytest.approx(-0.1)


def test_slope_from_two_runs_and_its_sign():
    assert mismatch.slope_mv_per_db(lambda gain: 11.0 * (gain - 16.0), 17.5) == pytest.approx(11.0)
    with pytest.raises(mismatch.MismatchError):
        mismatch.slope_mv_per_db(lambda gain: -11.0 * gain, 17.5)


def test_missing_runs_fail(tmp_path):
    with pytest.raises(mismatch.MismatchError):
        mismatch.read_samples(tmp_path, "tt", "17.5")


def test_garbled_log_fails(tmp_path):
    write_runs(tmp_path, "tt", "17.5", [1.0, 2.0], [1, 1])
    (tmp_path / "tt_target_gain_db_17.5_sample_2" / "command.log").write_text("selftest: ngspice failed\n")
    with pytest.raises(mismatch.MismatchError):
        mismatch.read_samples(tmp_path, "tt", "17.5")


def test_log_missing_fails(tmp_path):
    write_runs(tmp_path, "tt", "17.5", [1.0, 2.0], [1, 1])
    (tmp_path / "tt_target_gain_db_17.5_sample_1" / "command.log").unlink()
    with pytest.raises(mismatch.MismatchError):
        mismatch.read_samples(tmp_path, "tt", "17.5")


def test_one_sample_gives_no_sigma():
    with pytest.raises(mismatch.MismatchError):
        mismatch.summary([(1.0, True)], 10.0, True)
