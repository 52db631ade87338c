import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_committed_top_level_matches_its_generator(tmp_path):
    fresh = tmp_path / "sar_adc.spice"
    subprocess.run([sys.executable, str(ROOT / "ip" / "sar_adc_netlist.py"), str(fresh)], check=True)
    assert fresh.read_text() == (ROOT / "ip" / "sar_adc.spice").read_text()


def test_top_level_has_every_bit_on_both_sides():
    text = (ROOT / "ip" / "sar_adc.spice").read_text()
    for side in "pn":
        for bit in range(11):
            assert f"xsw_{side}{bit} " in text
            assert f"xdac_{side}{bit} " in text
    assert "xdac_p10 vdd vss vss " in text and "xdac_n10 vdd vss vss " in text
