import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_sar_logic_sequences(tmp_path):
    binary = tmp_path / "sar_logic_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), str(ROOT / "rtl" / "sar_logic.sv"),
                    str(ROOT / "tests" / "logic" / "sar_logic_tb.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=300)
    print(run.stdout)
    found = re.search(r"^logic failures = (\d+)$", run.stdout, re.M)
    assert found, "the logic testbench printed no result"
    assert int(found.group(1)) == 0
