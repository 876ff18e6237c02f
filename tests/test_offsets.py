"""Tests of the offsets probe's netlist editing and offset reading."""

from pathlib import Path

import numpy as np
import pytest

from disquad import measure, offsets

CASES = Path(__file__).parent / "cases"


def known_deck():
    return offsets.inline_includes((CASES / "offsets_deck.sp").read_text(), CASES)


# Netlist editing

def test_known_deck_edits_to_known_form():
    edited = offsets.edit_deck(known_deck(), {"reset"}, "/patched")
    assert edited == (CASES / "offsets_deck_reset.sp").read_text()


def test_all_groups_on_leaves_every_instance_alone():
    edited = offsets.edit_deck(known_deck(), set(offsets.GROUPS), "/patched")
    assert "mm_ok=0" not in edited
    assert "mm_ok=1" in edited
    assert ".param fclock=16e9 vpin=0 vclock=0.3" in edited


def test_no_group_switches_every_instance_off():
    edited = offsets.edit_deck(known_deck(), set(), "/patched")
    instances = offsets.kit_instances(edited.splitlines())
    assert len(instances) == 7
    assert all("mm_ok=0" in edited.splitlines()[index] for index, _, _, _ in instances)
    assert "mm_ok=1" not in edited


def test_groups_split_reset_hold_by_device():
    lines = known_deck().splitlines()
    groups = {name: offsets.device_group(subckt, device) for _, subckt, name, device in offsets.kit_instances(lines)}
    assert groups == {
        "XRfeed": "bias", "XMref": "bias", "XQr0p1": "reset", "XCh0p1": "mim",
        "XQf1": "follower", "XCpin": "load", "XRsw": "load",
    }


def test_existing_switch_is_replaced_not_doubled():
    assert offsets.switch_off("XM1 d g s b sg13_lv_nmos w=1u MM_OK=1") == "XM1 d g s b sg13_lv_nmos w=1u mm_ok=0"
    assert offsets.switch_off("XQ1 c b e s npn13G2 Nx=1") == "XQ1 c b e s npn13G2 Nx=1 mm_ok=0"


def test_device_outside_every_group_fails():
    deck = known_deck().replace("Cw_h0p h0p vss 5f", "XQtop vcc inp h0p vss npn13G2 Nx=1")
    with pytest.raises(offsets.DeckError, match="belongs to no group"):
        offsets.edit_deck(deck, {"gm"}, "/patched")


def test_nominal_deck_fails():
    deck = known_deck().replace("_mismatch", "")
    with pytest.raises(offsets.DeckError, match="no mismatch sample"):
        offsets.edit_deck(deck, {"gm"}, "/patched")


def test_deck_without_input_parameter_fails():
    deck = known_deck().replace("vpin=0.2 ", "")
    with pytest.raises(offsets.DeckError, match="vpin"):
        offsets.edit_deck(deck, {"gm"}, "/patched")


def test_truncated_deck_fails():
    deck = (CASES / "offsets_truncated.sp").read_text()
    with pytest.raises(offsets.DeckError):
        offsets.edit_deck(deck, {"gm"}, "/patched")


def test_missing_include_fails(tmp_path):
    with pytest.raises(offsets.DeckError, match="missing"):
        offsets.inline_includes((CASES / "offsets_deck.sp").read_text(), tmp_path)


def test_unknown_group_fails():
    with pytest.raises(offsets.DeckError, match="unknown groups"):
        offsets.edit_deck(known_deck(), {"quadrature"}, "/patched")


# Model copy

def test_patched_models_keep_the_draw(tmp_path):
    source = tmp_path / "kit"
    source.mkdir()
    (source / "hbt_mismatch.lib").write_text(".param qarea='agauss(1, 0.1, (mm_ok != 1 ? 0 : 1))'\n")
    (source / "mos_mismatch.lib").write_text(
        "+ delvto='agauss(0, dvt/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'\n+nsmm_w='gauss(1, 1, (mm_ok != 1 ? 0 : 1))'\n"
    )
    count = offsets.patch_models(source, tmp_path / "copy")
    assert count == 3
    assert (tmp_path / "copy" / "hbt_mismatch.lib").read_text() == \
        ".param qarea='agauss(1, (0.1)*(mm_ok != 1 ? 1e-12 : 1), 1)'\n"
    assert "agauss(0, (dvt/sqrt(m*l*w*1e12))*(mm_ok != 1 ? 1e-12 : 1), 1)" in (tmp_path / "copy" / "mos_mismatch.lib").read_text()


def test_models_without_switched_draws_fail(tmp_path):
    source = tmp_path / "kit"
    source.mkdir()
    (source / "hbt_mismatch.lib").write_text(".param qarea=1\n")
    with pytest.raises(offsets.DeckError, match="no switched draw"):
        offsets.patch_models(source, tmp_path / "copy")


def test_missing_models_fail(tmp_path):
    with pytest.raises(offsets.DeckError, match="missing"):
        offsets.patch_models(tmp_path / "nokit", tmp_path / "copy")


# Offsets and table

def write_record(path, levels, t0=562.5e-12, read=48e-12):
    """Each channel holds its level at its read instants and 50 mV elsewhere."""
    time = np.arange(0, 1.6e-9, 0.25e-12)
    columns = [time, np.zeros_like(time)]
    instants = measure.nominal_instants(t0, 16) + read
    for channel, level in enumerate(levels):
        trace = np.full_like(time, 0.05)
        for instant in instants[channel]:
            trace[np.abs(time - instant) < 2e-12] = level
        columns += [time, trace]
    np.savetxt(path, np.column_stack(columns))


def test_held_offsets_read_each_channel_at_its_instants(tmp_path):
    levels = [-0.0011, 0.0013, 0.0075, -0.0005]
    for place in offsets.PLACES:
        write_record(tmp_path / f"{place}.txt", levels)
    result = offsets.held_offsets(tmp_path, 562.5e-12, 48e-12, 16)
    assert np.allclose(result["hold"], [-1.1, 1.3, 7.5, -0.5], atol=1e-9)
    assert offsets.spread(result["pin"]) == pytest.approx(8.6)


def test_garbled_record_fails(tmp_path):
    for place in offsets.PLACES:
        write_record(tmp_path / f"{place}.txt", [0, 0, 0, 0])
    (tmp_path / "pin.txt").write_text("0 0 0\nnot a number\n")
    with pytest.raises(ValueError):
        offsets.held_offsets(tmp_path, 562.5e-12, 48e-12, 16)


def test_missing_record_fails(tmp_path):
    with pytest.raises(ValueError):
        offsets.held_offsets(tmp_path, 562.5e-12, 48e-12, 16)


def test_table_sums_group_shares():
    results = {v: {"hold": np.full(4, 0.5), "pin": np.zeros(4)} for v in offsets.VARIANTS}
    results["gm"] = {"hold": np.array([1.5, 0.5, 0.5, 0.5]), "pin": np.array([0.0, 2.0, 0.0, 0.0])}
    results["quad"] = {"hold": np.array([0.5, 0.5, -2.5, 0.5]), "pin": np.zeros(4)}
    results["all"] = {"hold": np.array([1.5, 0.5, -2.5, 0.5]), "pin": np.array([0.0, 2.5, 0.0, 0.0])}
    rows = offsets.table(7, 18.9, results)
    sums = next(row for row in rows if row.startswith("sum of shares")).split()[3:]
    residual = next(row for row in rows if row.startswith("residual")).split()[1:]
    assert [float(v) for v in sums[:5]] == [1.0, 0.0, -3.0, 0.0, 4.0]
    assert [float(v) for v in residual] == [0, 0, 0, 0, 0, 0, -0.5, 0, 0, 0.5]


def spread_folders(tmp_path, spreads):
    for number, value in spreads.items():
        folder = tmp_path / f"tt_sample_{number}"
        folder.mkdir()
        (folder / "post.log").write_text(f"gain_mismatch_db = 0.5\noffset_spread_mv = {value}\n")


@pytest.mark.parametrize("spreads, worst", [({1: 3.0, 2: 9.5, 3: 4.0}, 2), ({1: 9.5, 2: 3.0, 3: 4.0}, 1)])
def test_worst_sample_is_the_largest_spread(tmp_path, spreads, worst):
    spread_folders(tmp_path, spreads)
    chosen = offsets.choose_samples(tmp_path, ["worst", "3"])
    assert [number for number, _ in chosen] == [worst, 3]


def test_sample_without_spread_fails(tmp_path):
    spread_folders(tmp_path, {1: 3.0})
    (tmp_path / "tt_sample_2").mkdir()
    with pytest.raises(offsets.DeckError, match="offset_spread_mv"):
        offsets.choose_samples(tmp_path, ["worst"])


def test_absent_sample_fails(tmp_path):
    spread_folders(tmp_path, {1: 3.0})
    with pytest.raises(offsets.DeckError, match="not under"):
        offsets.choose_samples(tmp_path, ["4"])


# Draw check

SHOW = """ VBIC: Vertical Bipolar Inter-Company Model
     device q.xdut.xbias.xqsh1.qn q.xdut.xbias.xqsh2.qn
      model xdut.xbias.xqsh1:npn1 xdut.xbias.xqsh2:npn1
       area               {0}               {1}

     device q.xdut.xout0p.xqf1.qn
      model xdut.xout0p.xqf1:npn1
       area               {2}
"""


def test_areas_are_read_in_order():
    areas = offsets.read_areas(SHOW.format(1.05052, 0.93, 1.2))
    assert areas == [("q.xdut.xbias.xqsh1.qn", 1.05052), ("q.xdut.xbias.xqsh2.qn", 0.93), ("q.xdut.xout0p.xqf1.qn", 1.2)]


def test_kept_and_nominal_draws_pass():
    reference = offsets.read_areas(SHOW.format(1.05052, 0.93, 1.2))
    variant = offsets.read_areas(SHOW.format(1, 0.93, 1))
    assert offsets.check_draws(reference, variant, "bias") == 2


def test_moved_draw_fails():
    reference = offsets.read_areas(SHOW.format(1.05052, 0.93, 1.2))
    variant = offsets.read_areas(SHOW.format(1, 1.05052, 0.93))
    with pytest.raises(offsets.DeckError, match="2 HBTs took another draw"):
        offsets.check_draws(reference, variant, "bias")


def test_show_without_areas_fails():
    with pytest.raises(offsets.DeckError, match="no HBT area"):
        offsets.read_areas("Error: incomplete or empty netlist\n")
    with pytest.raises(offsets.DeckError, match="does not match"):
        offsets.read_areas(SHOW.format(1.0, 1.0, 1.0).replace("               1.0\n", "\n", 1))


def test_draw_deck_lists_areas_and_quits():
    deck = offsets.draw_deck(offsets.edit_deck(known_deck(), {"gm"}, "/patched"))
    assert ".control\nshow q : area\nquit\n.endc\n" in deck
    assert "tran" not in deck


# Command line

def test_missing_runs_fail(tmp_path, capsys):
    (tmp_path / "models").mkdir()
    status = offsets.main(["--runs", str(tmp_path / "runs"), "--sample", "worst", "--out", str(tmp_path / "out"),
                           "--models", str(tmp_path / "models")])
    assert status == 1
    assert "offsets: error:" in capsys.readouterr().err
