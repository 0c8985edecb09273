from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = sorted((ROOT / "cells").glob("*.spice"))

# V, I, E, F, G, H and B sources, and XSPICE elements
IDEAL = set("viefghba")


def elements(text):
    """First word of every element line, lower case, skipping comments, dot and continuation lines."""
    names = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", "+", ".", "$", ";")):
            continue
        names.append(words[0].lower())
    return names


def ideal_elements(text):
    return [name for name in elements(text) if name[0] in IDEAL]


def test_cells_found():
    names = {path.name for path in CELLS}
    assert {"halic.spice", "halic_top.spice", "halic_core.spice", "halic_thr.spice"} <= names


@pytest.mark.parametrize("path", CELLS, ids=lambda path: path.name)
def test_no_ideal_element_in_shipped_cell(path):
    assert elements(path.read_text()), f"{path.name} holds no element"
    assert ideal_elements(path.read_text()) == []


# CHECK ON KNOWN NETLISTS

def test_every_source_kind_is_found():
    text = "\n".join(f"{name} n1 n2 1" for name in
                     ["vmeter", "Iref", "ebuf", "fcopy", "gconv", "hconv", "bsource", "agate"])
    assert len(ideal_elements(text)) == 8


def test_devices_comments_and_continuations_pass():
    text = ("* vith a b 0\n"
            ".subckt cell a b\n"
            "xmn a b vss vss sg13_lv_nmos\n"
            "+ w=1u l=1u\n"
            "  xwire a vss cparasitic c=10f\n"
            "rload a b 1k\n"
            "cload a vss 1f\n"
            ".ends\n")
    assert ideal_elements(text) == []
    assert elements(text) == ["xmn", "xwire", "rload", "cload"]


def test_indented_source_is_found():
    assert ideal_elements("xmn a b c d sg13_lv_nmos\n   vith ith_dac ith 0\n") == ["vith"]
