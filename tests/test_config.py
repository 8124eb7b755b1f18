import re

import numpy as np
import pytest

from lutrim import bank, config
from lutrim.errors import ConfigError

TEXT = config.CONFIGS.joinpath("sky130.toml").read_text()


def edited(folder, old, new):
    assert old in TEXT
    path = folder / "sky130.toml"
    path.write_text(TEXT.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, message", [
    ("seed = 7\n", "[surrogate] lacks seed"),
    ("threshold = 0.01\n", "[screening] lacks threshold"),
    ("bank_seed = 130\n", "[profiles.ci] lacks bank_seed"),
    ("output_floor = 0.01\n", "[scoring] lacks output_floor"),
])
def test_missing_key_named_at_load(tmp_path, old, message):
    with pytest.raises(ConfigError, match=re.escape(message)):
        config.load("sky130", edited(tmp_path, old, ""))


def test_missing_section_named_at_load(tmp_path):
    start = TEXT.index("[screening]")
    end = TEXT.index("[surrogate]")
    path = tmp_path / "sky130.toml"
    path.write_text(TEXT[:start] + TEXT[end:])
    with pytest.raises(ConfigError, match=re.escape("section [screening] is missing")):
        config.load("sky130", path)


@pytest.mark.parametrize("old, new, message", [
    ('extends = "ci"', 'extends = "fast"', "extends 'fast'"),
    ("bank_samples = 2000", "bank_samples = 150", "more samples than ci"),
])
def test_bad_extends(tmp_path, old, new, message):
    with pytest.raises(ConfigError, match=message):
        config.load("sky130", edited(tmp_path, old, new))


def test_full_bank_starts_with_the_ci_bank(sky130):
    bounds = sky130.bounds["seven"]
    ci_unit, ci_rows = bank.profile_draw(sky130, "ci", bounds)
    full_unit, full_rows = bank.profile_draw(sky130, "full", bounds)
    assert ci_rows.shape == (200, 7) and full_rows.shape == (2000, 7)
    assert np.array_equal(full_unit[:200], ci_unit)
    assert np.array_equal(full_rows[:200], ci_rows)

    # the rest is a hypercube of its own, sharing no row with the first
    rest = full_unit[200:]
    assert not any(np.any(np.all(rest == row, axis=1)) for row in ci_unit)
    strata = np.floor(rest * 1800).astype(int)
    assert all(len(set(strata[:, k])) == 1800 for k in range(7))


def test_digest_follows_what_the_targets_depend_on(tmp_path, sky130):
    same = config.load("sky130", edited(tmp_path, "seed = 7\n", "seed = 8\n"))
    assert same.digest() == sky130.digest()
    other = config.load("sky130", edited(tmp_path, "seed = 20261222", "seed = 31337"))
    assert other.digest() != sky130.digest()
    bias = config.load("sky130", edited(tmp_path, "output_vgs = [0.4,", "output_vgs = [0.45,"))
    assert bias.digest() != sky130.digest()


def test_seed_case_is_the_generator_output():
    import runpy
    generator = runpy.run_path(str(config.ROOT / "tests" / "cases" / "make_seed_case.py"))
    case = config.ROOT / "tests" / "cases" / "sky130_seed31337.toml"
    assert case.read_text() == generator["text"]()
    assert config.load("sky130", case).section("reference")["seed"] == 31337


def load_error(folder, old, new):
    with pytest.raises(ConfigError) as failure:
        config.load("sky130", edited(folder, old, new))
    return str(failure.value)


def test_number_given_as_text_is_one_line_naming_the_key(tmp_path):
    message = load_error(tmp_path, "check_pct = 4.0", 'check_pct = "4"')
    assert message == "sky130.toml: cells.check_pct must be a positive number, not '4'"


@pytest.mark.parametrize("value", ["2.5", "true"])
def test_whole_number_refuses_a_float_and_a_bool(tmp_path, value):
    message = load_error(tmp_path, "iterations = 2000", f"iterations = {value}")
    assert message.startswith("sky130.toml: surrogate.iterations must be a positive whole "
                              "number, not ")
    assert "\n" not in message


def test_bool_is_not_a_number(tmp_path):
    message = load_error(tmp_path, "check_ps = 1.6", "check_ps = true")
    assert message == "sky130.toml: cells.check_ps must be a positive number, not True"


@pytest.mark.parametrize("old, new, message", [
    ('held_out = ["g2"]', 'held_out = "g2"', "split.held_out must be a list of text, not 'g2'"),
    ('ci_sample = ["clkinv_4", "nand2_1", "dfrtp_1"]', 'ci_sample = "clkinv_4"',
     "cells.ci_sample must be a list of text, not 'clkinv_4'"),
    ("hidden = [128, 128]", "hidden = [128, 0]",
     "surrogate.hidden must be a positive whole number in every entry, not 0"),
])
def test_list_keys(tmp_path, old, new, message):
    assert load_error(tmp_path, old, new) == f"sky130.toml: {message}"


@pytest.mark.parametrize("old, inside, outside, message", [
    ("start_points = 5", "start_points = 2", "start_points = 1",
     "cells.start_points must be a whole number of at least 2, not 1"),
    ("middle = 0.8", "middle = 1.0", "middle = 1.01",
     "reference.middle must be a number in (0, 1], not 1.01"),
])
def test_range_edges(tmp_path, old, inside, outside, message):
    config.load("sky130", edited(tmp_path, old, inside))
    assert load_error(tmp_path, old, outside) == f"sky130.toml: {message}"


@pytest.mark.parametrize("old, new, message", [
    ('pdk = "sky130A"', "pdk = 130", "kit.pdk must be text, not 130"),
    ("vdd = 1.8", 'vdd = "1.8"', "kit.vdd must be a positive number, not '1.8'"),
    ("seed = 20261222", "seed = -1", "reference.seed must be a whole number of at least 0, not -1"),
    ("output_floor = 0.01", "output_floor = 1.0",
     "scoring.output_floor must be a number in [0, 1), not 1.0"),
    ("step = 1.1", "step = 0.9", "screening.step must be a number above 1, not 0.9"),
    ('activation = "tanh"', 'activation = "sigmoid"',
     "surrogate.activation must be one of identity, logistic, tanh, relu, not 'sigmoid'"),
    ("tol = 1e-9", 'tol = "tiny"', "surrogate.tol must be a positive number, not 'tiny'"),
    ("separation = { seven = 0.25,", 'separation = { seven = "0.25",',
     "fit.separation.seven must be a number of at least 0, not '0.25'"),
    ("separation = { seven = 0.25, screened = 0.5 }", "separation = 0.25",
     "fit.separation must be a table of numbers by set name, not 0.25"),
    ("max_evaluations = 100", "max_evaluations = 100.0",
     "fit.max_evaluations must be a positive whole number, not 100.0"),
    ("regression_ratio = 1.1", "regression_ratio = 0.9",
     "fit.regression_ratio must be a number of at least 1, not 0.9"),
    ("bank_seed = 131", 'bank_seed = "131"',
     "profiles.full.bank_seed must be a whole number of at least 0, not '131'"),
    ("bank_samples = 200\n", "bank_samples = 200.0\n",
     "profiles.ci.bank_samples must be a positive whole number, not 200.0"),
    ('library = "sky130_fd_sc_hd"', 'library = ["sky130_fd_sc_hd"]',
     "cells.library must be text, not ['sky130_fd_sc_hd']"),
])
def test_every_section_checks_its_kinds(tmp_path, old, new, message):
    assert load_error(tmp_path, old, new) == f"sky130.toml: {message}"


@pytest.mark.parametrize("inside, outside, message", [
    ("most_points = 5", "most_points = 4",
     "cells.most_points is 4, below cells.start_points 5"),
    ("start_points = 13", "start_points = 14",
     "cells.most_points is 13, below cells.start_points 14"),
    ("check_pct = 0.01", "check_pct = 0", "cells.check_pct must be a positive number, not 0"),
    ("check_pct = 0.01", "check_pct = -4.0",
     "cells.check_pct must be a positive number, not -4.0"),
    ("check_ps = 0.01", "check_ps = 0.0", "cells.check_ps must be a positive number, not 0.0"),
    ("check_ps = 0.01", "check_ps = -1.6", "cells.check_ps must be a positive number, not -1.6"),
])
def test_cell_limits(tmp_path, inside, outside, message):
    key = inside.split()[0]
    old = next(line for line in TEXT.splitlines() if line.startswith(f"{key} = "))
    config.load("sky130", edited(tmp_path, old, inside))
    assert load_error(tmp_path, old, outside) == f"sky130.toml: {message}"


@pytest.mark.parametrize("key, old", [("settle_ns", "[1.0, 10.0]"), ("step_ps", "[0.5, 5.0]")])
@pytest.mark.parametrize("pair, message", [
    ("[2.0, 2.0]", None),
    ("[2.0, 1.9]", "{key} lowest 2.0 is above highest 1.9"),
    ("[0, 2.0]", "{key} must hold positive numbers, not 0"),
    ("[-0.5, 2.0]", "{key} must hold positive numbers, not -0.5"),
    ("[2.0]", "{key} must be [lowest, highest], not [2.0]"),
    ("[1.0, 2.0, 3.0]", "{key} must be [lowest, highest], not [1.0, 2.0, 3.0]"),
    ('[1.0, "2.0"]', "{key} must hold positive numbers, not '2.0'"),
    ("[1.0, inf]", "{key} must hold positive numbers, not inf"),
    ("[true, 2.0]", "{key} must hold positive numbers, not True"),
    ("2.0", "{key} must be [lowest, highest], not 2.0"),
])
def test_cell_ranges(tmp_path, key, old, pair, message):
    path = edited(tmp_path, f"{key} = {old}", f"{key} = {pair}")
    if message is None:
        assert config.load("sky130", path).section("cells")[key] == [2.0, 2.0]
        return
    with pytest.raises(ConfigError) as failure:
        config.load("sky130", path)
    assert str(failure.value) == f"sky130.toml: cells.{message.format(key=key)}"


def test_ci_sample_cell_without_a_function(tmp_path):
    old = 'ci_sample = ["clkinv_4", "nand2_1", "dfrtp_1"]'
    assert load_error(tmp_path, old, 'ci_sample = ["clkinv_4", "nokit"]') == \
        "sky130.toml: cells.ci_sample names nokit, which has no function"


@pytest.mark.parametrize("function, problem", [
    ("!(A&&B", "function '!(A&&B': unexpected '&'"),
    ("!(A&B", "function '!(A&B' ends too early"),
    ("!(A&B))", "function '!(A&B))': unexpected ')'"),
    ("!(A+B)", "function '!(A+B)': unknown symbol '+'"),
])
def test_function_that_does_not_parse_is_refused_at_load(tmp_path, function, problem):
    old = 'nand2_1 = { output = "Y", function = "!(A&B)" }'
    new = f'nand2_1 = {{ output = "Y", function = "{function}" }}'
    assert load_error(tmp_path, old, new) == \
        f"sky130.toml: cells.functions.nand2_1 {problem}"


FLOP_LINE = ('dfrtp_1 = { output = "Q", function = "IQ", clocked_on = "CLK", '
             'next_state = "D", clear = "!RESET_B" }')


@pytest.mark.parametrize("old, new, problem", [
    ('function = "IQ"', 'function = "D"', "function of a flop is its state IQ, not 'D'"),
    ('clocked_on = "CLK"', 'clocked_on = "!CLK"', "clocked_on must be one pin, not '!CLK'"),
    ('clear = "!RESET_B"', 'clear = "RESET_B"', "clear must be one pin held low, such as "
                                                 "!RESET_B, not 'RESET_B'"),
    ('next_state = "D"', 'next_state = "D&"', "next_state function 'D&' ends too early"),
    ('next_state = "D"', 'next_state = "D&E"', "next_state must be one pin, not 'D&E'"),
    (', clear = "!RESET_B"', "", "[cells.functions.dfrtp_1] lacks clear"),
])
def test_garbled_flop_entry(tmp_path, old, new, problem):
    assert load_error(tmp_path, FLOP_LINE, FLOP_LINE.replace(old, new)).endswith(problem)


@pytest.mark.parametrize("old, new, problem", [
    ("separation_ns = [-1.5, 1.5]", "separation_ns = [0.0, 1.5]",
     "separation_ns must be [lowest, highest] with 0 between them, not [0.0, 1.5]"),
    ("separation_ns = [-1.5, 1.5]", "separation_ns = [-1.5, -0.1]",
     "separation_ns must be [lowest, highest] with 0 between them, not [-1.5, -0.1]"),
    ("separation_ns = [-1.5, 1.5]", "separation_ns = [-1.5]",
     "separation_ns must be [lowest, highest] with 0 between them, not [-1.5]"),
    ("level = 0.1", "level = 0.5", "cells.sequential.level must be a number in (0, 0.5)"),
    ("most_steps = 13", "most_steps = 0", "cells.sequential.most_steps must be a positive "
                                          "whole number"),
    ("bracket_ns = 0.1", "bracket_ns = 0.1\nbraket_ns = 0.1", "braket_ns"),
    ("bracket_ns = 0.1\n", "", "[cells.sequential] lacks bracket_ns"),
])
def test_garbled_sequential_settings(tmp_path, old, new, problem):
    assert problem in load_error(tmp_path, old, new)
