import pytest

from samsha import kitfile
from samsha.kitfile import KitFileError


class OwnError(ValueError):
    pass


CORNERS = """* corners
.LIB res_typ
.param rsh_rppd = 260.0
.ENDL res_typ

.LIB res_bcs
.param rsh_rppd = 234.0
.ENDL res_bcs
"""


def write(tmp_path, text):
    path = tmp_path / "corner.lib"
    path.write_text(text)
    return path


def test_section_is_the_text_between_its_lines(tmp_path):
    body = kitfile.library_section(write(tmp_path, CORNERS), "res_bcs")
    assert body.strip() == ".param rsh_rppd = 234.0"


@pytest.mark.parametrize("text, name", [
    (CORNERS, "res_wcs"),
    (CORNERS + CORNERS, "res_typ"),
    (CORNERS.replace(".ENDL res_typ", ".ENDL res_other"), "res_typ"),
])
def test_missing_twice_or_unclosed_section_fails(tmp_path, text, name):
    with pytest.raises(KitFileError, match=f"expected one section {name}"):
        kitfile.library_section(write(tmp_path, text), name)


def test_errors_take_the_caller_class(tmp_path):
    with pytest.raises(OwnError, match="is missing"):
        kitfile.library_section(tmp_path / "absent.lib", "res_typ", OwnError)
    with pytest.raises(OwnError, match="expected one section"):
        kitfile.library_section(write(tmp_path, CORNERS), "res_wcs", OwnError)
    with pytest.raises(OwnError, match="not a number"):
        kitfile.number("2x", "test", OwnError)


@pytest.mark.parametrize("text, value", [("0.9*1.5E-15", 1.35e-15), ("260.0", 260.0), ("0.5u", 5e-7)])
def test_numbers(text, value):
    assert kitfile.number(text, "test") == pytest.approx(value, rel=1e-15)
