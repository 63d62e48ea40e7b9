import pytest

from awabridge import area

CHANNEL = """* two of alpha
.subckt channel a b
xone a b alpha
xtwo a b alpha
xw a b cparasitic c=10f
.ends channel
"""

# NMOS w=10u l=1u ng=2 m=3: two 5 um fingers, Activ 2 x 1 + 2 x 0.34 + 0.38 long, TGO around it
NMOS = (2 * 1.0 + 2 * 0.34 + 0.38 + 2 * 0.27) * (5.0 + 2 * (0.18 + 0.34)) * 3
# PMOS w=2u l=0.5u: NWell 0.62 on every side
PMOS = (0.5 + 2 * 0.34 + 2 * 0.62) * (2.0 + 2 * 0.62)
# rppd w=1u l=50u b=1: two stripes at 1 + 0.18 pitch, two heads 1 + 2 x 0.18 wide and 0.61 long
RPPD = 2 * 50.0 * (1.0 + 0.18) + 2 * (1.0 + 2 * 0.18) * 0.61
# cap_cmim 10u x 20u, Metal5 0.6 around it
SMALL_MIM = (10.0 + 1.2) * (20.0 + 1.2)
# cap_cmim 100u x 160u: 2 x 3 tiles, 0.6 between them
LARGE_MIM = (100.0 + 0.6 + 1.2) * (160.0 + 2 * 0.6 + 1.2)


def write(folder, alpha, channel=CHANNEL):
    (folder / "channel.spice").write_text(channel)
    if alpha is not None:
        (folder / "alpha.spice").write_text(".subckt alpha a b\n" + alpha + ".ends alpha\n")
    return folder


def test_known_answer(tmp_path):
    write(tmp_path, "XM1 d g s b sg13_hv_nmos w=10u l=1u ng=2 m=3\n"
                    "XM2 d g s b sg13_hv_pmos w=2u l=0.5u\n"
                    "XR1 a b b rppd w=1u l=50u b=1\n"
                    "XC1 a b cap_cmim w=10u l=20u\n"
                    "XC2 a b cap_cmim w=100u l=160u\n"
                    "XW1 a b cparasitic c=2p\n")
    [block] = area.blocks(tmp_path)
    assert block.name == "alpha" and block.count == 2
    assert block.mos == pytest.approx(NMOS + PMOS, rel=1e-9)
    assert block.resistor == pytest.approx(RPPD, rel=1e-9)
    assert block.mim == pytest.approx(SMALL_MIM + LARGE_MIM, rel=1e-9)
    assert block.area == pytest.approx(2.0 * (NMOS + PMOS + RPPD) + SMALL_MIM + LARGE_MIM, rel=1e-9)

    lines = area.table([block]).splitlines()
    assert lines[2].startswith(f"| alpha | 2 | {NMOS + PMOS:,.0f} um2 |")
    assert lines[3].startswith(f"| channel total | 2 | {2 * (NMOS + PMOS):,.0f} um2 | {2 * RPPD:,.0f} um2 |")


def test_swapped_width_and_length(tmp_path):
    write(tmp_path, "XM1 d g s b sg13_hv_nmos w=1u l=10u ng=2 m=3\n")
    [block] = area.blocks(tmp_path)
    assert block.mos == pytest.approx((2 * 10.0 + 2 * 0.34 + 0.38 + 0.54) * (0.5 + 1.04) * 3, rel=1e-9)


@pytest.mark.parametrize("line, words", [
    ("XM1 d g s b sg13_hv_nmos w=4x l=1u\n", ["alpha.spice:2", "w=4x"]),
    ("XM1 d g s b sg13_hv_nmos l=1u\n", ["alpha.spice:2", "no w="]),
    ("XM1 d g s b sg13_lv_nmos w=4u l=1u\n", ["alpha.spice:2", "sg13_lv_nmos"]),
    ("XC1 a b cap_cmim w=10u l=20u m=1.5\n", ["alpha.spice:2", "m=1.5"]),
    ("XR1 a b rppd w=1u l=50u\n", ["alpha.spice:2", "3 nodes"]),
])
def test_garbled_line_fails(tmp_path, capsys, line, words):
    write(tmp_path, line)
    assert area.main(["--cells", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert all(word in error for word in words)


def test_missing_cell_fails(tmp_path, capsys):
    write(tmp_path, None)
    assert area.main(["--cells", str(tmp_path)]) == 1
    assert "alpha.spice" in capsys.readouterr().err
    assert area.main(["--cells", str(tmp_path / "absent")]) == 1


def test_continuation_and_comments(tmp_path):
    write(tmp_path, "XM1 d g s b sg13_hv_nmos $ w=99u from an older sizing\n"
                    "* w=50u\n"
                    "+ w=10u l=1u ng=2 $ m=5\n"
                    "+ m=3 ; m=7\n"
                    "XC1 a b cap_cmim w=10u\n"
                    "+ l=20u\n")
    [block] = area.blocks(tmp_path)
    assert block.mos == pytest.approx(NMOS, rel=1e-9)
    assert block.mim == pytest.approx(SMALL_MIM, rel=1e-9)
