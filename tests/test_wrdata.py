import pytest

from benches import wrdata


class CaseError(RuntimeError):
    pass


def read(tmp_path, text, least=2):
    path = tmp_path / "data.txt"
    path.write_text(text)
    return wrdata.read(path, ["time", "output"], CaseError, least)


def test_good_file(tmp_path):
    assert read(tmp_path, " time output\n 0 1.5\n 1e-9 -2\n") == [(0.0, 1.5), (1e-9, -2.0)]


@pytest.mark.parametrize("least, passes", [(2, True), (3, False)])
def test_least_number_of_rows(tmp_path, least, passes):
    text = " time output\n 0 1\n 1 2\n"
    if passes:
        assert len(read(tmp_path, text, least)) == 2
    else:
        with pytest.raises(CaseError, match="fewer than three points"):
            read(tmp_path, text, least)


@pytest.mark.parametrize("text, message", [
    ("", "does not start with the columns time output"),
    ("output time\n 0 1\n 1 2\n", "does not start with the columns"),
    ("time output\n 0 1\n 1 two\n", "cannot read '1 two'"),
    ("time output\n 0 1\n 1 inf\n", "cannot read"),
    ("time output\n 0 1\n 1 2 3\n", "cannot read"),
    ("time output\n 0 1\n 0 2\n", "time does not rise at 0"),
])
def test_garbled_file_fails(tmp_path, text, message):
    with pytest.raises(CaseError, match=message):
        read(tmp_path, text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(CaseError, match="no file"):
        wrdata.read(tmp_path / "none.txt", ["time", "output"], CaseError)
