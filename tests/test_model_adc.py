import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
LSB = 1.8 / 1024
SOURCES = [ROOT / "rtl" / "sar_logic.sv", ROOT / "model" / "sar_comparator_model.sv",
           ROOT / "model" / "sar_adc_model.sv", ROOT / "tests" / "cases" / "model_adc_tb.sv"]


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "model_adc_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "model"), "-s", "model_adc_tb", "-o", str(path)]
                   + [str(s) for s in SOURCES], check=True, capture_output=True)
    return path


@pytest.fixture(scope="module")
def verilated(tmp_path_factory):
    # the default optimisation only; -march=native miscompiles on some hosts
    folder = tmp_path_factory.mktemp("verilated")
    subprocess.run(["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "-Wno-lint", "-Wno-ZERODLY",
                    "-I" + str(ROOT / "model"), "--top-module", "model_adc_tb", "--Mdir", str(folder)]
                   + [str(s) for s in SOURCES], check=True, capture_output=True)
    return folder / "Vmodel_adc_tb"


def run(binary, *args):
    command = [str(binary)] if binary.suffix != ".vvp" else ["vvp", "-n", str(binary)]
    return subprocess.run(command + list(args), capture_output=True, text=True, timeout=60)


def codes(binary, *args):
    result = run(binary, *args)
    assert result.returncode == 0, result.stdout
    found = re.findall(r"^code (\S+) (\d+)$", result.stdout, re.M)
    assert len(found) == 7, result.stdout
    return [(float(level), int(code)) for level, code in found]


def ideal(level):
    return min(1023, max(0, int(level / LSB + 511 + 1000.5) - 1000))


@pytest.mark.parametrize("mode", [[], ["+slow"]])
def test_ideal_codes(binary, mode):
    for level, code in codes(binary, "+ideal", *mode):
        assert code == ideal(level), level


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ss_cold", "ff_cold"])
def test_corner_codes_near_ideal(binary, corner):
    found = codes(binary, "+seed=3", f"+model_params={ROOT / 'model' / 'params' / (corner + '.params')}")
    assert max(abs(code - ideal(level)) for level, code in found) <= 2


def test_seed_repeats_and_matters(binary):
    first = codes(binary, "+seed=5")
    assert codes(binary, "+seed=5") == first
    assert any(codes(binary, f"+seed={seed}") != first for seed in (6, 7, 8))


def test_decisions_before_wakeup_are_unknown(binary, tmp_path):
    # the logic's 8-clock wait covers the bias as measured, but not one that wakes in 3 us
    text = (ROOT / "model" / "params" / "tt.params").read_text()
    slow = tmp_path / "slow_wakeup.params"
    slow.write_text(re.sub(r"^wakeup \S+$", "wakeup 3e-6", text, flags=re.M))
    assert re.search(r"^first [01]{10}$", run(binary, "+release").stdout, re.M)
    assert re.search(r"^first x+$", run(binary, "+release", f"+model_params={slow}").stdout, re.M)


def test_tracking_delay_known_answer(binary, tmp_path):
    # a uniform delay samples the ramp earlier by that delay, 10 LSB a nanosecond
    text = (ROOT / "model" / "params" / "tt.params").read_text()
    text = re.sub(r"^cmp_noise \S+$", "cmp_noise 0", text, flags=re.M)
    text = re.sub(r"^cap_mismatch \S+$", "cap_mismatch 0", text, flags=re.M)
    text = re.sub(r"^temperature \S+$", "temperature 1e-9", text, flags=re.M)
    found = {}
    for delay in (0.0, 2e-9):
        path = tmp_path / f"delay_{delay}.params"
        path.write_text(re.sub(r"^track_delay_(\d+) \S+$", rf"track_delay_\1 {delay}", text, flags=re.M))
        result = run(binary, "+ramp", f"+model_params={path}")
        found[delay] = int(re.search(r"^ramp (\d+)$", result.stdout, re.M).group(1))
    assert abs(found[0.0] - 512) <= 3
    assert found[2e-9] - found[0.0] == pytest.approx(-20, abs=1)


def test_sampled_noise_known_answer(binary, tmp_path):
    # kT/C of each side's whole plate, referred to the input through the array's share of it
    values = {}
    for line in (ROOT / "model" / "params" / "tt.params").read_text().splitlines():
        if line and not line.startswith("#"):
            name, value = line.split()
            values[name] = float(value)
    array = sum(values[f"cap_group{k}"] for k in range(11))
    total = array + values["cap_top"]
    temperature = (3 * LSB * array) ** 2 / (2 * 1.380649e-23 * total)
    text = (ROOT / "model" / "params" / "tt.params").read_text()
    text = re.sub(r"^cmp_noise \S+$", "cmp_noise 0", text, flags=re.M)
    text = re.sub(r"^cap_mismatch \S+$", "cap_mismatch 0", text, flags=re.M)
    text = re.sub(r"^temperature \S+$", f"temperature {temperature}", text, flags=re.M)
    path = tmp_path / "hot.params"
    path.write_text(text)
    result = run(binary, "+repeat=400", f"+model_params={path}")
    found = [int(code) for code in re.findall(r"^repeat (\d+)$", result.stdout, re.M)]
    assert len(found) == 400
    mean = sum(found) / len(found)
    sigma = (sum((code - mean) ** 2 for code in found) / (len(found) - 1)) ** 0.5
    # floor(x + 511.5) averages to x + 511 under noise wider than a code
    assert abs(mean - (0.0009 / LSB + 511)) < 0.5
    assert sigma == pytest.approx(3.0, rel=0.15)


# the fifth decision of the second conversion at +0.3001 V keeps bit 5 set; its phi1 edge is at 2.250171 us
BIT5_EDGE = 2.250171e-6


def hit(node, polarity, at, charge=1e-13):
    return [f"+hit_node={node}", f"+hit_polarity={polarity}", f"+hit_time={at!r}", f"+hit_charge={charge!r}"]


def test_hit_flips_one_decision(binary):
    # bit 5 lost, so the search fills bits 4 to 0: 1010101010 becomes 1010011111
    before = BIT5_EDGE - 0.2e-9
    assert codes(binary, "+ideal", *hit("sp", "down", before))[0] == (0.3001, 671)
    assert codes(binary, "+ideal", *hit("sn", "up", before))[0] == (0.3001, 671)
    assert codes(binary, "+ideal", *hit("sp", "up", before))[0] == (0.3001, 682)
    assert codes(binary, "+ideal", *hit("sp", "down", BIT5_EDGE - 30e-9))[0] == (0.3001, 682)
    assert codes(binary, "+ideal", *hit("sp", "down", before, charge=1e-16))[0] == (0.3001, 682)


def test_garbled_hit_fails(binary):
    at = BIT5_EDGE - 0.2e-9
    assert run(binary, *hit("lp", "down", at)).returncode != 0
    assert run(binary, *hit("sp", "sideways", at)).returncode != 0
    assert run(binary, *hit("sp", "down", at, charge=-1e-13)).returncode != 0
    assert run(binary, "+hit_node=sp", "+hit_polarity=down", "+hit_charge=1e-13").returncode != 0


def test_garbled_or_missing_parameters_fail(binary, tmp_path):
    assert run(binary, f"+model_params={ROOT / 'tests' / 'cases' / 'model_garbled.params'}").returncode != 0
    assert run(binary, f"+model_params={tmp_path / 'absent.params'}").returncode != 0
    text = (ROOT / "model" / "params" / "tt.params").read_text()
    short = tmp_path / "short.params"
    short.write_text(re.sub(r"^cmp_tau_minus \S+\n", "", text, flags=re.M))
    assert run(binary, f"+model_params={short}").returncode != 0


def test_built_in_values_are_the_tt_file(tmp_path):
    generated = tmp_path / "defaults.svh"
    subprocess.run(["python3", str(ROOT / "model" / "params.py"), "--defaults", str(ROOT / "model" / "params" / "tt.params"),
                    str(generated)], check=True, cwd=ROOT)
    assert generated.read_text() == (ROOT / "model" / "sar_model_defaults.svh").read_text()


def test_verilator_agrees(verilated):
    for mode in ([], ["+slow"]):
        for level, code in codes(verilated, "+ideal", *mode):
            assert code == ideal(level), level
    assert codes(verilated, "+ideal", *hit("sp", "down", BIT5_EDGE - 0.2e-9))[0] == (0.3001, 671)
    assert run(verilated, f"+model_params={ROOT / 'tests' / 'cases' / 'model_garbled.params'}").returncode != 0
