import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from oribrix_meas import raw
from oribrix_meas.__main__ import main

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "build" / "test_cases"
DECKS = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")


def run(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "oribrix_meas", *map(str, arguments)],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=60,
    )


def figures(*arguments):
    result = run(*arguments)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    values = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"unexpected output line {line!r}"
        values[match[1]] = float(match[2])
    return values


def fails(*arguments):
    result = run(*arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()
    return result.stderr


# span

def test_span():
    temperature = np.arange(-40.0, 126.0, 5.0)
    delta = temperature - 27
    strain = 75 * 1.2e-4 * (1 - 1440e-6 * delta)
    leg_a = 100e-6 * (1 + 540e-6 * delta) * 10e3 * (1 + 900e-6 * delta)
    leg_b = 100e-6 * (1 + 600e-6 * delta) * 10.24e3 * (1 + 900e-6 * delta)
    zero = leg_b - leg_a
    full = leg_b * (1 + strain) - leg_a * (1 - strain)
    span = full - zero
    error = 100 * (span / np.interp(27.0, temperature, span) - 1)

    values = figures("span", CASES / "meas_span_zero.raw", CASES / "meas_span_full.raw")
    assert list(values) == ["span_error_max_pct", "span_error_cold_pct", "span_error_hot_pct"]
    assert values["span_error_max_pct"] == pytest.approx(np.max(np.abs(error)), rel=1e-5)
    assert values["span_error_cold_pct"] == pytest.approx(error[0], rel=1e-5)
    assert values["span_error_hot_pct"] == pytest.approx(error[-1], rel=1e-5)


def test_span_legs_swapped():
    zero, full = CASES / "meas_span_zero.raw", CASES / "meas_span_full.raw"
    assert figures("span", zero, full, "--a", "v(leg_b)", "--b", "v(leg_a)") == figures("span", zero, full)


def test_span_temperatures_differ():
    assert "do not match" in fails("span", CASES / "meas_span_zero.raw", CASES / "meas_span_coarse.raw")


def test_span_missing_vector():
    assert "v(nosuch)" in fails(
        "span", CASES / "meas_span_zero.raw", CASES / "meas_span_full.raw", "--a", "v(nosuch)"
    )


def test_span_needs_temperature_sweep():
    assert "temp-sweep" in fails("span", CASES / "meas_settle_a.raw", CASES / "meas_span_full.raw")


# weights

def test_weights_short_msb():
    values = figures("weights", CASES / "meas_weights.raw", "--b", "i(vlinear)", "--a", "i(vla)")
    assert list(values) == ["dnl_max_lsb", "min_step_lsb", "lsb_pct", "reach_low_pct", "reach_high_pct",
                            "additivity_lsb"]
    assert values["dnl_max_lsb"] == pytest.approx(1 + 0.5 * 63 / 61.5, rel=1e-5)
    assert values["min_step_lsb"] == pytest.approx(-0.5 * 63 / 61.5, rel=1e-5)
    assert values["lsb_pct"] == pytest.approx(0.1 * 61.5 / 63, rel=1e-5)
    assert values["reach_low_pct"] == pytest.approx(-3.2, rel=1e-5)
    assert values["reach_high_pct"] == pytest.approx(2.95, rel=1e-5)
    assert values["additivity_lsb"] == pytest.approx(0, abs=1e-6)


def test_weights_that_do_not_add_up():
    # bit 0 steps by 3 units on the path, with bit 4 on, and by 1 at code 15, with bit 4 off
    values = figures("weights", CASES / "meas_weights.raw", "--b", "i(vcoupled)", "--a", "i(vla)")
    codes = np.arange(64)
    units = ((codes[:, None] >> np.arange(6)) & 1) @ np.array([3, 2, 4, 8, 16, 32])
    lsb = 65 / 63
    assert values["dnl_max_lsb"] == pytest.approx(np.max(np.abs(np.diff(units) / lsb - 1)), rel=1e-5)
    assert values["additivity_lsb"] == pytest.approx(2 / lsb, rel=1e-5)


def test_weights_without_leg_a():
    values = figures("weights", CASES / "meas_weights.raw", "--b", "i(vlinear)", "--no-leg-a")
    assert list(values) == ["dnl_max_lsb", "min_step_lsb", "lsb_na", "additivity_lsb"]
    assert values["dnl_max_lsb"] == pytest.approx(1 + 0.5 * 63 / 61.5, rel=1e-5)
    assert values["min_step_lsb"] == pytest.approx(-0.5 * 63 / 61.5, rel=1e-5)
    assert values["lsb_na"] == pytest.approx(100 * 61.5 / 63, rel=1e-5)
    assert values["additivity_lsb"] == pytest.approx(0, abs=1e-6)


def test_weights_refuse_a_stopped_transient():
    assert "ends at" in fails("weights", CASES / "meas_weights_short.raw", "--b", "i(vlinear)", "--a", "i(vla)")


# settle

TAU_LN = np.log(1e3) * 1e6


@pytest.mark.parametrize("order", [["i(vla)", "i(vlb)"], ["i(vlb)", "i(vla)"]])
def test_settle_worst_vector(order):
    arguments = ["settle", CASES / "meas_settle_a.raw", "--en", "1e-6"]
    for name in order:
        arguments += ["--vector", name]
    assert figures(*arguments)["settle_us"] == pytest.approx(0.5e-6 * TAU_LN, rel=1e-3)


def test_settle_single_vector():
    values = figures("settle", CASES / "meas_settle_a.raw", "--en", "1e-6", "--vector", "i(vla)")
    assert values == {"settle_us": pytest.approx(0.2e-6 * TAU_LN, rel=1e-3), "overshoot_pct": 0.0}


@pytest.mark.parametrize("order", [["a", "b"], ["b", "a"]])
def test_settle_worst_file(order):
    paths = [CASES / f"meas_settle_{name}.raw" for name in order]
    leg_a = figures("settle", *paths, "--en", "1e-6", "--vector", "i(vla)")
    both = figures("settle", *paths, "--en", "1e-6", "--vector", "i(vla)", "--vector", "i(vlb)")
    assert leg_a["settle_us"] == pytest.approx(0.3e-6 * TAU_LN, rel=1e-3)
    assert both["settle_us"] == pytest.approx(0.5e-6 * TAU_LN, rel=1e-3)


def test_settle_final_and_band():
    path = CASES / "meas_settle_a.raw"
    values = figures("settle", path, "--en", "1e-6", "--vector", "i(vlb)", "--final", "22e-6", "--band", "1e-2")
    assert values["settle_us"] == pytest.approx(0.5 * np.log(1e2), rel=1e-3)


@pytest.mark.parametrize(
    "arguments, message",
    [
        (["--en", "30e-6"], "outside the data"),
        (["--en", "1e-6", "--final", "23e-6"], "beyond the data"),
        (["--en", "1e-6", "--vector", "i(nosuch)"], "i(nosuch)"),
    ],
)
def test_settle_rejects(arguments, message):
    if "--vector" not in arguments:
        arguments = arguments + ["--vector", "i(vla)"]
    assert message in fails("settle", CASES / "meas_settle_a.raw", *arguments)


def test_settle_needs_transient():
    assert "scale time" in fails("settle", CASES / "meas_dnl.raw", "--en", "1e-6", "--vector", "i_leg_b")


# damaged inputs and arguments

COMMANDS = {
    "span": (["meas_span_zero.raw", "meas_span_full.raw"], []),
    "weights": (["meas_weights.raw"], ["--b", "i(vlinear)", "--a", "i(vla)"]),
    "settle": (["meas_settle_a.raw", "meas_settle_b.raw"], ["--en", "1e-6", "--vector", "i(vla)"]),
}

DAMAGE = {
    "missing": None,
    "garbled": lambda data: data.replace(b"No. Points:", b"No. Pints:", 1),
    "truncated": lambda data: data[: len(data) - 200],
}


@pytest.mark.parametrize("damage", DAMAGE)
@pytest.mark.parametrize("command", COMMANDS)
def test_damaged_input_fails(tmp_path, command, damage):
    names, options = COMMANDS[command]
    paths = [CASES / name for name in names]
    target = tmp_path / names[-1]
    if DAMAGE[damage]:
        target.write_bytes(DAMAGE[damage](paths[-1].read_bytes()))
    paths[-1] = target
    fails(command, *paths, *options)


@pytest.mark.parametrize(
    "arguments",
    [
        ["settle", "meas_settle_a.raw", "--en", "abc", "--vector", "i(vla)"],
        ["settle", "meas_settle_a.raw", "--en", "nan", "--vector", "i(vla)"],
        ["settle", "meas_settle_a.raw", "--en", "1e-6", "--band", "inf", "--vector", "i(vla)"],
        ["settle", "meas_settle_a.raw", "--en", "1e-6", "--final", "21us", "--vector", "i(vla)"],
        ["settle", "meas_settle_a.raw", "--en", "1e-6"],
        ["settle", "meas_settle_a.raw", "--vector", "i(vla)"],
        ["span", "meas_span_zero.raw"],
        ["weights"],
        ["inl", "meas_dnl.raw"],
        [],
    ],
)
def test_bad_arguments_fail(capsys, arguments):
    # in process to keep the suite short, the exit status is what the shell would see
    try:
        status = main([str(CASES / word) if word.endswith(".raw") else word for word in arguments])
    except SystemExit as exc:
        status = exc.code
    captured = capsys.readouterr()
    assert status not in (0, None)
    assert captured.out == ""
    assert captured.err.strip()


# the generated cases against a second ngspice run

@pytest.mark.parametrize("deck", ["meas_span.cir", "meas_dnl.cir", "meas_settle.cir", "meas_ac.cir",
                                  "meas_weights.cir"])
def test_cases_match_ngspice(tmp_path, deck):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    result = subprocess.run(
        [ngspice, "-b", str(DECKS / deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60
    )
    assert result.returncode == 0, result.stdout + result.stderr

    written = sorted(tmp_path.glob("*.raw"))
    assert written
    for path in written:
        fresh = raw.read(path)
        kept = raw.read(CASES / path.name)
        assert [plot.name for plot in fresh] == [plot.name for plot in kept]
        for new, old in zip(fresh, kept):
            assert list(new.vectors) == list(old.vectors)
            for name in new.vectors:
                np.testing.assert_allclose(new.vectors[name], old.vectors[name], rtol=1e-12, atol=0)


@pytest.mark.parametrize("order", [["a", "b"], ["b", "a"]])
def test_settle_delay_is_the_latest(order):
    paths = [CASES / f"meas_settle_{name}.raw" for name in order]
    values = figures("settle", *paths, "--en", "1e-6", "--vector", "i(vla)", "--delay", "i(vla)", "i(vlb)")
    assert values["dac_delay_us"] == pytest.approx(0.3 * np.log(2), rel=1e-3)
    values = figures("settle", *paths, "--en", "1e-6", "--vector", "i(vla)", "--delay", "i(vlb)", "i(vla)")
    assert values["dac_delay_us"] == pytest.approx(-0.1 * np.log(2), rel=1e-3)


def test_settle_delay_needs_its_vectors():
    arguments = ["--en", "1e-6", "--vector", "i(vla)", "--delay", "i(vla)", "i(nosuch)"]
    assert "i(nosuch)" in fails("settle", CASES / "meas_settle_a.raw", *arguments)
