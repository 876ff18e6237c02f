"""Tests of the power deck's instance list, its bench lines and the power check."""

import pytest

from disquad import power
from disquad.power import PowerError

MACRO = power.MACRO.read_text()
DECK = power.DECK.read_text()
CIRCUIT = power.CIRCUIT.read_text()
FIXTURE = power.FIXTURE.read_text()
DEMUX = power.DEMUX.read_text()


# The deck against the macro and the demux bench

def test_deck_instances_follow_the_macro():
    assert power.instance_differences(MACRO, DECK) == []


def test_deck_follows_the_demux_bench():
    assert power.bench_differences(DECK, CIRCUIT, FIXTURE, DEMUX) == []


def test_every_block_draws_from_its_own_supply():
    deck = power.instances(DECK, power.DECK_SUBCKT, set())
    supplies = {net for _, _, net, _ in power.BLOCKS}
    for name, (_, nets, _) in deck.items():
        assert len(supplies & set(nets)) <= 1, name
    assert deck["xcore"][1][-2] == "vcc_core" and deck["xout3n"][1][-2] == "vcc_out"


@pytest.mark.parametrize("old, new, message", [
    ("Xout2n h2n out2n", "Xout2n h2p out2n", "xout2n: h2n out2n vbt <supply> vss output_buffer"),
    ("Xout3p h3p out3p vbt vcc_out vss output_buffer\n", "", "xout3p is only in disquad.sp"),
    ("Cw_s0 s0 vss 20f", "Cw_s0 s0 vss 25f", "cw_s0"),
    ("vbt vcc_clock vss clock_buffer", "vbt vcc_clock vss clock_buffer_other", "xclock"),
    ("h3p h3n vcc_core vss core", "h3p h3n vcc_out vss core", "vcc_core reaches nothing"),
    ("Cw_o3n h3n vss 5f", "Cw_o3n h3n vss 5f\nCw_extra h3n vss 5f", "cw_extra is only in power.sp"),
])
def test_changed_deck_is_caught(old, new, message):
    assert old in DECK
    differences = power.instance_differences(MACRO, DECK.replace(old, new, 1))
    assert any(message in difference for difference in differences), differences


def test_changed_macro_is_caught():
    macro = MACRO.replace("Xout1n h1n out1n vbt vcc vss", "Xout1n h1n out1n vbt vss vcc")
    assert any("xout1n" in difference for difference in power.instance_differences(macro, DECK))


def test_source_inside_the_blocks_fails():
    deck = DECK.replace("Cw_s0 s0 vss 20f", "Vprobe s0 s0x 0")
    with pytest.raises(PowerError, match="neither an instance nor a wire load"):
        power.instance_differences(MACRO, deck)


def test_missing_subcircuit_fails():
    with pytest.raises(PowerError, match="no subcircuit disquad_blocks"):
        power.instance_differences(MACRO, DECK.replace("disquad_blocks", "other"))


@pytest.mark.parametrize("text, old, new", [
    ("circuit", "vclock=0.3", "vclock=0.35"),
    ("fixture", "Rsinp einp inp 50", "Rsinp einp inp 60"),
    ("demux", "tran 0.25p 1.6625n 0 0.5p", "tran 0.25p 1.7n 0 0.5p"),
    ("demux", "avg supply from=0.5625n to=1.5625n", "avg supply from=0.6n to=1.5625n"),
])
def test_changed_bench_is_caught(text, old, new):
    texts = {"circuit": CIRCUIT, "fixture": FIXTURE, "demux": DEMUX}
    assert old in texts[text]
    texts[text] = texts[text].replace(old, new)
    assert power.bench_differences(DECK, texts["circuit"], texts["fixture"], texts["demux"]) != []


# Power check

BLOCKS = {"power_bias_mirror_mw": 8.5, "power_clock_buffer_mw": 144.0, "power_core_mw": 13.9,
          "power_output_followers_mw": 39.7}


def test_sum_and_difference_are_known():
    total, difference = power.check(BLOCKS, 206.1)
    assert total == pytest.approx(206.1)
    assert difference == pytest.approx(0.0, abs=1e-12)
    assert power.check(BLOCKS, 206.0)[1] == pytest.approx(0.1 / 206.0)
    assert power.check(BLOCKS, 206.2)[1] == pytest.approx(-0.1 / 206.2)
    assert power.check(BLOCKS, 103.05)[1] == pytest.approx(1.0)


def test_reference_that_is_no_power_fails():
    with pytest.raises(PowerError, match="not a power"):
        power.check(BLOCKS, 0.0)


def write_log(tmp_path, text):
    folder = tmp_path / "spec" / "power" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_run_figures_are_read(tmp_path):
    write_log(tmp_path, "core_w = 1.3e-02 from= 5.6e-10 to= 1.6e-09\n"
              + "".join(f"{name} = {value}\n" for name, value in BLOCKS.items()))
    assert power.read_run(tmp_path, "power", "tt", list(BLOCKS)) == BLOCKS


@pytest.mark.parametrize("text, message", [
    ("power_core_mw = 13.9\n", "power_bias_mirror_mw printed 0 times"),
    ("power_bias_mirror_mw = 8.5\npower_bias_mirror_mw = 8.5\n", "printed 2 times"),
    ("power_bias_mirror_mw = nan\n", "unparsed figure line"),
])
def test_bad_run_log_fails(tmp_path, text, message):
    write_log(tmp_path, text)
    with pytest.raises(PowerError, match=message):
        power.read_run(tmp_path, "power", "tt", list(BLOCKS))


def test_missing_run_fails(tmp_path):
    with pytest.raises(PowerError, match="run.log is missing"):
        power.read_run(tmp_path, "demux", "tt", ["power_mw"])
