import pytest

from lepdithersar import linearity, post, runlog

INPUTS = [linearity.code_centre_v(code) for code in linearity.DC_TEST_CODES]
CODES = list(linearity.DC_TEST_CODES)


def dc_log(codes):
    lines = ["No. of Data Rows : 40000", "lsb_min_v = 0.01"]
    for index, (v, code) in enumerate(zip(INPUTS, codes), start=1):
        lines.append(f"input_{index} = {v}")
        lines.append(f"code_{index} = {code}")
    return "\n".join(lines)


def run(tmp_path, monkeypatch, capsys, bench, text):
    (tmp_path / "run.log").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = post.main(["post", bench])
    return status, capsys.readouterr()


def test_dc_codes_prints_figures(tmp_path, monkeypatch, capsys):
    status, out = run(tmp_path, monkeypatch, capsys, "dc_codes", dc_log(CODES))
    assert status == 0
    values = runlog.read_values(out.out)
    assert set(values) == {"max_error_lsb", "offset_lsb", "gain_error_pct", "full_scale_v"}


def test_missing_code_fails(tmp_path, monkeypatch, capsys):
    text = dc_log(CODES).replace("code_4 = 441\n", "")
    status, out = run(tmp_path, monkeypatch, capsys, "dc_codes", text)
    assert status == 1
    assert "code_4" in out.err


@pytest.mark.parametrize("word", ["-1", "441.5", "1024", "nan"])
def test_garbled_code_fails(tmp_path, monkeypatch, capsys, word):
    text = dc_log(CODES).replace("code_4 = 441", f"code_4 = {word}")
    status, _ = run(tmp_path, monkeypatch, capsys, "dc_codes", text)
    assert status == 1


def test_unparsed_value_is_missing(tmp_path, monkeypatch, capsys):
    text = dc_log(CODES).replace("code_4 = 441", "code_4 = ")
    status, _ = run(tmp_path, monkeypatch, capsys, "dc_codes", text)
    assert status == 1


def test_missing_log_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "dc_codes"]) == 1


def test_unknown_bench_fails():
    assert post.main(["post", "nokit"]) == 2


def test_extended_step_from_log(tmp_path, monkeypatch, capsys):
    text = "native_1 = 700\nnative_2 = 700\nextended_1 = 5603\nextended_2 = 5606\n"
    status, out = run(tmp_path, monkeypatch, capsys, "extended_step", text)
    assert status == 0
    values = runlog.read_values(out.out)
    assert values == {"code_step": 3, "mode_agreement_lsb": 0}
