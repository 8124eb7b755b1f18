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
