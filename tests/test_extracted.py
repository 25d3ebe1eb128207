"""The extracted path's own code: layout/merge.py (fingers merged, couplings lumped, devices named as in the
schematic), benches/pn.py's loop break and tail scaling by nets, and layout/leads.py's check of the lead
parameters."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import merge  # noqa: E402

import lo24lib as lib  # noqa: E402
import pn  # noqa: E402

SCHEMATIC = """.subckt cell CP CN VSS NB ENV ENVB VT GP
xmt T NB VSS VSS sg13_lv_nmos w=100u l=1u ng=20
xmse E ENV T VSS sg13_lv_nmos w=100u l=0.5u ng=20
xmsd ED ENVB T VSS sg13_lv_nmos w=100u l=0.5u ng=20
xmv VT GP VT VSS sg13_lv_nmos w=4u l=0.3u ng=2
xcf CP CN cap_cmim w=10u l=10u
.ends
"""

EXTRACTED = """* cell, extracted by Magic
.subckt cell CP CN VSS NB ENV ENVB VT GP
X1 t NB VSS VSS sg13_lv_nmos w=50u l=1u ad=1p as=2p pd=3u ps=4u pre_layout=0
X2 VSS NB t VSS sg13_lv_nmos w=50u l=1u ad=5p as=6p pd=7u ps=8u pre_layout=0
X3 e ENV t VSS sg13_lv_nmos w=100u l=0.5u pre_layout=0
X4 ed ENVB t VSS sg13_lv_nmos w=100u l=0.5u pre_layout=0
X5 VT GP VT VSS sg13_lv_nmos w=2u l=0.3u ad=0.4p as=4p pd=2u ps=20u pre_layout=0
X6 VT GP VT VSS sg13_lv_nmos w=2u l=0.3u ad=0.4p as=0 pd=2u ps=0 pre_layout=0
X7 CP CN cap_cmim l=10u w=10u
Cw0 CP CN 5e-15
Cw1 CP e 5e-17
Cw2 CN e 3e-17
Cw3 e VSS 1e-15
.ends cell
"""


def merged(tmp_path, text=EXTRACTED):
    (tmp_path / "x.spice").write_text(text)
    (tmp_path / "s.sp").write_text(SCHEMATIC)
    merge.main(tmp_path / "x.spice", tmp_path / "m.spice", tmp_path / "s.sp")
    return (tmp_path / "m.spice").read_text()


def line_of(text, name):
    return next(line for line in text.splitlines() if line.split() and line.split()[0] == name)


def params(line):
    return dict(w.split("=", 1) for w in line.split() if "=" in w)


def test_fingers_merge_into_the_drawn_device(tmp_path):
    """Two fingers of the tail, one drawn the other way round, become one device of their summed width and
    finger count with the areas swapped into one orientation; the varactor's two fingers (drain and source
    one net) merge too, their diffusion split evenly."""
    text = merged(tmp_path)
    tail = params(line_of(text, "xmt"))
    assert (merge.value(tail["w"]), int(tail["ng"])) == (pytest.approx(100e-6), 2)
    assert merge.value(tail["ad"]) + merge.value(tail["as"]) == pytest.approx(14e-12)
    assert merge.value(tail["as"]) == pytest.approx(7e-12)  # 1p as drain + 6p as source, one orientation
    var = params(line_of(text, "xmv"))
    assert int(var["ng"]) == 2 and merge.value(var["w"]) == pytest.approx(4e-6)
    assert merge.value(var["ad"]) == merge.value(var["as"]) == pytest.approx((0.8e-12 + 4e-12) / 2)


def test_small_couplings_go_to_ground_with_their_totals(tmp_path):
    """Couplings under 0.1 fF leave; each of their nets gets the same capacitance to VSS, so every net keeps
    its total. 5 fF stays a coupling, and capacitors to VSS stay."""
    text = merged(tmp_path)
    lines = [line.split() for line in text.splitlines() if line[:1] in "Cc"]
    couplings = [w for w in lines if "VSS" not in w[1:3]]
    assert [w[1:4] for w in couplings] == [["CP", "CN", "5e-15"]]
    to_ground = {}
    for w in lines:
        if "VSS" in w[1:3]:
            net = w[1] if w[2] == "VSS" else w[2]
            to_ground[net] = to_ground.get(net, 0) + float(w[3])
    assert to_ground == {"CP": pytest.approx(5e-17), "CN": pytest.approx(3e-17), "e": pytest.approx(1e-15 + 8e-17)}


def test_devices_take_their_schematic_names_and_merging_twice_changes_nothing(tmp_path):
    text = merged(tmp_path)
    for name in ("xmt", "xmse", "xmsd", "xmv", "xcf"):
        line_of(text, name)
    again = merged(tmp_path, text)
    assert again == text


def test_an_ambiguous_device_keeps_its_extracted_name(tmp_path):
    """Two schematic devices with the same nets, gate and length: neither name can be given."""
    schematic = SCHEMATIC.replace("xmsd ED ENVB T", "xmsd E ENV T")
    (tmp_path / "s2.sp").write_text(schematic)
    names = merge.schematic_names(schematic)
    assert "xmse" not in names.values() and "xmsd" not in names.values()


VCO = """.subckt vco_core CP CN VREG VSS NB VB ENV ENVB B0 B1 VTUNE VVAR
xmt VSS NB t VSS sg13_lv_nmos w=1140u l=1u ng=228
xmse e ENV t VSS sg13_lv_nmos w=1140u l=0.5u ng=228
xmsd ed ENVB t VSS sg13_lv_nmos w=1140u l=0.5u ng=228
xmtr VSS NB e VSS sg13_lv_nmos w=24u l=1u ng=4
X17 CN bp cap_cmim l=6.6u w=6.6u
X18 CP bn cap_cmim l=6.6u w=6.6u
Cw19 CN bp 9.5e-16
Cw20 bp CP 2e-16
Xqp CP bp e VSS npn13g2 nx=8
Xqn CN bn e VSS npn13g2 nx=8
X861 e e e VSS npn13g2 nx=1
.ends vco_core
"""


def test_pn_breaks_the_loop_by_nets_and_scales_the_tail():
    """Every element between CN and the base of the HBT on CP moves to INN (the coupling cmim and its wiring
    coupling), and CP's to INP; the coupling from CP to the same base stays (it is not the loop's path).
    The tail and its two steering switches, on the net the switches share, get m = tscale; the trickle does
    not. The pair has 8 emitter units."""
    cell = pn.open_loop_cell(VCO).split("\n")
    assert cell[0].split()[1] == "vco_core_ol" and cell[0].split()[-3:] == ["inp", "inn", "tscale=1"]
    assert "x17 inn bp cap_cmim l=6.6u w=6.6u" in cell and "cw19 inn bp 9.5e-16" in cell
    assert "x18 inp bn cap_cmim l=6.6u w=6.6u" in cell and "cw20 bp cp 2e-16" in cell
    assert sorted(line.split()[0] for line in cell if line.endswith("m={tscale}")) == ["xmsd", "xmse", "xmt"]
    assert pn.pair_units(VCO) == 8


def test_pn_refuses_a_netlist_it_cannot_break():
    with pytest.raises(lib.BenchError):
        pn.open_loop_cell(VCO.replace("X17 CN bp", "X17 CN bx").replace("Cw19 CN bp", "Cw19 CN bx"))
    with pytest.raises(lib.BenchError):
        pn.open_loop_cell(VCO.replace("xmsd ed ENVB t", "xmsd ed ENVB t2"))


def test_the_lead_check_reads_each_coil_instance():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
    try:
        import leads
    except ImportError as missing:  # klayout's Python module: .ci/run installs it
        raise RuntimeError(f"layout/leads.py needs {missing}") from None
    level = Path(__file__).resolve().parent.parent / "spice" / "lo24.sp"
    assert leads.lead_parameter(level, "xlv") == pytest.approx(67.3)
    assert leads.lead_parameter(level, "xli") == pytest.approx(9.0)


def test_every_deck_runs_the_coils_of_the_macro():
    """The decks that place a coil of their own give it the parameters of spice/lo24.sp's xlv or xli."""
    root = Path(__file__).resolve().parent.parent
    want = {lib.coil_params("xlv"), lib.coil_params("xli")}
    found = 0
    for deck in sorted((root / "benches").glob("*.sp")):
        for line in deck.read_text().lower().splitlines():
            words = line.split()
            if len(words) > 4 and words[0].startswith("x") and words[4] == "coil":
                found += 1
                assert " ".join(words[5:]).replace("{lcoil}", "0.5327n") in want, (deck.name, line)
    assert found >= 8
