# =============================================================================
# test_model_table.py
# Trim law, f0 steps and the model's parameter file
# =============================================================================

import numpy as np
import pytest

from klokvier import (
    KlokvierError,
    ModelTableError,
    frequency_law,
    parameter_table,
    printed_vector,
    read_parameters,
    step_extremes,
    write_parameters,
)

EXPONENT = 0.7
SCALE    = 612e6 / 90e-6 ** EXPONENT


def power_law(current):
    return SCALE * np.asarray(current) ** EXPONENT


def linear_table(start=600e6, stop=1100e6):
    return np.linspace(start, stop, 64)


# --- Frequency law -----------------------------------------------------------


def test_power_law_comes_back_exact():
    points = np.array([90e-6, 122e-6, 155e-6, 187e-6, 218e-6])
    law = frequency_law(points, power_law(points))
    currents = np.linspace(90e-6, 218e-6, 64)
    assert law(currents) == pytest.approx(power_law(currents), rel=1e-9)


def test_law_points_in_any_order():
    points = np.array([218e-6, 90e-6, 155e-6, 122e-6, 187e-6])
    law = frequency_law(points, power_law(points))
    assert law(100e-6)[0] == pytest.approx(power_law(100e-6), rel=1e-9)
    assert law.currents_a[0] == 90e-6


def test_law_is_monotone_between_uneven_points():
    points = np.array([90e-6, 100e-6, 200e-6, 210e-6, 218e-6])
    frequencies = np.array([600e6, 700e6, 1000e6, 1100e6, 1120e6])
    values = frequency_law(points, frequencies)(np.linspace(90e-6, 218e-6, 500))
    assert (np.diff(values) > 0).all()


@pytest.mark.parametrize("current", [89.9e-6, 218.1e-6])
def test_law_never_extrapolates(current):
    points = np.array([90e-6, 155e-6, 218e-6])
    law = frequency_law(points, power_law(points))
    with pytest.raises(ModelTableError, match="outside"):
        law([120e-6, current])


@pytest.mark.parametrize("currents, frequencies", [
    ([90e-6], [600e6]),
    ([90e-6, 90e-6, 150e-6], [600e6, 610e6, 900e6]),
    ([90e-6, 150e-6], [900e6, 600e6]),
    ([90e-6, np.nan], [600e6, 900e6]),
    ([90e-6, 150e-6], [600e6, -900e6]),
    ([90e-6, 150e-6, 200e-6], [600e6, 900e6]),
    (["low", "high"], [600e6, 900e6]),
])
def test_bad_law_points_raise(currents, frequencies):
    with pytest.raises(KlokvierError):
        frequency_law(currents, frequencies)


# --- Steps -------------------------------------------------------------------


def test_steps_of_a_geometric_table():
    table = 600e6 * 1.01 ** np.arange(64)
    largest, smallest = step_extremes(table)
    assert largest == pytest.approx(1.0, rel=1e-9)
    assert smallest == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_steps_found_in_either_order(reverse):
    steps = np.full(63, 1.0)
    steps[[3, 50]] = (2.5, 0.2) if not reverse else (0.2, 2.5)
    table = 600e6 * np.cumprod(np.concatenate(([1.0], 1 + steps / 100)))
    largest, smallest = step_extremes(table)
    assert largest == pytest.approx(2.5, rel=1e-9)
    assert smallest == pytest.approx(0.2, rel=1e-9)


def test_falling_step_is_negative():
    table = linear_table()
    table[10] = table[9] * 0.99
    assert step_extremes(table)[1] == pytest.approx(-1.0, rel=1e-9)


@pytest.mark.parametrize("table", [linear_table()[:63], np.append(linear_table(), 1.2e9), [], "600e6"])
def test_short_or_garbled_table_raises(table):
    with pytest.raises(ModelTableError):
        step_extremes(table)


def test_table_with_a_gap_raises():
    table = linear_table()
    table[7] = np.nan
    with pytest.raises(ModelTableError):
        step_extremes(table)


# --- Printed vectors ---------------------------------------------------------

PAGE = "                   klokvier trim dac transfer over all codes\n" \
       "--------------------------------------------------------------------------------\n"


def printed(name, values, page=40):
    lines = [f"Index   {name}        ", "-" * 80]
    for index, value in enumerate(values):
        if index and index % page == 0:
            lines += [PAGE, f"Index   {name}        ", "-" * 80]
        lines.append(f"{index}\t{value}\t")
    return "\n".join(lines) + "\n"


def test_vector_across_page_breaks():
    values = [f"{v:.6e}" for v in np.linspace(91.3, 218.0, 64)]
    output = "i0_ua = 9.132e+01\n" + printed("itail_ua", values) + printed("vtail_v", ["7.0e-01"] * 64)
    assert printed_vector(output, "itail_ua") == pytest.approx(np.linspace(91.3, 218.0, 64), rel=1e-6)
    assert printed_vector(output, "vtail_v")[63] == 0.7


@pytest.mark.parametrize("damage", ["missing", "garbled", "short", "absent", "twice"])
def test_damaged_vector_raises(damage):
    values = [f"{v:.6e}" for v in np.linspace(91.3, 218.0, 64)]
    if damage == "garbled":
        values[17] = "1.2e+0x"
    output = printed("itail_ua", values)
    if damage == "missing":
        output = output.replace("\n30\t", "\nthirty\t")
    if damage == "short":
        output = printed("itail_ua", values[:63])
    if damage == "absent":
        output = printed("other", values)
    if damage == "twice":
        output += "5\t1.0e+02\n"
    with pytest.raises(ModelTableError):
        printed_vector(output, "itail_ua")


# --- Parameter file ----------------------------------------------------------

COMMENTS = ("klokvier_model parameters at tt", "the test mode drops the injection term")


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.txt"
    table = 600e6 * 1.0097 ** np.arange(64)
    write_parameters(path, table, 2.5e8, -12.5, COMMENTS)
    lines = path.read_text().splitlines()
    assert lines[0] == "# klokvier_model parameters at tt"
    assert lines[2].split() == ["ek_hz_per_v", "2.50000000e+08"]
    assert lines[-1].startswith("f0_hz_63      ")
    assert len(lines) == 68

    values = read_parameters(path)
    assert list(values)[:3] == ["ek_hz_per_v", "alpha_deg", "f0_hz_00"]
    assert values["alpha_deg"] == -12.5
    assert parameter_table(values) == pytest.approx(table, rel=1e-8)


def damaged(lines, damage):
    if damage == "short":
        return lines[:-1]
    if damage == "long":
        return lines + ["f0_hz_64      1.0e+09"]
    if damage == "garbled":
        return [line.replace("6.0", "6.o") if line.startswith("f0_hz_00") else line for line in lines]
    if damage == "swapped":
        return lines[:2] + [lines[3], lines[2]] + lines[4:]
    if damage == "late_comment":
        return lines[:10] + ["# note"] + lines[10:]
    if damage == "blank":
        return lines[:10] + [""] + lines[10:]
    if damage == "three_words":
        return [line + " Hz" if line.startswith("f0_hz_05") else line for line in lines]
    if damage == "negative":
        return [line.replace("f0_hz_09      ", "f0_hz_09      -") if line.startswith("f0_hz_09") else line
                for line in lines]
    if damage == "nan":
        return [("f0_hz_40      nan" if line.startswith("f0_hz_40") else line) for line in lines]
    return []


@pytest.mark.parametrize("damage", ["short", "long", "garbled", "swapped", "late_comment", "blank",
                                    "three_words", "negative", "nan", "empty"])
def test_damaged_parameter_file_raises(tmp_path, damage):
    path = tmp_path / "parameters.txt"
    write_parameters(path, linear_table(), 0, 0, COMMENTS)
    path.write_text("\n".join(damaged(path.read_text().splitlines(), damage)) + "\n")
    with pytest.raises(ModelTableError):
        read_parameters(path)


def test_missing_parameter_file_raises(tmp_path):
    with pytest.raises(KlokvierError):
        read_parameters(tmp_path / "absent.txt")


def test_short_table_is_not_written(tmp_path):
    with pytest.raises(ModelTableError):
        write_parameters(tmp_path / "parameters.txt", linear_table()[:60], 0, 0)
