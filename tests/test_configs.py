"""Tests of the generated signoff configurations."""
import tomllib

import pytest

from sapct import configs

PROJECT = {
    "include": "signoff/sapct.limits.toml",
    "spice": {"options": "method=gear trtol=1"},
    "library": {"cells": ["ota", "dac"], "schematic": "cells/{cell}.spice"},
    "cell": [{"name": "ota", "layout": "build/layout/ota.gds"}, {"name": "dac", "extracted": "build/dac.spice"}],
    "bench": [{"name": "ignored", "deck": "benches/ignored.sp"}],
}


@pytest.mark.parametrize("value, text", [
    (True, "true"),
    (False, "false"),
    (85, "85"),
    (-40, "-40"),
    (1.7, "1.7"),
    (2.5e-6, "2.5e-06"),
    ('say "met"', '"say \\"met\\""'),
    (["ss", 1.9, False], '["ss", 1.9, false]'),
    ({"name": "ff", "vdd": 1.9, "corners": ["tt"]}, '{name = "ff", vdd = 1.9, corners = ["tt"]}'),
])
def test_toml_value(value, text):
    assert configs.toml_value(value) == text
    assert tomllib.loads(f"key = {text}")["key"] == value


@pytest.mark.parametrize("value", [{1, 2}, None, (1, 2)])
def test_value_with_no_toml_form_raises(value):
    with pytest.raises(TypeError, match="no TOML form"):
        configs.toml_value(value)


def test_written_configuration_reads_back(tmp_path):
    corner = {"name": "ss_cold", "process": "ss", "vdd": 1.7, "temp": -40}
    bench = {"name": "wakeup_phase1", "deck": "build/crossings/wakeup_phase1.sp", "minutes": 20,
             "as_printed": ["dac_edge_spread_ps"], "env": {"fast": 1}}
    spec = {"name": "wake_time__wakeup_phase1", "figure": "wakeup_phase1.wake_time_us", "max": 4.0}
    path = configs.write_configuration(tmp_path / "test.toml", PROJECT,
                                       [("[[corner]]", corner), ("[[bench]]", bench), ("[[spec]]", spec)], "test")
    copy = tomllib.loads(path.read_text())
    assert copy["include"] == PROJECT["include"]
    assert all(copy[table] == PROJECT[table] for table in configs.COPIED_TABLES)
    assert copy["corner"] == [corner] and copy["bench"] == [bench] and copy["spec"] == [spec]


def test_table_with_no_toml_form_names_the_caller(tmp_path):
    path = tmp_path / "test.toml"
    with pytest.raises(TypeError, match="^crossings: no TOML form for None"):
        configs.write_configuration(path, PROJECT, [("[[bench]]", {"name": "x", "minutes": None})], "crossings")
    assert not path.exists()


def test_copied_table_that_does_not_read_back_stops_the_caller(tmp_path):
    # NaN is written as nan, and reads back unequal to itself
    project = PROJECT | {"spice": {"options": "klu", "gmin": float("nan")}}
    path = tmp_path / "test.toml"
    with pytest.raises(SystemExit, match="^records: the generated configuration does not read back"):
        configs.write_configuration(path, project, [], "records")
    assert not path.exists()
