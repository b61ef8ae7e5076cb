import pytest

from lepdithersar import coupling

NETS = coupling.bottom_nets("p") + coupling.bottom_nets("n")


def netlist(extra=""):
    lines = [".subckt dac top_p top_n bp9 vssa"]
    lines += [f"X{k} lsb_{net[-1] if net.startswith('dither') else net[1]} {net} "
              "sky130_fd_pr__cap_mim_m3_1 l=3 w=3" for k, net in enumerate(NETS)]
    lines += ["C1 top_p vssa 30f", "C2 top_n vssa 3e-14"]
    return "\n".join(lines + [extra, ".ends"])


def run(tmp_path, monkeypatch, capsys, text):
    path = tmp_path / "dac.spice"
    path.write_text(text)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    status = coupling.main()
    return status, capsys.readouterr()


def test_known_answer_in_ff(tmp_path, monkeypatch, capsys):
    text = netlist("C7 dither_eighth_p top_p 1.2e-17\nC8 top_p dither_eighth_p 0.008f")
    status, out = run(tmp_path, monkeypatch, capsys, text)
    assert status == 0
    assert "dither_eighth_p_ff = 0.02\n" in out.out
    assert "lsb_to_top_ff = 0.02\n" in out.out


def test_no_coupling_reads_zero():
    figures = coupling.lsb_to_top(netlist())
    assert set(figures) == set(NETS)
    assert max(figures.values()) == 0.0


@pytest.mark.parametrize("first, second", [("bp2", "bn0"), ("bn0", "bp2")])
def test_worst_taken_in_either_order(first, second):
    text = netlist(f"C7 {first} top_{first[1]} 0.05f\nC8 top_{second[1]} {second} 0.01f")
    figures = coupling.lsb_to_top(text)
    assert max(figures.values()) == pytest.approx(0.05)
    assert figures[second] == pytest.approx(0.01)


def test_other_side_top_is_not_counted():
    figures = coupling.lsb_to_top(netlist("C7 bp2 top_n 1f"))
    assert figures["bp2"] == 0.0


def test_missing_net_fails(tmp_path, monkeypatch, capsys):
    text = netlist().replace(" dither_quarter_n ", " dither_quartr_n ")
    status, out = run(tmp_path, monkeypatch, capsys, text)
    assert status == 1
    assert "dither_quarter_n" in out.err


@pytest.mark.parametrize("word", ["1.2x", "ff", "--3f", ""])
def test_garbled_value_fails(tmp_path, monkeypatch, capsys, word):
    status, out = run(tmp_path, monkeypatch, capsys, netlist(f"C7 bp2 top_p {word}"))
    assert status == 1
    assert out.out == ""


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    assert coupling.main() == 1


def test_netlist_without_capacitors_fails():
    with pytest.raises(coupling.NetlistError):
        coupling.lsb_to_top("* nothing\n.subckt dac top_p\n.ends\n")
