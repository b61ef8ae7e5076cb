import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from lepdithersar import agreement, model
from lepdithersar.runlog import RunLogError

CASES = Path(__file__).parent / "cases" / "model"
CARRY = CASES / "carry_before_mend.json"
RESIDUES = CASES / "agreement_tt.json"

IDEAL = model.Converter()
GAIN = 0.967
VOLTS_PER_LSB = GAIN * model.LSB_V
CENTRES_V = [(code - 511.5) * model.LSB_V for code in agreement.DC_TEST_CODES]


def dac_run(base=0.0):
    """A dac block log of ideal weights at an input gain of GAIN."""
    lines = [f"base = {base:.9g}"]
    lines += [f"{name} = {weight * VOLTS_PER_LSB:.9g}"
              for name, weight in zip(model.STEP_NAMES, IDEAL.bits + IDEAL.dither)]
    return "\n".join(lines) + "\n"


def agreement_logs(codes, residues_lsb=None, base=0.0):
    """Runs at the code centres; a residue in LSB is the held input less the level above 512."""
    residues_lsb = [0.5] * len(codes) if residues_lsb is None else residues_lsb
    lines = []
    for index, (voltage, code, residue) in enumerate(zip(CENTRES_V, codes, residues_lsb), start=1):
        lines += [f"input_{index} = {voltage:.9g}", f"code_{index} = {code}",
                  f"residue_{index} = {base - residue * VOLTS_PER_LSB:.9g}"]
    return {"converter": "\n".join(lines) + "\n", "dac": dac_run(base),
            "comparator": "threshold_v = 0\nnoise_v = 1e-4\n"}


# codes

def test_agreement_of_an_ideal_converter():
    figures = agreement.figures(agreement_logs(list(agreement.DC_TEST_CODES)), 25)
    assert figures["agreement_lsb"] == 0


def test_agreement_picks_the_worst_code_either_way():
    codes = list(agreement.DC_TEST_CODES)
    codes[2] += 1
    codes[6] -= 2
    assert agreement.figures(agreement_logs(codes), 25)["agreement_lsb"] == 2
    codes = list(agreement.DC_TEST_CODES)
    codes[2] -= 2
    codes[6] += 1
    assert agreement.figures(agreement_logs(codes), 25)["agreement_lsb"] == 2


def test_agreement_with_a_missing_or_garbled_code_fails():
    logs = agreement_logs(list(agreement.DC_TEST_CODES))
    logs["converter"] = logs["converter"].replace("code_4 = 441", "code_4 = 441.5")
    with pytest.raises(RunLogError):
        agreement.figures(logs, 25)
    logs = agreement_logs(list(agreement.DC_TEST_CODES))
    logs["converter"] = logs["converter"].replace("code_8 = 1013\n", "")
    with pytest.raises(RunLogError):
        agreement.figures(logs, 25)


# residues

def test_residues_of_an_ideal_converter_agree():
    figures = agreement.figures(agreement_logs(list(agreement.DC_TEST_CODES), base=3e-3), 25)
    assert figures["residue_agreement_lsb"] == pytest.approx(0, abs=1e-5)
    assert figures["residue_lsb_1"] == pytest.approx(0.5, abs=1e-5)
    assert figures["model_residue_lsb_8"] == pytest.approx(0.5, abs=1e-5)


def test_a_lower_top_plate_difference_is_a_larger_residue():
    residues = [0.5] * 8
    residues[2] = 0.75
    figures = agreement.figures(agreement_logs(list(agreement.DC_TEST_CODES), residues), 25)
    assert figures["residue_lsb_3"] == pytest.approx(0.75, abs=1e-5)
    assert figures["model_residue_lsb_3"] == pytest.approx(0.5, abs=1e-5)
    assert figures["residue_agreement_lsb"] == pytest.approx(0.25, abs=1e-5)


def test_residue_agreement_picks_the_worst_either_way():
    for first, second in ((0.8, 0.3), (0.7, 0.2)):
        residues = [0.5] * 8
        residues[1], residues[5] = first, second
        figures = agreement.figures(agreement_logs(list(agreement.DC_TEST_CODES), residues), 25)
        assert figures["residue_agreement_lsb"] == pytest.approx(0.3, abs=1e-5)


def test_missing_or_garbled_residue_fails():
    codes = list(agreement.DC_TEST_CODES)
    for replacement in ("", "residue_3 = x\n", "residue_3 = nan\n", "residue_3 = -9\n"):
        logs = agreement_logs(codes)
        lines = logs["converter"].splitlines(keepends=True)
        index = next(i for i, line in enumerate(lines) if line.startswith("residue_3 "))
        lines[index] = replacement
        logs["converter"] = "".join(lines)
        with pytest.raises(RunLogError):
            agreement.figures(logs, 25)


# residues on a transistor record

def load_residue_record():
    record = json.loads(RESIDUES.read_text())
    names = ("run", "dac", "comparator", "inputs_v", "codes", "residues_v", "residue_agreement_lsb")
    if sorted(record) != sorted(names):
        raise ValueError(f"{RESIDUES.name}: keys {sorted(record)} are not {sorted(names)}")
    converter = model.from_blocks(record["dac"], record["comparator"], 27)
    return record, converter


def residue_figure(record, converter):
    return agreement.residue_agreement(converter, record["dac"], record["inputs_v"],
                                       record["codes"], record["residues_v"])[2]


def test_record_reads_its_own_small_figure():
    record, converter = load_residue_record()
    figure = residue_figure(record, converter)
    assert figure == pytest.approx(record["residue_agreement_lsb"], abs=1e-6)
    assert figure < 0.1


def moved_figures(record, converter, moved):
    """Figures of the moved models, and the record's own figure."""
    return [residue_figure(record, each) for each in moved], residue_figure(record, converter)


@pytest.mark.parametrize("index", range(model.NATIVE_BITS))
def test_record_sees_a_bit_weight_moved(index):
    # the record's own difference has one sign at every input, so a move against it reads
    # 0.2 LSB less that difference
    record, converter = load_residue_record()
    moved = []
    for move in (0.2, -0.2):
        bits = list(converter.bits)
        bits[index] += move
        moved.append(replace(converter, bits=tuple(bits)))
    figures, own = moved_figures(record, converter, moved)
    assert max(figures) >= 0.2
    assert min(figures) >= 0.2 - own - 1e-9


def test_record_sees_the_input_gain_moved():
    # a model whose input gain is 1 + g too high holds every weight and its threshold 1 + g
    # too small in input LSB. g puts the largest input 0.2 LSB off.
    record, converter = load_residue_record()
    top = max(abs(voltage) for voltage in record["inputs_v"]) / model.LSB_V
    moved = [replace(converter, bits=tuple(w / gain for w in converter.bits),
                     dither=tuple(w / gain for w in converter.dither),
                     threshold=converter.threshold / gain)
             for gain in (1 + 0.2 / top, 1 - 0.2 / top)]
    figures, _ = moved_figures(record, converter, moved)
    assert min(figures) >= 0.2


# extended codes against a record

def test_extended_disagreement_of_ideal_codes():
    codes = np.arange(4088, 4104)
    inputs = (codes + 0.5 - 4096) / 8 * model.LSB_V
    assert agreement.extended_disagreement(IDEAL, inputs, codes) == 0


def test_extended_disagreement_picks_the_worst_either_way():
    codes = np.arange(4088, 4104)
    inputs = (codes + 0.5 - 4096) / 8 * model.LSB_V
    for first, second in ((2, -1), (-2, 1)):
        recorded = codes.copy()
        recorded[3] += first
        recorded[11] += second
        assert agreement.extended_disagreement(IDEAL, inputs, recorded) == 2


def test_extended_disagreement_with_garbled_records_fails():
    codes = np.arange(4088, 4104)
    inputs = (codes + 0.5 - 4096) / 8 * model.LSB_V
    with pytest.raises(model.ModelError):
        agreement.extended_disagreement(IDEAL, inputs, codes[:-1])
    with pytest.raises(model.ModelError):
        agreement.extended_disagreement(IDEAL, inputs, codes + 0.5)
    with pytest.raises(model.ModelError):
        agreement.extended_disagreement(IDEAL, inputs, np.full(16, 9000))
    garbled = inputs.copy()
    garbled[4] = math.nan
    with pytest.raises(model.ModelError):
        agreement.extended_disagreement(IDEAL, garbled, codes)


# recorded transistor runs at the mid-scale carry

CONVERTER_KEYS = ("run", "bits", "dither", "threshold", "comparator_noise", "sampling_noise")
RECORDS = ("eighths", "extended_carry")


def check_keys(where, found, expected):
    if sorted(found) != sorted(expected):
        raise ValueError(f"{where}: keys {sorted(found)} are not {sorted(expected)}")


def check_run(where, run):
    if not isinstance(run, str) or not run.strip():
        raise ValueError(f"{where}: the run that made it is not named")


def load_carry(path=CARRY):
    case = json.loads(Path(path).read_text())
    check_keys(path.name, case, ("converter", "flips", "records"))
    check_keys(f"{path.name} converter", case["converter"], CONVERTER_KEYS)
    check_keys(f"{path.name} flips", case["flips"], ("run", "inputs_lsb"))
    check_keys(f"{path.name} records", case["records"], RECORDS)
    return case


def carry_converter(case):
    parameters = case["converter"]
    check_run("converter", parameters["run"])
    return model.Converter(bits=tuple(parameters["bits"]), dither=tuple(parameters["dither"]),
                           threshold=float(parameters["threshold"]),
                           comparator_noise=float(parameters["comparator_noise"]),
                           sampling_noise=float(parameters["sampling_noise"]))


def carry_flips(case):
    flips = case["flips"]
    check_run("flips", flips["run"])
    check_keys("flips", flips["inputs_lsb"], model.POSITION_NAMES)
    unfilled = [name for name, value in flips["inputs_lsb"].items()
                if not isinstance(value, (int, float))]
    if unfilled:
        raise ValueError(f"flips of {', '.join(unfilled)} are not numbers")
    return flips["inputs_lsb"]


def carry_record(case, name):
    record = case["records"][name]
    check_keys(name, record, ("run", "inputs_v", "codes"))
    check_run(name, record["run"])
    inputs, codes = record["inputs_v"], record["codes"]
    if not isinstance(inputs, list) or not isinstance(codes, list) or len(inputs) != 16 \
            or len(codes) != 16:
        raise ValueError(f"{name}: needs sixteen inputs and sixteen codes")
    if not all(isinstance(code, int) for code in codes):
        raise ValueError(f"{name}: a code is not a whole number")
    return np.array(inputs, dtype=float), np.array(codes)


def test_carry_loader_refuses_an_unnamed_run_or_a_garbled_record(tmp_path):
    case = load_carry()
    with pytest.raises(ValueError):
        carry_flips(case | {"flips": {"run": "", "inputs_lsb": {}}})
    broken = json.loads(CARRY.read_text())
    broken["records"]["eighths"]["codes"][5] = 4094.5
    with pytest.raises(ValueError):
        carry_record(broken, "eighths")
    del broken["records"]["eighths"]["codes"][5]
    with pytest.raises(ValueError):
        carry_record(broken, "eighths")
    del broken["records"]["extended_carry"]
    path = tmp_path / "broken.json"
    path.write_text(json.dumps(broken))
    with pytest.raises(ValueError):
        load_carry(path)


def test_one_threshold_misses_the_wide_4095():
    case = load_carry()
    inputs, recorded = carry_record(case, "eighths")
    codes = model.extended(carry_converter(case), inputs / model.LSB_V)
    assert np.sum(recorded == 4095) == 3
    assert np.sum(codes == 4095) <= 2


def test_positions_reproduce_the_carry_before_the_mend():
    case = load_carry()
    converter = model.with_positions(carry_converter(case), carry_flips(case))
    for name in RECORDS:
        inputs, recorded = carry_record(case, name)
        assert agreement.extended_disagreement(converter, inputs, recorded) <= 1, name
    inputs, recorded = carry_record(case, "eighths")
    codes = model.extended(converter, inputs / model.LSB_V)
    assert np.sum(codes == 4095) == np.sum(recorded == 4095)
