# Impedance calibration measurement tests
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import zcal  # noqa: E402
import zqruns  # noqa: E402
import zsweep  # noqa: E402

VDD = 1.8


# V/I of one level

def test_pullup_ohm_from_current_into_pad():
    assert zsweep.vi_ohm("pu", VDD, 0.9, 0.018) == pytest.approx(50.0)
    assert zsweep.vi_ohm("pu", VDD, 0.45, 0.0135) == pytest.approx(100.0)


def test_pulldown_ohm_from_current_out_of_pad():
    assert zsweep.vi_ohm("pd", VDD, 0.45, -0.009) == pytest.approx(50.0)
    assert zsweep.vi_ohm("odt", VDD, 0.18, -0.0018) == pytest.approx(100.0)


@pytest.mark.parametrize("mode, ipad", [("pu", -0.018), ("pu", 0.0), ("pd", 0.009), ("odt", 0.0)])
def test_wrong_current_sign_fails(mode, ipad):
    with pytest.raises(ValueError):
        zsweep.vi_ohm(mode, VDD, 0.9, ipad)


# worst of three levels

@pytest.mark.parametrize("values, expected", [
    ((48.0, 52.5, 50.1), 52.5),
    ((50.1, 52.5, 48.0), 52.5),
    ((44.0, 50.0, 55.5), 44.0),
    ((55.5, 50.0, 44.0), 44.0),
    ((53.0, 46.0, 50.0), 46.0),
    ((46.0, 53.0, 50.0), 46.0),
])
def test_worst_is_farthest_from_fifty_in_either_order(values, expected):
    assert zsweep.worst(values) == expected


@pytest.mark.parametrize("values", [(), (50.0, None, 48.0), (50.0, "52", 48.0), (50.0, float("nan"), 48.0),
                                    (50.0, -49.0, 48.0), (50.0, True, 48.0)])
def test_worst_of_missing_or_garbled_fails(values):
    with pytest.raises(ValueError):
        zsweep.worst(values)


# step per fine code

def table(mode, coarse, values):
    return {(mode, coarse, fine, level): (ohm, 0.0, 0.0) for (fine, level), ohm in values.items()}


def test_step_takes_largest_change_to_either_neighbour():
    levels = (0.25, 0.5)
    up = table("pu", 3, {(29, 0.25): 50.5, (30, 0.25): 50.0, (31, 0.25): 49.9,
                         (29, 0.5): 50.1, (30, 0.5): 50.0, (31, 0.5): 49.95})
    assert zsweep.step_pct(up, "pu", 3, 30, levels) == pytest.approx(1.0)
    down = table("pu", 3, {(29, 0.25): 49.9, (30, 0.25): 50.0, (31, 0.25): 50.5,
                           (29, 0.5): 49.95, (30, 0.5): 50.0, (31, 0.5): 50.1})
    assert zsweep.step_pct(down, "pu", 3, 30, levels) == pytest.approx(1.0)


def test_step_at_the_end_of_the_range_uses_one_neighbour():
    end = table("pd", 2, {(62, 0.5): 49.0, (63, 0.5): 50.0})
    assert zsweep.step_pct(end, "pd", 2, 63, (0.5,)) == pytest.approx(2.0)


def test_step_without_neighbour_fails():
    alone = table("pd", 2, {(40, 0.5): 50.0})
    with pytest.raises(ValueError):
        zsweep.step_pct(alone, "pd", 2, 40, (0.5,))


# coarse codes near the target

def test_candidates_rank_by_the_crossing_nearest_mid_trim():
    # code 4 crosses 50 ohm near fine 31.5, code 5 near 42 and code 3 near 12.6, codes 2 and 6 not at all
    ends = {2: (80.0, 70.0), 3: (52.0, 42.0), 4: (56.0, 44.0), 5: (54.0, 48.0), 6: (45.0, 40.0)}
    assert zsweep.candidates(ends) == [3, 4, 5]
    assert zsweep.candidates(dict(reversed(list(ends.items())))) == [3, 4, 5]


def test_candidates_without_a_code_that_holds_the_target():
    ends = {c: (80.0 / (1 + c), 60.0 / (1 + c)) for c in range(16)}
    # code 0 spans 80 to 60 ohm and code 1 40 to 30, so the gap lies between them
    assert zsweep.candidates(ends) == [0, 1, 2]


def grid(mode, coarse, ohms):
    """Fine ends at every level: ohms[level] = (fine 0, fine 63)."""
    table = {}
    for level, (weak, strong) in ohms.items():
        table[(mode, coarse, 0, level)] = (weak, 0.0, 0.0)
        table[(mode, coarse, 63, level)] = (strong, 0.0, 0.0)
    return table


def test_reach_needs_every_level_through_the_target():
    levels = (0.25, 0.375, 0.5)
    table = grid("pu", 4, {0.25: (56.0, 45.0), 0.375: (55.0, 44.0), 0.5: (54.0, 43.0)})
    assert zsweep.reaches(table, "pu", 4, levels)
    table = grid("pu", 4, {0.25: (56.0, 45.0), 0.375: (55.0, 44.0), 0.5: (49.0, 43.0)})
    assert not zsweep.reaches(table, "pu", 4, levels)
    table = grid("pu", 4, {0.25: (56.0, 51.0), 0.375: (55.0, 44.0), 0.5: (54.0, 43.0)})
    assert not zsweep.reaches(table, "pu", 4, levels)


def test_reach_without_its_fine_ends_fails():
    table = grid("pd", 2, {0.1: (55.0, 45.0)})
    with pytest.raises(ValueError):
        zsweep.reaches(table, "pd", 2, (0.1, 0.25))
    with pytest.raises(ValueError):
        zsweep.reaches(table, "pd", 3, (0.1,))


def test_spare_codes_at_both_ends():
    levels = (0.5,)
    table = {}
    for coarse, span in ((3, (70.0, 52.0)), (4, (58.0, 44.0)), (5, (54.0, 40.0)), (6, (48.0, 36.0))):
        table.update(grid("pd", coarse, {0.5: span}))
    assert zsweep.spare(table, "pd", 4, levels) == (-1, 5)
    assert zsweep.spare(table, "pd", 5, levels) == (4, -1)
    table.update(grid("pd", 3, {0.5: (70.0, 49.0)}))
    assert zsweep.spare(table, "pd", 4, levels) == (3, 5)


def test_no_spare_past_the_coarse_range():
    levels = (0.5,)
    table = grid("pu", 0, {0.5: (60.0, 40.0)})
    table.update(grid("pu", 1, {0.5: (55.0, 45.0)}))
    assert zsweep.spare(table, "pu", 0, levels) == (-1, 1)
    table = grid("pu", 15, {0.5: (60.0, 40.0)})
    table.update(grid("pu", 14, {0.5: (65.0, 45.0)}))
    assert zsweep.spare(table, "pu", 15, levels) == (14, -1)


def test_pulldown_spare_reaches_its_fifth_bit():
    levels = (0.5,)
    table = grid("pd", 14, {0.5: (49.0, 41.0)})
    table.update(grid("pd", 15, {0.5: (52.0, 45.0)}))
    table.update(grid("pd", 16, {0.5: (55.0, 44.0)}))
    table.update(grid("pd", 17, {0.5: (58.0, 51.0)}))
    table.update(grid("pd", 31, {0.5: (60.0, 40.0)}))
    table.update(grid("pd", 30, {0.5: (65.0, 45.0)}))
    assert zsweep.spare(table, "pd", 16, levels) == (15, -1)
    assert zsweep.spare(table, "pd", 15, levels) == (-1, 16)
    assert zsweep.spare(table, "pd", 31, levels) == (30, -1)


# replica codes

def test_replica_codes_take_five_pulldown_bits():
    codes = {"zcu": 15, "zpu": 63, "zcd": 31, "zpd": 0}
    zqruns.check_codes(codes)
    lines = zqruns.code_lines(dict(codes, zcd=18), VDD)
    assert "vzcd4 zcd4s 0 %g" % VDD in lines and "vzcd1 zcd1s 0 %g" % VDD in lines
    assert "vzcd0 zcd0s 0 0" in lines and "vzcd3 zcd3s 0 0" in lines
    assert zqruns.alter_lines("zcd", 16, VDD) == ["alter vzcd%d dc = %g" % (bit, VDD if bit == 4 else 0)
                                                  for bit in range(5)]
    zqruns.check_codes(zqruns.OFFSET_CODES)


@pytest.mark.parametrize("change", [{"zcd": 32}, {"zcu": 16}, {"zpd": 64}, {"zcd": -1}, {"zcd": True},
                                    {"zcd": 3.0}, {"zcd": None}])
def test_replica_codes_out_of_range_fail(change):
    codes = {"zcu": 5, "zpu": 32, "zcd": 8, "zpd": 32}
    codes.update(change)
    with pytest.raises(zqruns.ZqError):
        zqruns.check_codes(codes)
    with pytest.raises(zqruns.ZqError):
        zqruns.check_codes({name: value for name, value in codes.items() if name != "zcd"})


def test_replica_deck_places_every_pulldown_bit():
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    text = zqruns.deck(env, VDD, zqruns.OFFSET_CODES, [], ["op"])
    placed = [line.split() for line in text.splitlines() if line.startswith("xzq ")]
    assert len(placed) == 1
    assert placed[0][1:-1] == ("vctlp vctln zcu0 zcu1 zcu2 zcu3 zcd0 zcd1 zcd2 zcd3 zcd4 zsel zck rzq zcmp "
                               "vddq vdd 0").split()
    assert "rzcd4 zcd4s zcd4 1k" in text.splitlines()


# comparator decisions

def test_decisions_read_rails_and_margins():
    text = "step 1.79 0.0021\nother 0 0\nstep 3e-6 -0.0004\n"
    assert zqruns.decisions(text, "step", 2, VDD) == [(1, 0.0021), (0, -0.0004)]


@pytest.mark.parametrize("text, count", [("step 0.9 0.001\n", 1), ("step 1.8 0.001\n", 2),
                                         ("step 1.8 x\nstep 0 0\n", 2), ("", 1)])
def test_unresolved_missing_or_garbled_decision_fails(text, count):
    with pytest.raises(zqruns.ZqError):
        zqruns.decisions(text, "step", count, VDD)


def test_neighbour_follows_the_comparator():
    # pull-up stronger than rzq asks for a lower zpu, a weak pull-down for a higher zpd
    assert zqruns.neighbour(30, 1, True) == 29
    assert zqruns.neighbour(30, 0, True) == 31
    assert zqruns.neighbour(30, 1, False) == 31
    assert zqruns.neighbour(30, 0, False) == 29


@pytest.mark.parametrize("outputs, expected", [({30: 1, 29: 0}, 1), ({29: 0, 30: 1}, 1), ({30: 0, 31: 1}, 1),
                                               ({30: 1, 29: 1}, 0), ({30: 0, 31: 0}, 0), ({63: 1}, 0)])
def test_flip_figure(outputs, expected):
    chosen = 63 if 63 in outputs else 30
    assert zcal.flip_figure(outputs, chosen) == expected


@pytest.mark.parametrize("outputs", [{29: 1, 31: 0}, {29: 1, 30: 0, 31: 1}])
def test_flip_figure_without_one_neighbour_fails(outputs):
    with pytest.raises(ValueError):
        zcal.flip_figure(outputs, 30)


# codes

def test_codes_of_every_locked_corner_are_in_the_table():
    for corner in ("tt", "ss_hot", "ss_cold", "ff_cold"):
        codes = zcal.table_codes(zcal.TABLE, corner)
        assert set(codes) == {"zcu", "zpu", "zcd", "zpd"}


@pytest.mark.parametrize("text", ["[tt]\nzcu = 3\nzpu = 30\nzcd = 2\n", "[tt]\nzcu = 16\nzpu = 30\nzcd = 2\nzpd = 54\n",
                                  "[tt]\nzcu = 3\nzpu = 30.5\nzcd = 2\nzpd = 54\n", "[tt\nzcu = 3\n",
                                  "[ss]\nzcu = 3\nzpu = 30\nzcd = 2\nzpd = 54\n"])
def test_missing_or_garbled_codes_fail(tmp_path, text):
    path = tmp_path / "codes.toml"
    path.write_text(text)
    with pytest.raises(ValueError):
        zcal.table_codes(str(path), "tt")


def test_missing_code_table_fails(tmp_path):
    with pytest.raises(ValueError):
        zcal.table_codes(str(tmp_path / "none.toml"), "tt")
