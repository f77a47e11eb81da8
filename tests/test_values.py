import pytest

from meas import values

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_typical_and_worst_of_a_lower_bound(tmp_path):
    path = write(tmp_path, HEADER + "s21,tt,18.9,dB,extracted\ns21,ss_cold,18.1,dB,extracted\n"
                 "s21,ff_cold,20.0,dB,extracted\n")
    typical, worst = values.typical_and_worst(values.load(path), "s21", "min")
    assert typical.value == 18.9
    assert (worst.corner, worst.value) == ("ss_cold", 18.1)


def test_worst_of_an_upper_bound_in_both_orders(tmp_path):
    rows = ["nf,ss_hot,2.9,dB,extracted\n", "nf,tt,2.45,dB,extracted\n"]
    for order in (rows, rows[::-1]):
        typical, worst = values.typical_and_worst(values.load(write(tmp_path, HEADER + "".join(order))), "nf", "max")
        assert typical.value == 2.45
        assert worst.corner == "ss_hot"


def test_samples_are_not_the_typical_figure(tmp_path):
    path = write(tmp_path, HEADER + "s21_mismatch,tt sample 1,19.4,dB,extracted\n"
                 "s21_mismatch,tt sample 2,18.2,dB,extracted\n")
    typical, worst = values.typical_and_worst(values.load(path), "s21_mismatch", "min")
    assert typical is None
    assert worst.sample == 2


def test_where_with_a_setting_keeps_its_corner(tmp_path):
    figure = values.load(write(tmp_path, HEADER + "nf_spread,ss_hot vdd=1.8,0.89,dB,extracted\n"))[0]
    assert figure.corner == "ss_hot"
    assert figure.sample is None


@pytest.mark.parametrize("text", [
    "",
    "row,where,value\n",
    HEADER,
    HEADER + "s21,tt,,dB,extracted\n",
    HEADER + "s21,tt,nan,dB,extracted\n",
    HEADER + "s21,tt,18.9,dB\n",
])
def test_garbled_files_fail(tmp_path, text):
    with pytest.raises(values.ValuesError):
        values.load(write(tmp_path, text))


def test_missing_file_and_missing_row_fail(tmp_path):
    with pytest.raises(values.ValuesError):
        values.load(tmp_path / "none.csv")
    figures = values.load(write(tmp_path, HEADER + "s21,tt,18.9,dB,extracted\n"))
    with pytest.raises(values.ValuesError):
        values.typical_and_worst(figures, "nf", "max")
